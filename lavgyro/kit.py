import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def libraries(self):
        # model sections of the kit's corner files, in the order a deck loads them
        return [
            ("cornerMOSlv.lib", f"mos_{self.process}"),
            ("cornerRES.lib", f"res_{self.res}"),
            ("cornerCAP.lib", f"cap_{self.cap}"),
        ]


def shown(path):
    """A path as messages print it: relative inside the checkout, so it does not depend on where that sits."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def read_toml(path, error):
    """A TOML file, with a missing, unreadable or garbled one raised as error and the path named."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{shown(path)}: no such file") from None
    except IsADirectoryError:
        raise error(f"{shown(path)}: is a folder, not a file") from None
    except UnicodeDecodeError as reason:
        raise error(f"{shown(path)}: not TOML text, because byte {reason.start} (0x{reason.object[reason.start]:02x}) "
                    f"is not UTF-8") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{shown(path)}: not valid TOML: {reason}") from None


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; lavgyro sizes for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit
    if not (path / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise KitError(f"{path} holds no ngspice set-up of {kit}")
    return path


MISMATCH = Path("libs.tech") / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
MISMATCH_PARAMETER = "sg13g2_lv_nmos_delvto_mm"


def threshold_mismatch(kit=KIT):
    """Pelgrom coefficient of sg13_lv_nmos VT in V m, from the kit's mismatch library.

    The kit draws delvto with agauss(0, A/sqrt(W L), 1), W and L in um, so A is one sigma in V um."""
    path = kit_root(kit) / MISMATCH
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from None
    match = re.search(rf"^\.param\s+{MISMATCH_PARAMETER}\s*=\s*(\S+)\s*$", text, re.M)
    if not match:
        raise KitError(f"{path} sets no {MISMATCH_PARAMETER}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise KitError(f"{path}: {MISMATCH_PARAMETER} = {match.group(1)!r} is not a number") from None
    if not value > 0:
        raise KitError(f"{path}: {MISMATCH_PARAMETER} = {value:g} is not positive")
    return value * 1e-6


def spiceinit(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def corners(limits=ROOT / "signoff" / "xquad.limits.toml"):
    """Sign-off corners, read from the locked limits so they are written once."""
    table = read_toml(limits, KitError)
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(
                name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                temp=float(entry["temp"]), res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
            ))
        except KeyError as missing:
            raise KitError(f"{shown(limits)}: corner {entry.get('name', '?')} has no {missing.args[0]}") from None
    if not found:
        raise KitError(f"{shown(limits)} names no corner")
    return found


def corner(name, limits=ROOT / "signoff" / "xquad.limits.toml"):
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise KitError(f"no corner named {name!r} in {shown(limits)}")

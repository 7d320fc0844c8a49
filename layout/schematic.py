import re
from dataclasses import dataclass
from pathlib import Path

from .sg13g2 import MODELS, nm

RESISTOR_TERMINALS = ("plus", "minus", "bulk")
TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "rhigh": RESISTOR_TERMINALS, "rppd": RESISTOR_TERMINALS}
SIZES = ("w", "l", "ng", "m", "b")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nmos, pmos, rhigh or rppd
    model: str
    nets: dict  # terminal: net
    w: int  # nm, all fingers together
    l: int  # nm
    ng: int = 1


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: dict  # name: Device


def number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def _lines(path):
    try:
        raw = Path(path).read_text()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no such schematic") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: cannot read it ({error})") from None
    lines = []
    for line_number, line in enumerate(raw.splitlines(), 1):
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{line_number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((line_number, line))
    return lines


def _value(text, params, where):
    value = number(text)
    if value is None:
        key = text.strip("{}' ").lower()
        if key in params:
            value = params[key]
    if value is None:
        raise SchematicError(f"{where}: cannot read the value '{text}'; the layout needs plain numbers or .param names")
    return value


def read(path, cell=None):
    """The subcircuit named cell (by default the first) of a SPICE file."""
    lines = _lines(path)
    params, found, body = {}, None, []
    for line_number, line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        where = f"{path}:{line_number}"
        if head == ".param":
            for key, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]):
                params[key.lower()] = _value(text, params, where)
        elif head == ".subckt":
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt has no name")
            if found is None and (cell is None or words[1].lower() == cell.lower()):
                found = (words[1], tuple(word for word in words[2:] if "=" not in word))
        elif head == ".ends":
            if found:
                break
        elif head.startswith("."):
            continue
        elif found:
            body.append((where, words))
    if found is None:
        raise SchematicError(f"{path}: no .subckt {cell}" if cell else f"{path}: no .subckt in it")
    name, ports = found
    devices = {}
    for where, words in body:
        device = _device(words, params, where)
        if device.name in devices:
            raise SchematicError(f"{where}: {device.name} appears twice")
        devices[device.name] = device
    if not devices:
        raise SchematicError(f"{path}: .subckt {name} has no devices")
    return Subcircuit(name, ports, devices)


def _device(words, params, where):
    name = words[0]
    if name[0].lower() not in "xm":
        raise SchematicError(f"{where}: {name} is no transistor or kit subcircuit")
    settings = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise SchematicError(f"{where}: {name} has no model")
    model = plain[-1]
    kind = MODELS.get(model.lower())
    if kind is None:
        raise SchematicError(f"{where}: {name} uses {model}, which the layout cannot draw (known: {', '.join(MODELS)})")
    nets = plain[:-1]
    terminals = TERMINALS[kind]
    if len(nets) != len(terminals):
        raise SchematicError(f"{where}: {name} ({model}) has {len(nets)} nets, not {len(terminals)}")
    values = {}
    for setting in settings:
        key, _, text = setting.partition("=")
        if key.lower() not in SIZES:
            continue
        if not text:
            raise SchematicError(f"{where}: {name} has an empty value for {key}")
        values[key.lower()] = _value(text, params, where)
    for key in ("w", "l"):
        if key not in values:
            raise SchematicError(f"{where}: {name} has no {key}")
        if not 1e-8 <= values[key] <= 1e-3:
            raise SchematicError(f"{where}: {name} has {key}={values[key]:g} m, which is no size for a device on a chip")
    if terminals is RESISTOR_TERMINALS and values.get("b", 0):
        raise SchematicError(f"{where}: {name} is bent (b={values['b']:g}); the layout draws straight resistors only")
    if values.get("m", 1) != 1:
        raise SchematicError(f"{where}: {name} has m={values['m']:g}; draw it as fingers (ng) instead")
    ng = values.get("ng", 1)
    if ng < 1 or ng != int(ng):
        raise SchematicError(f"{where}: {name} has ng={ng:g}, which is no whole number of fingers")
    return Device(name, kind, model, dict(zip(terminals, nets)), nm(values["w"] * 1e6), nm(values["l"] * 1e6), int(ng))

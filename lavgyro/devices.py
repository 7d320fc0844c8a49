import dataclasses
from dataclasses import dataclass

import numpy as np

from . import kit as kits
from .kit import KIT, Corner, KitError
from .spice import Deck, run_decks

TEMPLATE = "sweep_mos.sp.j2"
COLUMNS = ("v-sweep", "id")
DEVICES = {"sg13_lv_nmos": False, "sg13_lv_pmos": True}  # name: mirrored to the supply
RESISTORS = ("rhigh", "rppd")
RES_TEMPLATE = "sweep_res.sp.j2"
RES_COLUMNS = ("v-sweep", "current")
RES_SWEEP = (0.05, 0.15, 0.05)  # V, about the drop across a shift resistor
VGS_STEP = 0.005
MIN_POINTS = 4


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class SquareLawFit:
    k_prime: float  # A/V^2 per square
    vt: float  # V
    rms: float  # relative error of sqrt(id) in the window
    id_min: float
    id_max: float
    points: int
    corner: Corner | None = None


# SWEEPS

def _deck(device, w, l, corner, *, vsb, vds, vgs):
    if device not in DEVICES:
        raise KitError(f"{device!r} is not a device lavgyro fits, only {', '.join(DEVICES)}")
    if vgs is None:
        vgs = (0.0, corner.vdd, VGS_STEP)
    start, stop, step = (float(value) for value in vgs)
    if step <= 0 or stop <= start:
        raise ValueError(f"vgs sweep {vgs} does not rise")
    rows = int(round((stop - start) / step)) + 1

    libraries = [(file, section) for file, section in corner.libraries() if file.startswith("cornerMOS")]
    context = dict(
        device=device, pmos=DEVICES[device], w=w, l=l, corner=corner.name, temp=corner.temp,
        vdd=corner.vdd, vsb=vsb, vds=vds, vgs_start=start, vgs_stop=stop, vgs_step=step,
        libraries=libraries,
    )
    return Deck(name=f"{device}_{corner.name}", template=TEMPLATE, context=context, columns=COLUMNS, rows=rows)


def sweep(device, w, l, corner, *, vsb, vds, vgs=None, workdir, kit=KIT):
    """Drain current against gate-source voltage, both as magnitudes for the PMOS.

    vgs is (start, stop, step) in volts; by default it runs from 0 to the corner's supply.
    """
    kits.kit_root(kit)
    deck = _deck(device, w, l, corner, vsb=vsb, vds=vds, vgs=vgs)
    table = run_decks([deck], workdir, jobs=1, kit=kit)[0]
    return table["v-sweep"], table["id"]


# FIT

def fit_square_law(vgs, id, *, w, l, id_min, id_max):
    """K' and VT from a straight line through sqrt(id) over id_min <= id <= id_max."""
    vgs = np.asarray(vgs, dtype=float)
    id = np.asarray(id, dtype=float)
    if vgs.ndim != 1 or vgs.shape != id.shape:
        raise FitError(f"vgs and id differ in shape: {vgs.shape} and {id.shape}")
    if not 0 < id_min < id_max:
        raise FitError(f"current window {id_min:g} to {id_max:g} A is not positive and rising")
    if not (np.isfinite(vgs).all() and np.isfinite(id).all()):
        raise FitError("sweep holds NaN or infinite values")
    if (np.diff(vgs) <= 0).any():
        raise FitError("vgs does not rise through the sweep")
    if (id <= 0).any():
        raise FitError(f"non-positive current at vgs = {vgs[id <= 0][0]:.4g} V")
    if id.min() > id_min or id.max() < id_max:
        raise FitError(f"sweep spans {id.min():.3g} to {id.max():.3g} A, short of the window {id_min:g} to {id_max:g} A")

    inside = (id >= id_min) & (id <= id_max)
    points = int(inside.sum())
    if points < MIN_POINTS:
        raise FitError(f"{points} points in the window, {MIN_POINTS} needed")

    # window and one point beyond it at each end
    first, last = np.flatnonzero(inside)[[0, -1]]
    steps = np.diff(id[max(first - 1, 0):last + 2])
    if not ((steps > 0).all() or (steps < 0).all()):
        raise FitError("current is not monotonic across the window")

    root = np.sqrt(id[inside])
    slope, intercept = np.polyfit(vgs[inside], root, 1)
    if slope <= 0:
        raise FitError(f"sqrt(id) falls with vgs (slope {slope:.3g}), so K' would be negative")

    k_prime = 2 * slope**2 * l / w
    vt = -intercept / slope
    rms = float(np.sqrt(np.mean(((slope * vgs[inside] + intercept - root) / root) ** 2)))
    return SquareLawFit(k_prime=float(k_prime), vt=float(vt), rms=rms, id_min=id_min, id_max=id_max, points=points)


def fit_corners(device, w, l, corners, *, vsb, vds, id_min, id_max, workdir, vgs=None, jobs=2, kit=KIT):
    """Square-law fit of one device at each corner, keyed by corner name."""
    kits.kit_root(kit)
    corners = list(corners)
    decks = [_deck(device, w, l, corner, vsb=vsb, vds=vds, vgs=vgs) for corner in corners]
    tables = run_decks(decks, workdir, jobs=jobs, kit=kit)

    fits = {}
    for corner, table in zip(corners, tables):
        try:
            fit = fit_square_law(table["v-sweep"], table["id"], w=w, l=l, id_min=id_min, id_max=id_max)
        except FitError as error:
            raise FitError(f"{device} at {corner.name}: {error}") from None
        fits[corner.name] = dataclasses.replace(fit, corner=corner)
    return fits


# RESISTORS

def _res_deck(device, w, l, corner):
    if device not in RESISTORS:
        raise KitError(f"{device!r} is not a resistor lavgyro sweeps, only {', '.join(RESISTORS)}")
    if not (w > 0 and l > 0):
        raise ValueError(f"{device} size w={w:g} l={l:g} is not positive")
    start, stop, step = RES_SWEEP
    libraries = [(file, section) for file, section in corner.libraries() if file == "cornerRES.lib"]
    context = dict(device=device, w=w, l=l, corner=corner.name, temp=corner.temp,
                   v_start=start, v_stop=stop, v_step=step, libraries=libraries)
    rows = int(round((stop - start) / step)) + 1
    tag = f"{w * 1e9:.0f}x{l * 1e9:.0f}"
    return Deck(name=f"{device}_{tag}_{corner.name}", template=RES_TEMPLATE, context=context,
                columns=RES_COLUMNS, rows=rows)


def resistance(voltage, current):
    """Small-signal resistance from a straight line through the sweep."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.size < 2:
        raise FitError("resistor sweep needs two or more points of equal shape")
    if not (np.isfinite(voltage).all() and np.isfinite(current).all()):
        raise FitError("resistor sweep holds NaN or infinite values")
    slope = np.polyfit(voltage, current, 1)[0]
    if slope <= 0:
        raise FitError(f"resistor current does not rise with voltage (slope {slope:.3g} A/V)")
    return float(1 / slope)


def resistances(device, w, l, corners, *, workdir, jobs=2, kit=KIT):
    """Resistance of one resistor at each corner, keyed by corner name."""
    kits.kit_root(kit)
    corners = list(corners)
    decks = [_res_deck(device, w, l, corner) for corner in corners]
    tables = run_decks(decks, workdir, jobs=jobs, kit=kit)
    found = {}
    for corner, table in zip(corners, tables):
        try:
            found[corner.name] = resistance(table["v-sweep"], table["current"])
        except FitError as error:
            raise FitError(f"{device} at {corner.name}: {error}") from None
    return found


# REPORT

def worst(fits, key="k_prime"):
    """Name of the corner whose fit has the least value of key."""
    if not fits:
        raise FitError("no fits to choose from")
    return min(fits, key=lambda name: getattr(fits[name], key))


def format_table(fits):
    lines = [f"{'corner':<12} {'K uA/V2':>9} {'VT V':>7} {'rms %':>6}"]
    for name, fit in fits.items():
        lines.append(f"{name:<12} {fit.k_prime * 1e6:9.1f} {fit.vt:7.3f} {fit.rms * 100:6.2f}")
    return "\n".join(lines)

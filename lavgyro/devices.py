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

# Sweep geometry and bias of the square-law fit. The PMOS is four times wider so that the same
# current window is reached below the 1.08 V supply of the low corners.
SQUARE_LAW = {
    "sg13_lv_nmos": dict(w=1e-6, l=4e-6, vsb=0.15, vds=0.5),
    "sg13_lv_pmos": dict(w=2e-6, l=2e-6, vsb=0.0, vds=0.5),
}
WINDOW = (1e-6, 8e-6)  # A, the currents the cell's devices carry
TEMPS = (-40.0, 27.0, 125.0)  # C, the specification's temperatures

# OUTPUT CONDUCTANCE
EARLY_TEMPLATE = "sweep_early.sp.j2"
VDS_STEP = 0.005
SATURATION_MARGIN = 0.05  # V above PSP's vdss
GDS_SPAN = 0.02  # V each side of the bias for the slope of id
BIAS_TOLERANCE = 0.01  # relative miss of the set current
LENGTH_SLACK = 0.01  # relative reach of EarlyFit.at past the swept lengths
MIN_WIDTH = 0.15e-6  # m, the kit's least drawn width

# CROSS QUAD
QUAD_TEMPLATE = "sweep_quad.sp.j2"
QUAD_COLUMNS = ("v-sweep", "gm", "vtail")
QUAD_VB = (0.04, 0.30, 0.005)  # V, start, stop and step
QUAD_STEP = 0.01  # V of differential input between the two copies' operating points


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
    peak: float | None = None  # worst relative error of sqrt(id) in the window


@dataclass(frozen=True)
class EarlyFit:
    device: str
    corner: Corner | None
    lengths: tuple[float, ...]  # m, rising
    va: tuple[float, ...]  # V at each length, ID/gds at the bias
    current: float  # A
    vds: float  # V

    def __post_init__(self):
        if len(self.lengths) < 2 or len(self.lengths) != len(self.va):
            raise FitError(f"{len(self.lengths)} lengths and {len(self.va)} Early voltages, two or more pairs needed")
        if not all(0 < low < high for low, high in zip(self.lengths, self.lengths[1:])):
            raise FitError(f"lengths {self.lengths} do not rise")
        if not all(np.isfinite(value) and value > 0 for value in self.va):
            raise FitError(f"Early voltages {self.va} are not all positive")

    def at(self, l):
        """VA at length l, straight between the swept lengths on log axes."""
        low, high = self.lengths[0], self.lengths[-1]
        if not low * (1 - LENGTH_SLACK) <= l <= high * (1 + LENGTH_SLACK):
            raise FitError(f"L = {l * 1e6:.4g} um lies outside the swept {low * 1e6:.4g} to {high * 1e6:.4g} um")
        return float(np.exp(np.interp(np.log(l), np.log(self.lengths), np.log(self.va))))

    @property
    def exponent(self):
        """Power of L that VA follows, from a straight line on log axes."""
        return float(np.polyfit(np.log(self.lengths), np.log(self.va), 1)[0])


@dataclass(frozen=True)
class QuadSweep:
    corner: Corner | None
    k: float  # A/V^2 of one quad device, from the square-law fit
    vb: tuple[float, ...]  # V, rising
    gm: tuple[float, ...]  # A/V of each output
    vtail: tuple[float, ...]  # V

    def ratios(self):
        vb = np.asarray(self.vb)
        return np.asarray(self.gm) / (self.k / 2 * vb)

    def ratio(self, vb):
        """gm over (K/2)·VB at vb, straight between the swept points."""
        if not self.vb[0] - 1e-9 <= vb <= self.vb[-1] + 1e-9:
            raise FitError(f"VB = {vb:.4g} V lies outside the swept {self.vb[0]:g} to {self.vb[-1]:g} V")
        return float(np.interp(vb, self.vb, self.ratios()))


# TEMPERATURE GRID

def point_name(name, temp):
    return f"{name}@{temp:g}"


def grid(corners, temps=TEMPS):
    """Each corner at every temperature of temps and at its own, named like tt@-40."""
    points = []
    for corner in corners:
        for temp in sorted({float(temp) for temp in temps} | {float(corner.temp)}):
            points.append(dataclasses.replace(corner, name=point_name(corner.name, temp), temp=temp))
    return points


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
    error = (slope * vgs[inside] + intercept - root) / root
    return SquareLawFit(k_prime=float(k_prime), vt=float(vt), rms=float(np.sqrt(np.mean(error**2))),
                        id_min=id_min, id_max=id_max, points=points, peak=float(np.abs(error).max()))


def sweep_corners(device, w, l, corners, *, vsb, vds, workdir, vgs=None, jobs=2, kit=KIT):
    """Transfer sweeps of one device at each corner, keyed by corner name, as (vgs, id) pairs."""
    kits.kit_root(kit)
    corners = list(corners)
    decks = [_deck(device, w, l, corner, vsb=vsb, vds=vds, vgs=vgs) for corner in corners]
    tables = run_decks(decks, workdir, jobs=jobs, kit=kit)
    return {corner.name: (table["v-sweep"], table["id"]) for corner, table in zip(corners, tables)}


def fit_sweeps(device, w, l, corners, sweeps, *, id_min, id_max):
    fits = {}
    for corner in corners:
        vgs, id = sweeps[corner.name]
        try:
            fit = fit_square_law(vgs, id, w=w, l=l, id_min=id_min, id_max=id_max)
        except FitError as error:
            raise FitError(f"{device} at {corner.name}: {error}") from None
        fits[corner.name] = dataclasses.replace(fit, corner=corner)
    return fits


def fit_corners(device, w, l, corners, *, vsb, vds, id_min, id_max, workdir, vgs=None, jobs=2, kit=KIT):
    """Square-law fit of one device at each corner, keyed by corner name."""
    corners = list(corners)
    sweeps = sweep_corners(device, w, l, corners, vsb=vsb, vds=vds, workdir=workdir, vgs=vgs, jobs=jobs, kit=kit)
    return fit_sweeps(device, w, l, corners, sweeps, id_min=id_min, id_max=id_max)


# OUTPUT CONDUCTANCE

def early_voltage(vds, id, vdsat, *, at, current):
    """ID/gds at vds = at, with gds the slope of a parabola through the points within GDS_SPAN."""
    vds, id, vdsat = (np.asarray(values, dtype=float) for values in (vds, id, vdsat))
    if not (vds.ndim == 1 and vds.shape == id.shape == vdsat.shape):
        raise FitError(f"vds, id and vdsat differ in shape: {vds.shape}, {id.shape} and {vdsat.shape}")
    if not (np.isfinite(vds).all() and np.isfinite(id).all() and np.isfinite(vdsat).all()):
        raise FitError("sweep holds NaN or infinite values")
    if (np.diff(vds) <= 0).any():
        raise FitError("vds does not rise through the sweep")
    if at - GDS_SPAN < vds[0] or at + GDS_SPAN > vds[-1]:
        raise FitError(f"vds = {at:g} V needs the sweep to reach {GDS_SPAN * 1e3:g} mV past it on each side, "
                       f"it spans {vds[0]:g} to {vds[-1]:g} V")

    saturation = float(np.interp(at, vds, vdsat))
    if at < saturation + SATURATION_MARGIN:
        raise FitError(f"vds = {at:g} V is outside saturation: vdsat is {saturation:.3f} V and "
                       f"{SATURATION_MARGIN * 1e3:g} mV of margin are needed")

    drain = float(np.interp(at, vds, id))
    if abs(drain - current) > BIAS_TOLERANCE * current:
        raise FitError(f"the device carries {drain:.4g} A at the bias, not the set {current:.4g} A")

    near = np.abs(vds - at) <= GDS_SPAN * (1 + 1e-6)
    if near.sum() < MIN_POINTS:
        raise FitError(f"{near.sum()} points within {GDS_SPAN * 1e3:g} mV of the bias, {MIN_POINTS} needed")
    gds = np.polyfit(vds[near] - at, id[near], 2)[1]
    if gds <= 0:
        raise FitError(f"output conductance {gds:.3g} A/V at the bias is not positive")
    return drain / gds


def _early_deck(device, lengths, corner, *, w_over_l, current, vds):
    if device not in DEVICES:
        raise KitError(f"{device!r} is not a device lavgyro fits, only {', '.join(DEVICES)}")
    if not (w_over_l > 0 and current > 0):
        raise ValueError(f"W/L {w_over_l:g} and current {current:g} A must be positive")
    if not 0 < vds < corner.vdd - GDS_SPAN:
        raise ValueError(f"vds {vds:g} V lies outside the sweep from 0 to the {corner.vdd:g} V supply")
    narrow = [l for l in lengths if w_over_l * l < MIN_WIDTH]
    if narrow:
        raise ValueError(f"W/L {w_over_l:g} at L = {narrow[0] * 1e6:g} um is narrower than {MIN_WIDTH * 1e6:g} um")

    sizes = [(w_over_l * l, l) for l in lengths]
    rows = int(round(corner.vdd / VDS_STEP)) + 1
    libraries = [(file, section) for file, section in corner.libraries() if file.startswith("cornerMOS")]
    context = dict(
        device=device, pmos=DEVICES[device], sizes=sizes, w_over_l=w_over_l, current=current, vds=vds,
        corner=corner.name, temp=corner.temp, vdd=corner.vdd, libraries=libraries,
        vds_start=0.0, vds_stop=(rows - 1) * VDS_STEP, vds_step=VDS_STEP,
    )
    columns = ("v-sweep", *(f"id{index}" for index in range(len(sizes))),
               *(f"vdsat{index}" for index in range(len(sizes))))
    return Deck(name=f"{device}_early_{corner.name}", template=EARLY_TEMPLATE, context=context,
                columns=columns, rows=rows)


def early_corners(device, lengths, corners, *, w_over_l, current, vds, workdir, jobs=2, kit=KIT):
    """Early voltage of one device at each length, W/L and drain current held, keyed by corner name."""
    kits.kit_root(kit)
    lengths = tuple(sorted(float(l) for l in lengths))
    if len(set(lengths)) != len(lengths) or len(lengths) < 2 or lengths[0] <= 0:
        raise ValueError(f"lengths {lengths} must be two or more distinct positive values")
    corners = list(corners)
    decks = [_early_deck(device, lengths, corner, w_over_l=w_over_l, current=current, vds=vds)
             for corner in corners]
    tables = run_decks(decks, workdir, jobs=jobs, kit=kit)

    fits = {}
    for corner, table in zip(corners, tables):
        found = []
        for index, l in enumerate(lengths):
            try:
                found.append(early_voltage(table["v-sweep"], table[f"id{index}"], table[f"vdsat{index}"],
                                           at=vds, current=current))
            except FitError as error:
                raise FitError(f"{device} at {corner.name}, L = {l * 1e6:g} um: {error}") from None
        fits[corner.name] = EarlyFit(device=device, corner=corner, lengths=lengths, va=tuple(found),
                                     current=current, vds=vds)
    return fits


# CROSS QUAD

def _quad_deck(corner, k, tail, *, w, l, ng, vcm):
    start, stop, step = QUAD_VB
    fixed = tail(k, 0.0)
    slope = tail(k, 1.0) - fixed
    if not (fixed > 0 and slope >= 0):
        raise ValueError(f"tail law gives {fixed:g} A at VB = 0 and {slope:g} A/V, which the deck cannot draw")
    rows = int(round((stop - start) / step)) + 1
    libraries = [(file, section) for file, section in corner.libraries() if file.startswith("cornerMOS")]
    context = dict(
        w=w, l=l, ng=ng, vcm=vcm, corner=corner.name, temp=corner.temp, libraries=libraries,
        vb_start=start, vb_stop=start + (rows - 1) * step, vb_step=step, step=QUAD_STEP,
        tail_fixed=fixed, tail_slope=slope,
    )
    return Deck(name=f"quad_{corner.name}", template=QUAD_TEMPLATE, context=context, columns=QUAD_COLUMNS,
                rows=rows)


def quad_corners(fits, corners, *, tail, w, l, ng, vcm, workdir, jobs=2, kit=KIT):
    """gm of a cross quad of sg13_lv_nmos against VB at each corner, keyed by corner name.

    fits maps corner names to square-law fits of sg13_lv_nmos, which give K; tail(K, VB) is the tail
    current and must be a straight line in VB, because the deck draws it as a fixed source and a VCCS.
    """
    kits.kit_root(kit)
    corners = list(corners)
    missing = [corner.name for corner in corners if corner.name not in fits]
    if missing:
        raise KitError(f"no NMOS fit at {', '.join(missing)} to take K from")
    constants = {corner.name: fits[corner.name].k_prime * w / l for corner in corners}
    decks = [_quad_deck(corner, constants[corner.name], tail, w=w, l=l, ng=ng, vcm=vcm) for corner in corners]
    tables = run_decks(decks, workdir, jobs=jobs, kit=kit)

    sweeps = {}
    for corner, table in zip(corners, tables):
        if (table["gm"] <= 0).any():
            vb = table["v-sweep"][table["gm"] <= 0][0]
            raise FitError(f"cross quad at {corner.name}: gm is not positive at VB = {vb:.3g} V")
        sweeps[corner.name] = QuadSweep(corner=corner, k=constants[corner.name], vb=tuple(table["v-sweep"]),
                                        gm=tuple(table["gm"]), vtail=tuple(table["vtail"]))
    return sweeps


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

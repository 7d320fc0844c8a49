import math
import tempfile
from dataclasses import dataclass, field

import numpy as np

from . import kit as kits
from . import transconductor as tc
from .kit import KIT, KitError
from .spice import Deck, run_decks

TEMPLATE = "oppoint_mos.sp.j2"
QUANTITIES = ("ids", "gm", "gds", "gmb", "sid", "sfl", "cgg", "cgs", "cdd", "cdg", "cds", "css", "cjd", "cjs", "cgsol",
              "cgdol", "vdss")
INNER = {"sg13_lv_nmos": ("nsg13_lv_nmos", False), "sg13_lv_pmos": ("nsg13_lv_pmos", True)}
VGS_STEP = 0.002
SATURATION_MARGIN = 0.02  # V above PSP's vdss
PASSES = 3  # sweeps of the tail reference's diodes, each at the VGS of the pass before
BISECTIONS = 60
TAIL_POINTS = 8  # tail voltages on each grid
TAIL_ROUNDS = 2
TAIL_EDGE = 0.01  # V kept from either end of the tail node's span
BOLTZMANN = 1.380649e-23

# Wiring of the drawn cell, the extracted cell bench's capacitance less the schematic's at tt, as the
# xquad notes give it. It stands in until the filter's own extraction gives the node capacitance.
WIRING_IN = 25.2e-15
WIRING_OUT = 13.5e-15


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class OpPoint:
    vgs: float
    ids: float
    gm: float
    gds: float
    gmb: float
    sid: float  # A2/Hz, channel thermal noise
    sfl: float  # A2/Hz at 1 Hz, flicker noise
    cgg: float
    cgs: float
    cdd: float
    cdg: float  # drain charge against the gate, intrinsic
    cds: float  # drain charge against the source, intrinsic
    css: float  # source charge against the source, intrinsic
    cjd: float
    cjs: float
    cgsol: float  # gate-source overlap
    cgdol: float  # gate-drain overlap
    vdss: float

    @property
    def gate(self):
        return self.cgg + self.cgsol + self.cgdol

    def noise(self, frequency):
        return self.sid + self.sfl / frequency


@dataclass(frozen=True)
class Bias:
    device: str
    w: float
    l: float
    ng: int
    current: float
    vds: float
    vsb: float


@dataclass(frozen=True)
class Prediction:
    corner: str
    vb: float
    ib: float
    rb: float
    gm: float  # A/V of one output, (K/2) VB
    ro: float  # ohm of one output
    gain_db: float
    phase: float  # rad at fc, lead positive
    lead: float  # rad, the zero of the shift chain less the quad's own charge
    lag: float  # rad, the pole at the quad drains
    noise: float  # V/sqrt(Hz), input-referred, differential, at NOISE_FREQUENCY
    c_in: float  # F of the devices on each input
    c_out: float  # F of the devices on each output
    c_shift: float  # F of the shift resistor to the substrate
    g_in: float  # S drawn by each input through its cascoded sink
    points: dict
    edges: dict  # device: VDS minus VDSAT, where below SATURATION_MARGIN
    wiring_in: float = WIRING_IN
    wiring_out: float = WIRING_OUT
    biases: dict = field(default_factory=dict)

    @property
    def tail(self):
        return 2 * self.biases["ncas"].current

    @property
    def tail_v(self):
        return self.biases["m1"].vsb

    @property
    def supply(self):
        """A the cell draws from VDD, both loads whole."""
        return 2 * (self.biases["load"].current + self.biases["ctl"].current)


NOISE_FREQUENCY = 100e3


# OPERATING POINTS

def _deck(name, bias, corner):
    where = f"{name.removesuffix('_' + corner.name)} at {corner.name}"
    if bias.device not in INNER:
        raise KitError(f"{bias.device!r} is not a device lavgyro models, only {', '.join(INNER)}")
    if not (bias.w > 0 and bias.l > 0 and bias.ng >= 1):
        raise ModelError(f"{where}: {bias.w * 1e6:g}/{bias.l * 1e6:g} um in {bias.ng} fingers is not a device size")
    if not bias.current > 0:
        raise ModelError(f"{where} would carry {bias.current * 1e6:.3g} uA, and the model needs a current above zero")
    if not bias.vds > 0:
        raise ModelError(f"{where} would have {bias.vds * 1e3:.0f} mV across it, and the model needs a positive VDS")
    if not bias.vsb >= 0:
        raise ModelError(f"{where} would have its source {-bias.vsb * 1e3:.0f} mV below its bulk")
    return _sweep(name, bias.device, bias.w, bias.l, bias.ng, bias.vds, bias.vsb, corner)


def _sweep(name, device, w, l, ng, vds, vsb, corner):
    inner, pmos = INNER[device]
    libraries = [(file, section) for file, section in corner.libraries() if file.startswith("cornerMOS")]
    start, stop = 0.0, corner.vdd
    rows = int(round((stop - start) / VGS_STEP)) + 1
    context = dict(device=device, inner=inner, pmos=pmos, w=w, l=l, ng=ng, corner=corner.name, temp=corner.temp,
                   vdd=corner.vdd, vsb=vsb, vds=vds, vgs_start=start, vgs_stop=stop, vgs_step=VGS_STEP,
                   libraries=libraries, quantities=QUANTITIES)
    return Deck(name=name, template=TEMPLATE, context=context, columns=("v-sweep",) + QUANTITIES, rows=rows)


def at_current(table, current, name="device"):
    """Operating point where the drain current reaches the target, in saturation."""
    ids = np.asarray(table["ids"], dtype=float)
    if not np.isfinite(ids).all():
        raise ModelError(f"{name}: sweep holds NaN or infinite currents")
    if current <= ids.min() or current >= ids.max():
        raise ModelError(f"{name}: {current * 1e6:.3g} uA lies outside the sweep's {ids.min() * 1e6:.3g} to "
                         f"{ids.max() * 1e6:.3g} uA")
    if (np.diff(ids) <= 0).any():
        raise ModelError(f"{name}: current does not rise through the sweep")
    position = np.interp(math.log(current), np.log(np.maximum(ids, 1e-30)), np.arange(ids.size))
    low = int(math.floor(position))
    fraction = position - low
    high = min(low + 1, ids.size - 1)
    values = {key: float(table[key][low] * (1 - fraction) + table[key][high] * fraction)
              for key in ("v-sweep",) + QUANTITIES}
    values["ids"] = current
    point = OpPoint(vgs=values.pop("v-sweep"), **values)
    return point


def current_at(table, vgs, name="device"):
    """Drain current at a VGS inside the sweep, interpolated in log current."""
    sweep = np.asarray(table["v-sweep"], dtype=float)
    if not sweep[0] <= vgs <= sweep[-1]:
        raise ModelError(f"{name}: VGS {vgs:.3f} V lies outside the sweep's {sweep[0]:.3f} to {sweep[-1]:.3f} V")
    ids = np.asarray(table["ids"], dtype=float)
    if not np.isfinite(ids).all():
        raise ModelError(f"{name}: sweep holds NaN or infinite currents")
    return float(np.exp(np.interp(vgs, sweep, np.log(np.maximum(ids, 1e-30)))))


def operating_points(biases, corner, *, workdir, jobs=4, kit=KIT, strict=True):
    """Operating point of each named bias at one corner; strict refuses one outside saturation."""
    kits.kit_root(kit)
    names = list(biases)
    decks = [_deck(f"{name}_{corner.name}", biases[name], corner) for name in names]
    tables = run_decks(decks, workdir, jobs=jobs, kit=kit)
    points = {}
    for name, table in zip(names, tables):
        point = at_current(table, biases[name].current, name)
        if strict and biases[name].vds < point.vdss + SATURATION_MARGIN:
            raise ModelError(f"{name} at {corner.name}: outside saturation, VDS {biases[name].vds:.3f} V against "
                             f"VDSAT {point.vdss:.3f} V")
        points[name] = point
    return points


# SHIFT RESISTOR

def shift_capacitance(corner, shift, *, workdir, kit=KIT, frequency=1e6):
    """Capacitance of the whole input chain to the substrate, from an AC run of the chain alone."""
    libraries = [(file, section) for file, section in corner.libraries() if file == "cornerRES.lib"]
    context = dict(device=shift["device"], segments=shift["gate_segments"] + shift["segments"], w=shift["w"], l=shift["l"],
                   corner=corner.name, temp=corner.temp, libraries=libraries, vdc=tc.VCM, frequency=frequency)
    deck = Deck(name=f"shift_{corner.name}", template="shift_chain.sp.j2", context=context,
                columns=("frequency", "capacitance"), rows=1)
    value = float(run_decks([deck], workdir, jobs=1, kit=kit)[0]["capacitance"][0])
    if not value > 0:
        raise ModelError(f"shift resistor capacitance {value:g} F is not positive")
    return value


# CELL

@dataclass(frozen=True)
class Quad:
    tail: float  # A of the tail sink
    i1: float  # A of M1, and of M2
    i3: float  # A of M3, and of M4
    tail_v: float  # V at the common source


def biases(quad, vb, ib, corner, sizes, shift_ratio):
    """Bias of every distinct device of the cell, from the tail and quad currents and the bench's bias offsets."""
    tail, i1, i3, tail_v = quad.tail, quad.i1, quad.i3, quad.tail_v
    shift = shift_ratio * vb
    drain = tc.VCM - tc.DQ
    if tail_v <= 0:
        raise ModelError(f"{corner.name}: at VB {vb:.4g} V the tail would sit at {tail_v:.3f} V, with no headroom "
                         f"left for its sink")
    load = tail / 2 + ib
    main, controlled = tc.LOAD_SHARE * load, (1 - tc.LOAD_SHARE) * load

    def bias(group, device, current, vds, vsb):
        gw, gl, gng = sizes[group]
        return Bias(device, gw, gl, gng, current, vds, vsb)

    found = {
        "m1": bias("quad", "sg13_lv_nmos", i1, drain - tail_v, tail_v),
        "m3": bias("quad", "sg13_lv_nmos", i3, drain - tail_v, tail_v),
        "ncas": bias("ncas", "sg13_lv_nmos", tail / 2, tc.VCM - drain, drain),
        "pcas": bias("pcas", "sg13_lv_pmos", main, corner.vdd - tc.DP - tc.VCM, tc.DP),
        "load": bias("load", "sg13_lv_pmos", main, tc.DP, 0.0),
        "ctlcas": bias("ctlcas", "sg13_lv_pmos", controlled, corner.vdd - tc.DP - tc.VCM, tc.DP),
        "ctl": bias("ctl", "sg13_lv_pmos", controlled, tc.DP, 0.0),
        "sinkcas": bias("sinkcas", "sg13_lv_nmos", ib, tc.VCM - shift - vb - tc.DS, tc.DS),
        "sink": bias("sink", "sg13_lv_nmos", ib, tc.DS, 0.0),
    }
    for name, item in found.items():
        if item.vds <= 0:
            raise ModelError(f"{corner.name}: at VB {vb:.4g} V {name} would have {item.vds * 1e3:.0f} mV across it, "
                             f"so the cell has no operating point there")
    return found


# BENCH BIAS

def reference_current(one, wide, vov0, name="reference"):
    """Current at which the narrow and the wide diode replica differ by vov0 in VGS."""
    if not (np.isfinite(one["ids"]).all() and np.isfinite(wide["ids"]).all()):
        raise ModelError(f"{name}: sweep holds NaN or infinite currents")
    low = max(float(np.min(one["ids"])), float(np.min(wide["ids"]))) * 1.001
    high = min(float(np.max(one["ids"])), float(np.max(wide["ids"]))) * 0.999

    def excess(current):
        return at_current(one, current, name).vgs - at_current(wide, current, name).vgs - vov0

    if not low < high or not excess(low) < 0 < excess(high):
        raise ModelError(f"{name}: the replicas do not differ by {vov0 * 1e3:.0f} mV in VGS anywhere in the sweep")
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return math.sqrt(low * high)


def bench_bias(fit, vb, corner, sizes, shift_ratio, law, *, workdir, jobs=4, kit=KIT):
    """Tail and quad currents where the cell bench's tail reference and the cell's tail node settle.

    law holds the tail law's nk, its constant in A and its VB slope in A/V. The delta-VGS loop of two
    quad replicas gives the reference current, and the tail's diode carries the law's sum of it."""
    w, l, ng = sizes["quad"]
    tail_w, tail_l, tail_ng = sizes["tail"]
    nk, constant, slope = law
    shift = shift_ratio * vb
    drain = tc.VCM - tc.DQ
    low, high = tail_span(vb, shift_ratio, corner.name)

    # tail reference
    # Every diode is swept with its drain at the VGS it took in the pass before.
    one_v = wide_v = diode_v = fit.vt + tc.V3
    for index in range(PASSES):
        stem = f"{corner.name}_{index}"
        decks = [
            _sweep(f"one_{stem}", "sg13_lv_nmos", w, l, ng, one_v, 0.0, corner),
            _sweep(f"wide_{stem}", "sg13_lv_nmos", tc.REPLICA_RATIO * w, l, ng, wide_v, 0.0, corner),
            _sweep(f"diode_{stem}", "sg13_lv_nmos", tail_w, tail_l, tail_ng, diode_v, 0.0, corner),
        ]
        one, wide, diode = run_decks(decks, f"{workdir}/reference", jobs=jobs, kit=kit)
        reference = reference_current(one, wide, tc.VOV0, f"tail reference at {corner.name}")
        one_v, wide_v = at_current(one, reference).vgs, at_current(wide, reference).vgs
        diode_v = at_current(diode, nk * reference + constant + slope * vb, f"tail diode at {corner.name}").vgs

    # tail node
    # The sink's current rises with the tail voltage and the quad's falls, so the crossing is
    # bracketed on a grid and the grid narrowed around it. A fixed-point loop would swing, because
    # the sink leaves saturation at the slow corners.
    for index in range(TAIL_ROUNDS):
        grid = np.linspace(low, high, TAIL_POINTS)
        decks = []
        for number, voltage in enumerate(grid):
            stem = f"{corner.name}_{index}_{number}"
            decks += [_sweep(f"sink_{stem}", "sg13_lv_nmos", tail_w, tail_l, tail_ng, voltage, 0.0, corner),
                      _sweep(f"quad_{stem}", "sg13_lv_nmos", w, l, ng, drain - voltage, voltage, corner)]
        tables = run_decks(decks, f"{workdir}/tail", jobs=jobs, kit=kit)
        rows = []
        for voltage, sink, quad in zip(grid, tables[0::2], tables[1::2]):
            i1 = current_at(quad, tc.VCM - shift - voltage, f"quad at {corner.name}")
            i3 = current_at(quad, tc.VCM - shift - vb - voltage, f"quad at {corner.name}")
            rows.append((float(voltage), current_at(sink, diode_v, f"tail sink at {corner.name}") - 2 * (i1 + i3),
                         i1, i3))
        below, above = crossing(rows, f"{corner.name} at VB {vb:.4g} V")
        low, high = below[0], above[0]
    share = -below[1] / (above[1] - below[1])
    voltage, i1, i3 = (below[index] + share * (above[index] - below[index]) for index in (0, 2, 3))
    return Quad(2 * (i1 + i3), i1, i3, voltage)


def tail_span(vb, shift_ratio, where):
    """Tail voltages to search, TAIL_EDGE inside the quad drains and M3's gate."""
    low, high = TAIL_EDGE, min(tc.VCM - tc.DQ, tc.VCM - shift_ratio * vb - vb) - TAIL_EDGE
    if not low < high:
        raise ModelError(f"{where}: at VB {vb:.4g} V the quad leaves no room for the tail node")
    return low, high


def crossing(rows, where):
    """Neighbouring rows of (tail voltage, sink current less the quad's, ...) between which the sink's excess
    turns from below zero to zero or above."""
    if len(rows) < 2:
        raise ModelError(f"{where}: {len(rows)} tail voltages, and a crossing needs two or more")
    for below, above in zip(rows, rows[1:]):
        if below[1] < 0 <= above[1]:
            return below, above
    raise ModelError(f"{where}: no tail voltage from {rows[0][0]:.3f} to {rows[-1][0]:.3f} V lets the tail sink "
                     f"carry what the quad draws")


def cascoded(cascode, below_g):
    """Resistance into the drain of a cascode over devices of output conductance below_g."""
    r = 1 / cascode.gds
    return r + (1 + (cascode.gm + cascode.gmb) * r) / below_g


def source_node(cascode, below_g, below_c):
    """Conductance and capacitance on the source node of a cascode, with below_g and below_c of the devices under it."""
    return below_g + cascode.gds + cascode.gm + cascode.gmb, below_c + cascode.css + cascode.cjs + cascode.cgsol


def drain_capacitance(cascode, below_g, below_c):
    """Capacitance into the drain of a cascode, its source node's share included.

    The source follows the drain by gds over the node's conductance, so the node's capacitance and the
    drain's own charge against the source show at the drain in that ratio."""
    g, c = source_node(cascode, below_g, below_c)
    follow = cascode.gds * ((cascode.gm + cascode.gmb + cascode.gds) * c + cascode.cds * g) / g**2
    return cascode.cdd + cascode.cjd + cascode.cgdol + follow


def cascode_lag(cascode, below_g, below_c, omega):
    """Phase lag of the current a cascode passes from its source to its drain."""
    g, c = source_node(cascode, below_g, below_c)
    return math.atan(omega * cascode.cds / (cascode.gm + cascode.gmb + cascode.gds)) + math.atan(omega * c / g)


def elmore(segments, r_segment, c_segment, loads):
    """Elmore delay at every node of a chain of equal segments, loads mapping node index to capacitance.

    Each segment's own capacitance is split between its two ends."""
    nodes = [0.0] * (segments + 1)
    for index in range(segments):
        nodes[index] += c_segment / 2
        nodes[index + 1] += c_segment / 2
    for index, value in loads.items():
        nodes[index] += value
    delays, delay = [0.0], 0.0
    for index in range(1, segments + 1):
        delay += r_segment * sum(nodes[index:])
        delays.append(delay)
    return delays


def predict(fit, vb, rb, corner, points, c_shift, *, sizes, gate_segments, segments, fc=tc.FC, biases=None):
    """gm, output resistance, phase at fc, input noise and node capacitance of one cell.

    rb is the resistance between the taps, made of segments pieces, and the gate shift takes
    gate_segments more of the same pieces; c_shift is the whole chain's capacitance to the substrate."""
    w, l, _ = sizes["quad"]
    k = fit.k_prime * w / l
    gm = k / 2 * vb
    m1, m3, ncas, pcas, load, ctlcas, ctl, sinkcas, sink = (points[name] for name in (
        "m1", "m3", "ncas", "pcas", "load", "ctlcas", "ctl", "sinkcas", "sink"))
    ra = rb * gate_segments / segments

    # output resistance through the cascodes
    r_n = cascoded(ncas, m1.gds + m3.gds)
    r_main, r_controlled = cascoded(pcas, load.gds), cascoded(ctlcas, ctl.gds)
    r_p = r_main * r_controlled / (r_main + r_controlled)
    ro = r_n * r_p / (r_n + r_p)

    # zero of the shift chain and pole at the quad drains
    # M1 sees the delay to the tap and M3 the delay to the chain's end, so the lead is their
    # difference weighted by each device's gm. Each quad drain also takes cdg and the overlap
    # from its own gate, which lags that device's current.
    omega = 2 * math.pi * fc
    c_shifted = m3.gate + drain_capacitance(sinkcas, sink.gds, sink.cjd + sink.cgdol)
    count = gate_segments + segments
    delays = elmore(count, rb / segments, c_shift / count, {gate_segments: m1.gate, count: c_shifted})
    ahead = m3.gm * delays[count] - m1.gm * delays[gate_segments] + m3.cdg + m3.cgdol - m1.cdg - m1.cgdol
    lead = math.atan(omega * ahead / (m1.gm - m3.gm))
    quad_g, quad_c = m1.gds + m3.gds, m1.cjd + m1.cgdol + m3.cjd + m3.cgdol
    lag = cascode_lag(ncas, quad_g, quad_c, omega)

    # noise of one output, then referred to the differential input
    f = NOISE_FREQUENCY
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)
    # The shift resistor's noise reaches M3 alone, the gate shift's both halves of the quad, and the
    # sink's current flows through both.
    shifted = (m3.gm**2 * kt4 * rb + (m1.gm - m3.gm) ** 2 * kt4 * ra
               + (m1.gm * ra - m3.gm * (ra + rb)) ** 2 * sink.noise(f))
    node = m1.noise(f) + m3.noise(f) + load.noise(f) + ctl.noise(f) + shifted
    # Referred through the quad's own gm1 - gm3, which the square law's (K/2) VB misses by a few percent.
    noise = math.sqrt(node / (2 * ((m1.gm - m3.gm) / 2) ** 2))

    return Prediction(
        corner=corner.name, vb=vb, ib=vb / rb, rb=rb, gm=gm, ro=ro, gain_db=20 * math.log10(gm * ro),
        phase=lead - lag, lead=lead, lag=lag, noise=noise,
        c_in=m1.gate + c_shifted + c_shift,
        c_out=(drain_capacitance(ncas, quad_g, quad_c) + drain_capacitance(pcas, load.gds, load.cjd + load.cgdol)
               + drain_capacitance(ctlcas, ctl.gds, ctl.cjd + ctl.cgdol)),
        c_shift=c_shift, g_in=sink.gds * sinkcas.gds / (sinkcas.gm + sinkcas.gmb + sinkcas.gds), points=points,
        edges={name: biases[name].vds - point.vdss for name, point in points.items()
               if biases and biases[name].vds - point.vdss < SATURATION_MARGIN},
        biases=biases or {},
    )


def checked_vb(vb):
    """A VB the user asks for, or None for the sizing's own."""
    if vb is None:
        return None
    number = isinstance(vb, (int, float)) and not isinstance(vb, bool)
    if not (number and math.isfinite(vb) and vb > 0):
        raise ModelError(f"VB = {vb:g} V must be above zero, because the cell's gm is (K/2) VB" if number else
                         f"VB = {vb!r} is not a number of volts")
    return vb


def cells(sizing, nmos_fits, corner_names=None, vb=None, *, kit=KIT, jobs=4):
    """The model of the sized cell at each corner, at the sizing's VB or at a given one, keyed by corner."""
    checked_vb(vb)
    names = [point.name for point in sizing.points] if corner_names is None else list(corner_names)
    sizes = sizing.devices
    found = {}
    with tempfile.TemporaryDirectory(prefix="lavgyro-model-") as workdir:
        for name in names:
            corner = kits.corner(name)
            point = sizing.point(name)
            at = point.vb if vb is None else vb
            if at >= corner.vdd:
                raise ModelError(f"VB = {at:g} V at {name} is not below the {corner.vdd:g} V supply")
            law = (sizing.nk, sizing.ic * 1e-6, sizing.nv * 1e-6)
            quad = bench_bias(nmos_fits[name], at, corner, sizes, sizing.shift_ratio, law,
                              workdir=f"{workdir}/bias", jobs=jobs, kit=kit)
            bias = biases(quad, at, at / point.rb, corner, sizes, sizing.shift_ratio)
            points = operating_points(bias, corner, workdir=f"{workdir}/points", jobs=jobs, kit=kit, strict=False)
            c_shift = shift_capacitance(corner, sizing.shift, workdir=f"{workdir}/shift", kit=kit)
            found[name] = predict(nmos_fits[name], at, point.rb, corner, points, c_shift, sizes=sizes, biases=bias,
                                  gate_segments=sizing.gate_segments, segments=tc.SHIFT_SEGMENTS, fc=sizing.fc)
    return found


def outside_range(prediction, sizing):
    """A note where the prediction's VB lies outside the range the sizing states, else None."""
    if sizing.vb_min <= prediction.vb <= sizing.vb_max:
        return None
    return (f"  note: VB {prediction.vb:.4g} V lies outside the range {sizing.vb_min:.3f} to {sizing.vb_max:.3f} V "
            f"that the sizing states, so the cell is not sized for this point")


def report(prediction):
    p = prediction
    return "\n".join([
        f"xquad model at {p.corner}, VB {p.vb:.4f} V, IB {p.ib * 1e6:.3f} uA, RB {p.rb / 1e3:.1f} kohm",
        f"  gm {p.gm * 1e6:.3f} uA/V, Ro {p.ro / 1e6:.1f} Mohm, gain {p.gain_db:.2f} dB",
        f"  phase at 1 MHz {p.phase * 1e3:.2f} mrad (zero {p.lead * 1e3:+.2f}, drain pole {-p.lag * 1e3:+.2f})",
        f"  input noise at {NOISE_FREQUENCY / 1e3:g} kHz {p.noise * 1e9:.1f} nV/rtHz",
        f"  capacitance on each input {p.c_in * 1e15:.1f} fF (shift resistor {p.c_shift * 1e15:.1f} fF) and "
        f"{p.wiring_in * 1e15:.1f} fF of wiring, on each output {p.c_out * 1e15:.1f} fF and "
        f"{p.wiring_out * 1e15:.1f} fF of wiring",
    ] + ([f"  tail {p.tail * 1e6:.2f} uA at {p.tail_v * 1e3:.0f} mV, supply {p.supply * 1e6:.2f} uA"] if p.biases else [])
      + (["  near or past the edge of saturation, so Ro and the phase are rough: "
          + ", ".join(f"{name} {margin * 1e3:+.0f} mV" for name, margin in p.edges.items())] if p.edges else []))

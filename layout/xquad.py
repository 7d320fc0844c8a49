import argparse
import sys
import time
from dataclasses import dataclass
from itertools import cycle

from . import sg13g2 as tech
from .rows import Block, Finger, Floorplan, Rail, Resistor, Resistors, Row, dummy
from .schematic import SchematicError, read

CELL = "xquad"
PORTS = ("inp", "inn", "outp", "outn", "vcmfb", "vload", "vtail", "vcasn", "vcasp", "vtune", "vcast", "vdd", "vss")
PTAP_DEPTH = 780
NTAP_DEPTH = 1000  # nBuLay under an ntap1 must be 1 um wide (NBL.a)
WELL_EDGE = 720  # ptap to ntap across the NWell edge, set by NW.f and by nBuLay to P+ Activ (NBL.f)
RESISTOR_SHIFT = 960


@dataclass
class Roles:
    """The schematic's devices by what they do. Pairs are (inp side, inn side)."""

    quad: list  # M1 to M4
    tail: object
    cascodes: tuple
    pmos_cascodes: tuple
    loads: tuple
    controlled_cascodes: tuple
    controlled_loads: tuple
    shift_cascodes: tuple
    sinks: tuple
    chains: tuple  # resistors in order from each input to its shifted node
    taps: tuple  # chain nets that drive M1 and M2
    ports: dict  # role in PORTS: the schematic's net
    probed: list


# ROLES

def find_roles(cell):
    if len(cell.ports) != len(PORTS):
        raise tech.LayoutError(f"{cell.name} has {len(cell.ports)} ports; the layout expects {len(PORTS)}: {' '.join(PORTS)}")
    net = dict(zip(PORTS, cell.ports))
    left = dict(cell.devices)

    def take(kind, gate, count):
        found = [d for d in left.values() if d.kind == kind and d.nets["g"] == gate]
        if len(found) != count:
            raise tech.LayoutError(f"expected {count} {kind} gated by {gate}, found {len(found)}")
        for device in found:
            del left[device.name]
        return found

    def split(devices, terminal, a_net, role):
        a = [d for d in devices if d.nets[terminal] == a_net]
        if len(a) != 1:
            raise tech.LayoutError(f"no {role} with its {terminal} on {a_net}")
        return a[0], next(d for d in devices if d is not a[0])

    (tail,) = take("nmos", net["vtail"], 1)
    tail_net = tail.nets["d"]
    quad = [d for d in left.values() if d.kind == "nmos" and d.nets["s"] == tail_net]
    if len(quad) != 4:
        raise tech.LayoutError(f"expected four nmos with their source on {tail_net}, found {len(quad)}")
    for device in quad:
        del left[device.name]
    chains = (chain(left, net["inp"]), chain(left, net["inn"]))
    taps = tuple(tap(steps, quad) for steps in chains)
    m1 = split(quad, "g", taps[0], "quad device")[0]
    m2 = split(quad, "g", taps[1], "quad device")[0]
    m4 = [d for d in quad if d not in (m1, m2) and d.nets["d"] == m1.nets["d"]]
    m3 = [d for d in quad if d not in (m1, m2) and d.nets["d"] == m2.nets["d"]]
    if len(m3) != 1 or len(m4) != 1:
        raise tech.LayoutError(f"the quad's shifted devices do not cross over to the drains of {m1.name} and {m2.name}")
    shifted = (chains[0][-1][2], chains[1][-1][2])
    if (m3[0].nets["g"], m4[0].nets["g"]) != shifted:
        raise tech.LayoutError(f"{m3[0].name} and {m4[0].name} must take their gates from the chain ends {shifted[0]} and {shifted[1]}")

    # Cascodes and loads
    cascodes = split(take("nmos", net["vcasn"], 2), "s", m1.nets["d"], "nmos cascode")
    main = take("pmos", net["vload"], 2)
    controlled = take("pmos", net["vcmfb"], 2)
    upper = take("pmos", net["vcasp"], 4)
    pmos_cascodes = split(fed(upper, main, "load"), "d", cascodes[0].nets["d"], "pmos cascode")
    loads = split(main, "d", pmos_cascodes[0].nets["s"], "pmos load")
    controlled_cascodes = split(fed(upper, controlled, "controlled load"), "d", cascodes[0].nets["d"], "controlled-load cascode")
    controlled_loads = split(controlled, "d", controlled_cascodes[0].nets["s"], "controlled load")

    shift_cascodes = split(take("nmos", net["vcast"], 2), "d", shifted[0], "shift-current cascode")
    sinks = split(take("nmos", net["vtune"], 2), "d", shift_cascodes[0].nets["s"], "shift-current sink")
    if left:
        raise tech.LayoutError(f"{', '.join(left)} has no place in the floorplan")
    probed = [tail_net, *taps, *shifted]
    return Roles([m1, m2, m3[0], m4[0]], tail, cascodes, pmos_cascodes, loads, controlled_cascodes, controlled_loads,
                 shift_cascodes, sinks, chains, taps, net, probed)


def fed(cascodes, loads, role):
    """The two cascodes whose sources sit on the drains of loads."""
    drains = {device.nets["d"] for device in loads}
    found = [device for device in cascodes if device.nets["s"] in drains]
    if len(found) != 2:
        raise tech.LayoutError(f"expected two pmos cascodes on the drains of the {role}s {', '.join(sorted(drains))}, found {len(found)}")
    return found


def tap(steps, quad):
    """The net where a chain meets a quad gate, short of the chain's far end."""
    gates = {device.nets["g"] for device in quad}
    found = [near for _, near, _ in steps if near in gates]
    if len(found) != 1:
        raise tech.LayoutError(f"the chain from {steps[0][1]} meets {len(found)} quad gates before its end, not one")
    return found[0]


def chain(left, start):
    """Resistors in series from start: [(device, near net, far net), ...]."""
    found, here = [], start
    while True:
        step = [d for d in left.values() if d.kind in tech.RESISTORS and here in (d.nets["plus"], d.nets["minus"])]
        if not step:
            break
        if len(step) > 1:
            raise tech.LayoutError(f"{here} branches into {', '.join(d.name for d in step)}")
        device = step[0]
        del left[device.name]
        far = device.nets["minus"] if device.nets["plus"] == here else device.nets["plus"]
        found.append((device, here, far))
        here = far
    if not found:
        raise tech.LayoutError(f"no shift resistor starts at {start}")
    return found


# BLOCKS

def finger_width(device, fingers):
    if device.w % fingers:
        raise tech.LayoutError(f"{device.name}: w={device.w} nm does not split into {fingers} equal fingers")
    width = device.w // fingers
    if not tech.finger_width_ok(width):
        raise tech.LayoutError(f"{device.name}: fingers {width} nm wide would lose their contacts in the kit's PCell")
    return width


def finger(device):
    return Finger(device.name, device.nets["d"], device.nets["g"], device.nets["s"])


def block(device, mirror=False):
    return Block(device.kind, device.l, finger_width(device, device.ng), [finger(device)] * device.ng, mirror)


def matched(*devices):
    first = devices[0]
    for other in devices[1:]:
        if (other.kind, other.w, other.l, other.ng) != (first.kind, first.w, first.l, first.ng):
            raise tech.LayoutError(f"{first.name} and {other.name} are matched in the layout but sized differently in the schematic")


# ROWS

def quad_rows(quad, tie):
    """The quad as ABBA over BAAB (M1 M2 M3 M4 over M2 M1 M4 M3). M1 and M2 share a centroid, and so
    do M3 and M4, so that a linear gradient cancels from each output. The two rows end on opposite
    drains, which keeps the diffusion of da and db equal. Both rows bring their drains to the channel
    between them, where a strip of one would meet a strip of the other net, so the rows are staggered
    by half a finger pitch."""
    matched(*quad)
    first = quad[0]
    if first.ng % 2:
        raise tech.LayoutError(f"{first.name}: ng={first.ng}; the quad needs an even ng, half its fingers in each row")
    m1, m2, m3, m4 = (finger(device) for device in quad)
    width = finger_width(first, first.ng)
    strips = tech.TEMPLATES[first.kind].footprint({"w": 2 * width, "l": first.l, "ng": 2}).strips
    stagger = (strips[1].xc - strips[0].xc) // 4 // tech.GRID * tech.GRID
    rows = []
    half = first.ng // 2
    for name, fingers, flip, shift in (("quad_low", [m1, m2, m3, m4] * half, True, -stagger),
                                       ("quad_high", [m2, m1, m4, m3] * half, False, stagger)):
        ends = [dummy(first.kind, first.l, width, tie), dummy(first.kind, first.l, width, tie)]
        ends[1].mirror = True
        rows.append(Row(name, [ends[0], Block(first.kind, first.l, width, fingers), ends[1]], flip=flip, shift=shift))
    return rows


def load_rows(loads, controlled):
    """Interdigitated loads, ABBA in one row and BAAB in the other, with half of each controlled load at
    the ends, A left and B right in one row and the other way round in the other. The rows face each other
    with their gates, since a source or drain strip of one lies over a strip of another net in the other."""
    a, b = loads
    matched(a, b)
    matched(*controlled)
    count = a.ng if a.ng > 1 else 2
    width = finger_width(a, count)
    first = [x for x, _ in zip(cycle((a, b, b, a)), range(count))]
    second = [b if x is a else a for x in first]
    ends = controlled[0]
    if ends.ng % 2:
        raise tech.LayoutError(f"{ends.name}: ng={ends.ng}; a controlled load needs an even ng, half its fingers in each row")
    end_width = finger_width(ends, ends.ng)

    def end(device, mirror=False):
        return Block(device.kind, device.l, end_width, [finger(device)] * (device.ng // 2), mirror)

    rows = []
    for name, order, (left, right), flip in (("loads_low", first, controlled, False),
                                             ("loads_high", second, controlled[::-1], True)):
        middle = Block(a.kind, a.l, width, [finger(x) for x in order])
        rows.append(Row(name, [end(left), middle, end(right, mirror=True)], flip=flip))
    return rows


def pair_row(name, *pairs):
    """Mirrored pairs, the first outermost: a1 a2 ... b2 b1."""
    for a, b in pairs:
        matched(a, b)
    return Row(name, [block(a) for a, _ in pairs] + [block(b, mirror=True) for _, b in reversed(pairs)])


def sink_row(roles):
    (sa, sb), (ca, cb) = roles.sinks, roles.shift_cascodes
    matched(sa, sb)
    matched(ca, cb)
    return Row("sinks", [block(ca), block(sa), block(roles.tail), block(sb, mirror=True), block(cb, mirror=True)])


def resistor_lines(roles, tie):
    """Both chains in one column, line by line in the order ABBA, with a line of dummies above and below.
    A chain folds back at every line, and its strap skips the other chain's lines, which sit one pitch
    to the right so that their ends clear the strap. The inp chain starts on the left and the inn chain
    on the right, as their risers do, so that the two lanes of a line never overlap. A tap to the quad
    gates is no strap but a lane at each of its two ends, which meet on the tap's riser."""
    chains = roles.chains
    if len(chains[0]) != len(chains[1]):
        raise tech.LayoutError(f"the shift resistors are {len(chains[0])} in series on one side and {len(chains[1])} on the other")
    matched(*[device for device, _, _ in chains[0] + chains[1]])
    unit = chains[0][0][0]
    spare = [Resistor("", unit.kind, tie, tie, unit.w, unit.l)]
    lines, joined, taken = [spare], set(), [0, 0]
    for side, _ in zip(cycle((0, 1, 1, 0)), range(2 * len(chains[0]))):
        k = taken[side]
        device, near, far = chains[side][k]
        ends = (far, near) if (k + side) % 2 else (near, far)
        lines.append([Resistor(device.name, device.kind, *ends, device.w, device.l, offset=side * RESISTOR_SHIFT)])
        if k and near not in roles.taps:
            joined.add(near)
        taken[side] += 1
    lines.append(spare)
    return Resistors("resistors", lines, joined)


def floorplan(cell):
    roles = find_roles(cell)
    vss, vdd = roles.ports["vss"], roles.ports["vdd"]
    for device in cell.devices.values():
        body = device.nets.get("b", device.nets.get("bulk"))
        wanted = vdd if device.kind == "pmos" else vss
        if body != wanted:
            raise tech.LayoutError(f"{device.name} has its body on {body}, but every {device.kind} body here is tied to {wanted}")

    items = [
        Rail("ptap_low", "ptap1", vss, PTAP_DEPTH),
        sink_row(roles),
        *quad_rows(roles.quad, vss),
        pair_row("cascodes", roles.cascodes),
        Rail("ptap_chains", "ptap1", vss, PTAP_DEPTH),
        resistor_lines(roles, vss),
        Rail("ptap_mid", "ptap1", vss, PTAP_DEPTH),
        Rail("ntap_low", "ntap1", vdd, NTAP_DEPTH),
        pair_row("pmos_cascodes", roles.pmos_cascodes, roles.controlled_cascodes),
        *load_rows(roles.loads, roles.controlled_loads),
        Rail("ntap_high", "ntap1", vdd, NTAP_DEPTH),
    ]

    def sides(pair, terminal):
        return pair[0].nets[terminal], pair[1].nets[terminal]

    # Riser columns of the pairs, from the centre outwards
    shifted = (roles.chains[0][-1][2], roles.chains[1][-1][2])
    pairs = [sides(roles.cascodes, "s"), shifted, roles.taps, sides(roles.cascodes, "d"), sides(roles.sinks, "d"),
             sides(roles.loads, "d"), sides(roles.controlled_loads, "d"), (roles.ports["inp"], roles.ports["inn"])]
    centre = [roles.tail.nets["d"], roles.ports["vcmfb"], roles.ports["vload"]]
    plan = Floorplan(cell.name, items, {vss: 1, vdd: 1}, pairs, centre, wells=[("ntap_low", "ntap_high")], gaps={"ntap_low": WELL_EDGE})
    return plan, roles


def build(netlist):
    """The drawn cell with its ports and probed nets labelled: (floorplan, canvas, roles)."""
    cell = read(netlist, CELL)
    plan, roles = floorplan(cell)
    canvas = plan.build()
    plan.write_labels(canvas, list(cell.ports) + [net for net in roles.probed if net not in cell.ports])
    return plan, canvas, roles


def generate(netlist, out):
    plan, canvas, _ = build(netlist)
    tech.write_gds(canvas.design, out)
    return plan.cell_width, plan.height


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m layout.{CELL}", description=f"Draw the {CELL} layout from its schematic")
    parser.add_argument("--netlist", required=True, help="SPICE file with .subckt xquad")
    parser.add_argument("--out", required=True, help="GDS file to write")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        width, height = generate(args.netlist, args.out)
    except (SchematicError, tech.LayoutError, tech.KitError) as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 1
    print(f"{CELL}: {args.out}, {width / 1000:g} x {height / 1000:g} um = {width * height / 1e6:.0f} um2, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

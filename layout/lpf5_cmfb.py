import argparse
import sys
import time
from dataclasses import dataclass
from itertools import cycle

from . import sg13g2 as tech
from .rows import STUB, Block, Floorplan, Rail, Row, dummy
from .schematic import SchematicError, read
from .xquad import NTAP_DEPTH, PTAP_DEPTH, WELL_EDGE, block, finger, finger_width, matched

CELL = "lpf5_cmfb"
PORTS = ("inp", "inn", "vcm", "vcmfb", "vload", "vtail", "vtune", "vdd", "vss")


@dataclass
class Roles:
    """The schematic's devices by what they do. Pairs are (inp side, inn side)."""

    sensing: tuple  # (input, reference) of each side
    tails: tuple  # [(upper, lower), ...] of each side
    biases: tuple
    diode: object  # on vcmfb
    integrating: tuple  # (input, reference) of each side
    sinks: tuple
    mirror: tuple  # (diode, output) on vload
    ports: dict  # role in PORTS: the schematic's net


# ROLES

def find_roles(cell):
    if len(cell.ports) != len(PORTS):
        raise tech.LayoutError(f"{cell.name} has {len(cell.ports)} ports; the layout expects {len(PORTS)}: {' '.join(PORTS)}")
    net = dict(zip(PORTS, cell.ports))
    left = dict(cell.devices)

    def take(kind, role, count=1, **nets):
        found = [d for d in left.values() if d.kind == kind and all(d.nets[t] == n for t, n in nets.items())]
        if (len(found) != count) if count else not found:
            where = ", ".join(f"{terminal} on {n}" for terminal, n in nets.items())
            raise tech.LayoutError(f"expected {count or 'some'} {role} ({kind} with {where}), found {len(found)}")
        for device in found:
            del left[device.name]
        return found

    def pair(side, reference_drain, role, **nets):
        (sense,) = take("nmos", f"{role} input", g=net[side], **nets)
        (reference,) = take("nmos", f"{role} reference", g=net["vcm"], d=reference_drain, s=sense.nets["s"])
        return sense, reference

    # Sensing pairs and their tails
    vss, vdd = net["vss"], net["vdd"]
    sensing = tuple(pair(side, net["vcmfb"], "sensing", d=vdd) for side in ("inp", "inn"))
    tails, biases = [], []
    for sense, _ in sensing:
        node = sense.nets["s"]
        uppers = take("nmos", f"tail on {node}", count=None, d=node, g=net["vtail"])
        tails.append([(upper, take("nmos", f"tail under {upper.name}", d=upper.nets["s"], g=net["vtail"], s=vss)[0]) for upper in uppers])
        biases += take("nmos", f"tuned tail on {node}", d=node, g=net["vtune"], s=vss)
    if len(tails[0]) != len(tails[1]):
        raise tech.LayoutError(f"the tails are {len(tails[0])} stacks on one side and {len(tails[1])} on the other")
    (diode,) = take("pmos", "line diode", d=net["vcmfb"], g=net["vcmfb"], s=vdd)

    # Integrating path
    integrating = tuple(pair(side, net["vload"], "integrating") for side in ("inp", "inn"))
    output = {sense.nets["d"] for sense, _ in integrating}
    if len(output) != 1:
        raise tech.LayoutError(f"the integrating inputs {' and '.join(s.name for s, _ in integrating)} drain to {' and '.join(sorted(output))}, not one net")
    (node,) = output
    sinks = tuple(take("nmos", "integrating sink", d=sense.nets["s"], g=net["vtune"], s=vss)[0] for sense, _ in integrating)
    mirror = (take("pmos", "mirror diode", d=node, g=node, s=vdd)[0], take("pmos", "mirror output", d=net["vload"], g=node, s=vdd)[0])
    if left:
        raise tech.LayoutError(f"{', '.join(left)} has no place in the floorplan")
    return Roles(sensing, tuple(tails), tuple(biases), diode, integrating, sinks, mirror, net)


# ROWS

class StackRow(Row):
    """A row of stacked fingers, whose nets between the two of a stack stay on their strips."""

    def __init__(self, name, blocks, internal, flip=False):
        self.internal = set(internal)
        Row.__init__(self, name, blocks, flip=flip)
        for net in self.internal:
            count = sum(strip["net"] == net for strip in self.strips)
            if count != 1:
                raise tech.LayoutError(f"row {name}: the stack node {net} lies on {count} strips, not one")

    def _outer(self, method, *args):
        strips = self.strips
        self.strips = [strip for strip in strips if strip["net"] not in self.internal]
        try:
            return method(*args)
        finally:
            self.strips = strips

    def _assign_body(self):
        return self._outer(Row._assign_body, self)

    def draw(self, canvas, below, above):
        self._outer(Row.draw, self, canvas, below, above)
        for strip in self.strips:
            if strip["net"] in self.internal:
                x = strip["x"]
                canvas.shapes.append(("Metal1", self.frame.box(x - STUB // 2, 0, x + STUB // 2, strip["top"]), strip["net"]))


def ended(name, blocks, tie, flip=False, ends=None, internal=()):
    """Blocks between two dummies, as long and wide as the outer fingers unless ends gives (length, width)."""
    kind = blocks[0].kind
    length, width = ends or (blocks[0].length, blocks[0].width)
    left, right = dummy(kind, length, width, tie), dummy(kind, length, width, tie)
    right.mirror = True
    if internal:
        return StackRow(name, [left, *blocks, right], internal, flip=flip)
    return Row(name, [left, *blocks, right], flip=flip)


def interleaved(pairs):
    """Input and reference of each side as ABBA, the inn side mirrored, all on one diffusion."""
    for sense, reference in pairs:
        matched(sense, reference)
    matched(pairs[0][0], pairs[1][0])
    first = pairs[0][0]
    count = 2 * first.ng
    sides = [[device for device, _ in zip(cycle((sense, reference, reference, sense)), range(count))] for sense, reference in pairs]
    fingers = [finger(device) for device in sides[0] + sides[1][::-1]]
    return Block(first.kind, first.l, finger_width(first, first.ng), fingers)


def stacks(pairs):
    """Stacks side by side, each turned against the last, so that neighbours share the drain or the source."""
    fingers = []
    for k, (upper, lower) in enumerate(pairs):
        fingers += [finger(lower), finger(upper)] if k % 2 == 0 else [finger(upper), finger(lower)]
    return fingers


def tail_row(roles, tie):
    """Both sides' stacks mirrored. An even count of stacks ends on the source, which the sides share."""
    a, b = roles.tails
    devices = [device for stack in a + b for device in stack]
    matched(*devices)
    first = devices[0]
    if first.ng != 1:
        raise tech.LayoutError(f"{first.name}: ng={first.ng}; a stacked tail device must be one finger")
    width = finger_width(first, 1)
    if len(a) % 2:
        blocks = [Block(first.kind, first.l, width, stacks(a)), Block(first.kind, first.l, width, stacks(b), mirror=True)]
    else:
        blocks = [Block(first.kind, first.l, width, stacks(a) + stacks(b)[::-1])]
    internal = [upper.nets["s"] for upper, _ in a + b]
    return ended("tails", blocks, tie, internal=internal)


def abba(a, b):
    """Common centroid on one diffusion: a b b a, repeated for more fingers."""
    matched(a, b)
    fingers = [finger(device) for device, _ in zip(cycle((a, b, b, a)), range(2 * a.ng))]
    return Block(a.kind, a.l, finger_width(a, a.ng), fingers)


def sink_row(roles, tie):
    """The sinks mirrored. Their dummies take the integrating pairs' length, since dummies as long as
    the sinks would make this the widest row by far."""
    a, b = roles.sinks
    matched(a, b)
    ends = (roles.integrating[0][0].l, finger_width(a, a.ng))
    return ended("sinks", [block(a), block(b, mirror=True)], tie, ends=ends)


def pmos_row(roles, tie):
    """The vload mirror between dummies, beside the line diode."""
    mirror = abba(*roles.mirror)
    left, right = dummy(mirror.kind, mirror.length, mirror.width, tie), dummy(mirror.kind, mirror.length, mirror.width, tie)
    right.mirror = True
    return Row("pmos", [left, mirror, right, block(roles.diode)])


# FLOORPLAN

def floorplan(cell):
    roles = find_roles(cell)
    vss, vdd = roles.ports["vss"], roles.ports["vdd"]
    for device in cell.devices.values():
        body = device.nets.get("b", device.nets.get("bulk"))
        wanted = vdd if device.kind == "pmos" else vss
        if body != wanted:
            raise tech.LayoutError(f"{device.name} has its body on {body}, but every {device.kind} body here is tied to {wanted}")

    # The integrating row faces up, as the sensing row does: facing each other, their gate stubs to the
    # shared input lanes would cross.
    items = [
        Rail("ptap_low", "ptap1", vss, PTAP_DEPTH),
        tail_row(roles, vss),
        ended("biases", [abba(*roles.biases)], vss, flip=True),
        ended("sensing", [interleaved(roles.sensing)], vss),
        ended("integrating", [interleaved(roles.integrating)], vss),
        sink_row(roles, vss),
        Rail("ptap_high", "ptap1", vss, PTAP_DEPTH),
        Rail("ntap_low", "ntap1", vdd, NTAP_DEPTH),
        pmos_row(roles, vdd),
        Rail("ntap_high", "ntap1", vdd, NTAP_DEPTH),
    ]

    def sides(pair, terminal):
        return pair[0].nets[terminal], pair[1].nets[terminal]

    # Riser columns, from the centre outwards
    net = roles.ports
    pairs = [sides([s for s, _ in roles.sensing], "s"), sides([s for s, _ in roles.integrating], "s"), (net["inp"], net["inn"])]
    centre = [net["vcmfb"], net["vcm"], net["vtune"], net["vload"], roles.mirror[0].nets["d"]]
    # vdd takes the second column from each side, since the sensing drains bring it down into the rows where vss climbs.
    plan = Floorplan(cell.name, items, {vss: 1, vdd: 2}, pairs, centre, wells=[("ntap_low", "ntap_high")], gaps={"ntap_low": WELL_EDGE})
    return plan, roles


def build(netlist):
    """The drawn cell with its ports labelled: (floorplan, canvas, roles)."""
    cell = read(netlist, CELL)
    plan, roles = floorplan(cell)
    canvas = plan.build()
    plan.write_labels(canvas, list(cell.ports))
    return plan, canvas, roles


def generate(netlist, out):
    plan, canvas, _ = build(netlist)
    tech.write_gds(canvas.design, out)
    return plan.cell_width, plan.height


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m layout.{CELL}", description=f"Draw the {CELL} layout from its schematic")
    parser.add_argument("--netlist", required=True, help=f"SPICE file with .subckt {CELL}")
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

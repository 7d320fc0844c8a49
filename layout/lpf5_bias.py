import argparse
import sys
import time
from dataclasses import dataclass

from . import sg13g2 as tech
from .rows import FIRST_LANE, LANE_REACH, RAIL_SIDE, RESISTOR_GAP, RESISTOR_PITCH, ROW_SIDE, STUB
from .rows import Block, Canvas, Floorplan, Rail, Resistor, Row, dummy
from .schematic import SchematicError, read
from .sg13g2 import PITCH, Box, LayoutError
from .xquad import NTAP_DEPTH, PTAP_DEPTH, WELL_EDGE, finger, finger_width, matched

CELL = "lpf5_bias"
PORTS = ("ibias", "itune", "vcm", "vcast", "vtail", "vcasn", "vcasp", "vdd", "vss")
WIDEST = 4000  # finger width outside the tune row; wider devices are drawn as more fingers
RISER_STUB = 480  # half length of the Metal3 on a port with one lane


@dataclass
class Roles:
    """The schematic's devices by what they do. A mirror is (diode, [outputs])."""

    tune: tuple  # on itune
    reference: tuple  # on ibias
    pmos_mirrors: list  # the first hangs on a reference output
    tail: object  # diode on vtail
    stacks: list  # (upper, lower) on vtail
    delta: tuple  # (small, large) of the delta-VGS loop
    cast: object  # diode on vcast
    follower: tuple  # (follower on vcm, its diode)
    ncas: object  # diode on vcasn
    pcas: object  # diode on vcasp
    chains: dict  # role: [(resistor, near net, far net), ...]
    ports: dict  # role in PORTS: the schematic's net


# ROLES

def find_chains(cell, ports):
    """Resistors in series: a net between two resistors that nothing else touches joins them."""
    resistors = [device for device in cell.devices.values() if device.kind in tech.RESISTORS]
    order = {name: k for k, name in enumerate(cell.devices)}
    touched, ends = {}, {}
    for device in cell.devices.values():
        if device.kind not in tech.RESISTORS:
            for terminal in ("d", "g", "s"):
                touched[device.nets[terminal]] = touched.get(device.nets[terminal], 0) + 1
    for device in resistors:
        for terminal in ("plus", "minus"):
            ends.setdefault(device.nets[terminal], []).append(device)

    def free(net):
        return not touched.get(net) and net not in ports

    for net, found in ends.items():
        if free(net) and len(found) == 1:
            raise LayoutError(f"{found[0].name} ends on {net}, which nothing else touches: its resistor chain is broken")
        if free(net) and len(found) > 2:
            raise LayoutError(f"{net} joins {', '.join(d.name for d in found)}; a resistor chain must not branch")

    def far(device, net):
        return device.nets["minus"] if device.nets["plus"] == net else device.nets["plus"]

    chains, seen = [], set()
    for device in resistors:
        if device.name in seen:
            continue
        here, net = device, device.nets["plus"]
        for _ in resistors:
            if not free(net):
                break
            here = next(other for other in ends[net] if other is not here)
            net = far(here, net)
        else:
            raise LayoutError(f"the resistors through {device.name} close a loop")
        steps = []
        while True:
            steps.append((here, net, far(here, net)))
            seen.add(here.name)
            net = far(here, net)
            if not free(net):
                break
            here = next(other for other in ends[net] if other is not here)
        if order[steps[-1][0].name] < order[steps[0][0].name]:
            steps = [(resistor, b, a) for resistor, a, b in reversed(steps)]
        matched(*[resistor for resistor, _, _ in steps])
        chains.append(steps)
    return chains


def find_roles(cell):
    if len(cell.ports) != len(PORTS):
        raise LayoutError(f"{cell.name} has {len(cell.ports)} ports; the layout expects {len(PORTS)}: {' '.join(PORTS)}")
    net = dict(zip(PORTS, cell.ports))
    vss, vdd = net["vss"], net["vdd"]
    left = {name: device for name, device in cell.devices.items() if device.kind not in tech.RESISTORS}

    def take(kind, role, count=1, **nets):
        found = [d for d in left.values() if d.kind == kind and all(d.nets[t] == n for t, n in nets.items())]
        if (len(found) != count) if count else not found:
            where = ", ".join(f"{terminal} on {n}" for terminal, n in nets.items())
            raise LayoutError(f"expected {count or 'some'} {role} ({kind} with {where}), found {len(found)}")
        for device in found:
            del left[device.name]
        return found

    def mirror(kind, gate, role):
        (diode,) = take(kind, f"{role} diode", d=gate, g=gate)
        outputs = [d for d in left.values() if d.kind == kind and d.nets["g"] == gate]
        for device in outputs:
            del left[device.name]
        return diode, outputs

    def chain_at(end, role):
        found = [steps for steps in chains if end in (steps[0][1], steps[-1][2])]
        if len(found) != 1:
            raise LayoutError(f"expected one resistor chain ({role}) ending on {end}, found {len(found)}")
        chains.remove(found[0])
        steps = found[0]
        return steps, steps[-1][2] if steps[0][1] == end else steps[0][1]

    # Cascode lines and their resistors
    (pcas,) = take("pmos", "pmos cascode diode", d=net["vcasp"], g=net["vcasp"])
    (cast,) = take("nmos", "sink cascode diode", d=net["vcast"], g=net["vcast"])
    (ncas,) = take("nmos", "nmos cascode diode", d=net["vcasn"], g=net["vcasn"])
    (follower,) = take("nmos", "follower", g=net["vcm"], d=vdd)
    chains = find_chains(cell, set(cell.ports))
    supply, other = chain_at(vdd, "pmos cascode resistor")
    if other != pcas.nets["s"]:
        raise LayoutError(f"the resistor chain from {vdd} ends on {other}, not on the source of {pcas.name}")
    sink, other = chain_at(cast.nets["s"], "sink cascode resistor")
    if other != vss:
        raise LayoutError(f"the resistor chain from {cast.nets['s']} ends on {other}, not on {vss}")
    cascode, shifted = chain_at(ncas.nets["s"], "nmos cascode resistor")
    (follower_diode,) = take("nmos", "follower diode", d=shifted, g=shifted, s=follower.nets["s"])

    # Delta-VGS loop
    if len(chains) != 1:
        raise LayoutError(f"expected one resistor chain for the delta-VGS loop, found {len(chains)}")
    loop = chains.pop()
    ends = (loop[0][1], loop[-1][2])
    for gate, drain in (ends, ends[::-1]):
        large = [d for d in left.values() if d.kind == "nmos" and d.nets["d"] == drain and d.nets["g"] == drain and d.nets["s"] == vss]
        small = [d for d in left.values() if d.kind == "nmos" and d.nets["g"] == gate and d.nets["s"] == vss]
        if len(large) == 1 and len(small) == 1:
            break
    else:
        raise LayoutError(f"the loop chain {ends[0]} to {ends[1]} needs an nmos gated by one end and an nmos diode on the other")
    delta = (small[0], large[0])
    for device in delta:
        del left[device.name]

    # Mirrors
    tune = mirror("nmos", net["itune"], "tune")
    reference = mirror("nmos", net["ibias"], "reference")
    (tail,) = take("nmos", "tail diode", d=net["vtail"], g=net["vtail"], s=vss)
    uppers = [d for d in left.values() if d.kind == "nmos" and d.nets["g"] == net["vtail"] and d.nets["s"] != vss]
    stacks = []
    for upper in uppers:
        del left[upper.name]
        (lower,) = take("nmos", f"tail under {upper.name}", d=upper.nets["s"], g=net["vtail"], s=vss)
        stacks.append((upper, lower))
    outputs = {device.nets["d"] for device in reference[1]}
    pmos_mirrors = []
    for device in [d for d in left.values() if d.kind == "pmos" and d.nets["d"] == d.nets["g"] and d.nets["s"] == vdd]:
        if device.name in left:
            pmos_mirrors.append(mirror("pmos", device.nets["g"], f"{device.nets['g']} mirror"))
    pmos_mirrors.sort(key=lambda found: found[0].nets["g"] not in outputs)
    if not pmos_mirrors or pmos_mirrors[0][0].nets["g"] not in outputs:
        raise LayoutError(f"no pmos mirror hangs on a drain of the {net['ibias']} mirror ({', '.join(sorted(outputs))})")
    if left:
        raise LayoutError(f"{', '.join(left)} has no place in the floorplan")
    chains = {"loop": loop, "sink": sink, "cascode": cascode, "supply": supply}
    return Roles(tune, reference, pmos_mirrors, tail, stacks, delta, cast, (follower, follower_diode), ncas, pcas, chains, net)


# ROWS

class BiasRow(Row):
    """A row whose nets take body lanes while their fingers are tall enough, the dummies' tie first. The
    other nets leave by the source side. A stack's inner node stays on its one strip."""

    def __init__(self, name, blocks, flip=False, internal=()):
        self.internal = set(internal)
        Row.__init__(self, name, blocks, flip=flip)
        for net in self.internal:
            count = sum(strip["net"] == net for strip in self.strips)
            if count != 1:
                raise LayoutError(f"row {name}: the stack node {net} lies on {count} strips, not one")

    def _assign_body(self):
        tops, xs = {}, {}
        for strip in self.strips:
            if strip["net"] not in self.internal:
                tops[strip["net"]] = min(tops.get(strip["net"], strip["top"]), strip["top"])
                xs[strip["net"]] = min(xs.get(strip["net"], strip["x"]), strip["x"])
        ties = {strip["net"] for strip in self.strips if strip["block"].dummy}
        body = {}
        for net in sorted(ties) + sorted(set(tops) - ties, key=lambda net: (tops[net], xs[net], net)):
            y = FIRST_LANE + len(body) * PITCH
            if y + LANE_REACH <= tops[net]:
                body[net] = y
            elif net in ties:
                raise LayoutError(f"row {self.name}: the dummies' fingers are too narrow for a lane that ties them")
        return body, set(tops) - set(body)

    def draw(self, canvas, below, above):
        strips = self.strips
        self.strips = [strip for strip in strips if strip["net"] not in self.internal]
        try:
            Row.draw(self, canvas, below, above)
        finally:
            self.strips = strips
        for strip in strips:
            if strip["net"] in self.internal:
                x = strip["x"]
                canvas.shapes.append(("Metal1", self.frame.box(x - STUB // 2, 0, x + STUB // 2, strip["top"]), strip["net"]))

    def terminals(self):
        """(net, cell x) of every finger terminal but the dummies'."""
        found = [(head["net"], head["x"]) for head in self.heads if not head["block"].dummy]
        found += [(strip["net"], strip["x"]) for strip in self.strips if not strip["block"].dummy and strip["net"] not in self.internal]
        return [(net, self.frame.x(x)) for net, x in found]


def fingers(device, widest=None):
    """(finger width, count): the schematic's fingers, or more of them so that none is wider than widest."""
    count = device.ng
    if widest:
        count *= -(-device.w // (device.ng * widest))
    return finger_width(device, count), count


def unit(device, widest=WIDEST, mirror=False, count=None):
    width, whole = fingers(device, widest)
    return Block(device.kind, device.l, width, [finger(device)] * (count or whole), mirror)


def between(blocks, tie, ends):
    """Blocks between two dummies of (length, width)."""
    kind = blocks[0].kind
    left, right = dummy(kind, *ends, tie), dummy(kind, *ends, tie)
    right.mirror = True
    return [left, *blocks, right]


def ended(name, blocks, tie, ends, flip=False, internal=()):
    return BiasRow(name, between(blocks, tie, ends), flip=flip, internal=internal)


def centred(diode, outputs, widest=WIDEST):
    """A mirror with its diode in the middle, the outputs in netlist order around it."""
    half = len(outputs) // 2
    return [unit(d, widest) for d in outputs[:half]] + [unit(diode, widest)] + [unit(d, widest, mirror=True) for d in outputs[half:]]


def tune_row(roles, tie):
    """The itune diode split in two halves around its outputs, so that they share its centroid."""
    diode, outputs = roles.tune
    width, count = fingers(diode)
    blocks = [unit(d, None) for d in outputs]
    if count > 1:
        blocks = [unit(diode, None, count=count // 2)] + blocks + [unit(diode, None, mirror=True, count=count - count // 2)]
    else:
        blocks.append(unit(diode, None))
    return ended("tune", blocks, tie, (diode.l, width))


def reference_row(roles, tie):
    """The ibias mirror between dummies, then the delta-VGS pair with the small device between the halves
    of the large one, the sink cascode diode, the follower pair on their shared source and the nmos cascode
    diode. The row faces down, onto the gate lanes of the tune row."""
    diode, outputs = roles.reference
    row = between(centred(diode, outputs), tie, (diode.l, fingers(diode)[0]))
    small, large = roles.delta
    if small.l != large.l:
        raise LayoutError(f"{small.name} and {large.name} form the delta-VGS pair but differ in length")
    _, count = fingers(large, WIDEST)
    if count % 2 == 0:
        row += [unit(large, count=count // 2), unit(small), unit(large, mirror=True, count=count // 2)]
    else:
        row += [unit(large), unit(small)]
    follower, follower_diode = roles.follower
    matched(follower, follower_diode)
    if follower.ng != 1:
        raise LayoutError(f"{follower.name}: ng={follower.ng}; the follower pair shares one source strip, one finger each")
    row += [unit(roles.cast),
            Block(follower.kind, follower.l, finger_width(follower, 1), [finger(follower), finger(follower_diode)]),
            unit(roles.ncas)]
    return BiasRow("reference", row, flip=True)


def tail_row(roles, tie):
    """The vtail stacks in pairs on a shared source, the diode in the middle, between dummies."""
    devices = [roles.tail] + [device for stack in roles.stacks for device in stack]
    matched(*devices)
    first = devices[0]
    if first.ng != 1:
        raise LayoutError(f"{first.name}: ng={first.ng}; the vtail devices must be one finger each")
    width = finger_width(first, 1)
    blocks = []
    for k in range(0, len(roles.stacks), 2):
        pair = roles.stacks[k:k + 2]
        run = [finger(pair[0][0]), finger(pair[0][1])]
        if len(pair) == 2:
            run += [finger(pair[1][1]), finger(pair[1][0])]
        blocks.append(Block(first.kind, first.l, width, run))
    blocks.insert(len(blocks) // 2 + len(blocks) % 2, Block(first.kind, first.l, width, [finger(roles.tail)]))
    internal = [upper.nets["s"] for upper, _ in roles.stacks]
    return ended("tail", blocks, tie, (first.l, width), flip=True, internal=internal)


def pmos_rows(roles, tie):
    """The mirror on the reference output in one row; the other mirrors and the pmos cascode diode in a
    second row, which faces the first so that all pmos gates share one channel."""
    (diode, outputs), *others = roles.pmos_mirrors
    first = ended("pmos_reference", centred(diode, outputs), tie, (diode.l, fingers(diode)[0]))
    if not others:
        return [first, BiasRow("pmos", [unit(roles.pcas)], flip=True)]
    blocks = [block for mirror_diode, mirror_outputs in others for block in centred(mirror_diode, mirror_outputs)]
    diode = others[0][0]
    blocks = between(blocks, tie, (diode.l, fingers(diode, WIDEST)[0])) + [unit(roles.pcas)]
    return [first, BiasRow("pmos", blocks, flip=True)]


# RESISTORS

@dataclass
class Pad:
    net: str
    line: int
    column: int
    right: bool  # the right-hand end of its segment
    box: Box  # local


class Chains:
    """Resistor chains of equal segments laid on their side, in columns of one segment a line. A chain runs
    along a column and turns on a Metal1 strap, up to the next line or across to the next column on the
    same line. A line of dummies closes every column at the bottom and the top, and a column shorter than
    the others is filled with dummies. A chain's ends take lanes on their line."""

    flip = False

    def __init__(self, name, columns, tie):
        self.name, self.tie = name, tie
        self.frame = None
        lines = max(len(column) for column in columns)
        self.columns = []
        for column in columns:
            real = [resistor for resistor in column if resistor]

            def spare(resistor):
                return Resistor("", resistor.kind, tie, tie, resistor.w, resistor.l)

            filled = [resistor or spare(real[-1]) for resistor in column] + [spare(real[-1])] * (lines - len(column))
            self.columns.append([spare(column[0] or real[0])] + filled + [spare(filled[-1])])
        self.widths = [max(r.footprint().bbox.x1 - r.footprint().bbox.x0 for r in column) for column in self.columns]
        self.x0s = [sum(self.widths[:k]) + k * RESISTOR_GAP for k in range(len(self.widths))]
        self.width = self.x0s[-1] + self.widths[-1]
        self.pads = []
        for c, column in enumerate(self.columns):
            for k, resistor in enumerate(column):
                found = resistor.footprint()
                boxes = sorted(found.pads, key=lambda p: p.x0)
                for right, (pad, net) in enumerate(zip(boxes, (resistor.left, resistor.right))):
                    x = self.x0s[c] - found.bbox.x0
                    half = (pad.y1 - pad.y0) // 2
                    self.pads.append(Pad(net, k, c, bool(right), Box(x + pad.x0, k * RESISTOR_PITCH - half, x + pad.x1, k * RESISTOR_PITCH + half)))
        self.joins, self.ends = self._joins()

    def _joins(self):
        by_net = {}
        for pad in self.pads:
            by_net.setdefault(pad.net, []).append(pad)
        joins, ends = [], []
        for net, pads in by_net.items():
            if net != self.tie and len(pads) == 2:
                a, b = sorted(pads, key=lambda p: (p.line, p.column))
                if a.column == b.column and b.line == a.line + 1 and (a.box.x0, a.box.x1) == (b.box.x0, b.box.x1):
                    joins.append((net, Box(a.box.x0, a.box.yc, a.box.x1, b.box.yc)))
                    continue
                if a.line == b.line and b.column == a.column + 1 and a.right and not b.right:
                    joins.append((net, Box(a.box.x0, a.box.y0, b.box.x1, a.box.y1)))
                    continue
            ends += pads
        return joins, ends

    def top_terms(self):
        return []

    bottom_terms = top_terms

    def _centre(self):
        pads = self.columns[0][0].footprint().pads
        return (pads[0].y0 + pads[0].y1) // 2

    def extents(self):
        found, centre = self.columns[0][0].footprint(), self._centre()
        top = (len(self.columns[0]) - 1) * RESISTOR_PITCH
        return (min(p.y0 for p in found.pads) - centre, top + max(p.y1 for p in found.pads) - centre,
                found.bbox.y0 - centre, top + found.bbox.y1 - centre)

    def residue(self):
        return 0

    def terminals(self):
        """(net, cell x) of the chains' ends, which a riser should meet where they are."""
        return [(pad.net, self.frame.x(pad.box.xc)) for pad in self.ends if pad.net != self.tie]

    def draw(self, canvas, below, above):
        frame, centre = self.frame, self._centre()
        for c, column in enumerate(self.columns):
            for k, resistor in enumerate(column):
                found = resistor.footprint()
                canvas.device(resistor.kind, resistor.params, frame.x(self.x0s[c] - found.bbox.x0), frame.y(k * RESISTOR_PITCH) - centre, "R0")
        for pad in self.pads:
            canvas.shapes.append(("Metal1", frame.box(pad.box.x0, pad.box.y0, pad.box.x1, pad.box.y1), pad.net))
        for net, box in self.joins:
            canvas.rect("Metal1", frame.box(box.x0, box.y0, box.x1, box.y1), net)
        for pad in self.ends:
            x, y = frame.x(pad.box.xc), frame.y(pad.box.yc)
            canvas.via("via1", x, y, pad.net)
            canvas.lane(pad.net, y, x)


def lay(steps, path, kind):
    """Segments of a chain on their (column, line) places. A turn up or down a column reverses the
    direction, and a turn across, which must leave by the right end, keeps it. Returns the Resistors by place."""
    flips = [False]
    for k in range(1, len(path)):
        (c0, l0), (c1, l1) = path[k - 1], path[k]
        if c1 == c0 and abs(l1 - l0) == 1:
            flips.append(not flips[-1])
        elif c1 == c0 + 1 and l1 == l0:
            flips.append(flips[-1])
        else:
            raise LayoutError(f"{steps[k][0].name}: a chain turns only to the next line or to the next column on the same line")
    across = [k for k in range(1, len(path)) if path[k][0] != path[k - 1][0]]
    first = not flips[across[0] - 1] if across else True
    placed = {}
    for k, ((resistor, near, far), place) in enumerate(zip(steps, path)):
        forward = first != flips[k]
        if k in across and not first != flips[k - 1]:
            raise LayoutError(f"{resistor.name}: its chain would turn across from the left end of a line")
        left, right = (near, far) if forward else (far, near)
        placed[place] = Resistor(resistor.name, kind, left, right, resistor.w, resistor.l)
    return placed


def folded(count, base):
    """Places of count segments up the first of two columns from line base and back down the second."""
    up = -(-count // 2)
    return [(0, base + k) for k in range(up)] + [(1, base + up - 1 - k) for k in range(count - up)]


def resistor_block(roles, tie):
    """The nmos and pmos cascode chains folded over two columns, the loop and sink chains a column each."""
    chains = roles.chains
    placed = {}
    for role, base in (("cascode", 0), ("supply", -(-len(chains["cascode"]) // 2))):
        steps = chains[role]
        placed.update(lay(steps, folded(len(steps), base), steps[0][0].kind))
    for column, role in ((2, "loop"), (3, "sink")):
        steps = chains[role]
        placed.update(lay(steps, [(column, k) for k in range(len(steps))], steps[0][0].kind))
    columns = []
    for c in range(4):
        lines = [line for column, line in placed if column == c]
        columns.append([placed.get((c, k)) for k in range(max(lines) + 1)])
    return Chains("resistors", columns, tie)


# FLOORPLAN

class BiasPlan(Floorplan):
    """Rows and resistor lines as in rows.Floorplan, but each net climbs in a column of its own near its
    terminals, and a chain end's right over the end, so that lanes on one resistor line never meet. Ports
    with a single lane keep a short riser too, for the level above."""

    def __init__(self, name, items, supplies, kept, wells=(), gaps=None):
        Floorplan.__init__(self, name, items, supplies, [], [], wells=wells, gaps=gaps)
        self.kept = kept

    def build(self):
        canvas = Canvas(self.name)
        width = max(item.width for item in self.items) + 2 * ROW_SIDE
        width = -(-width // (2 * PITCH)) * 2 * PITCH
        self.cell_width = width
        for item in self.items:
            if isinstance(item, Rail):
                item.length = width - 2 * RAIL_SIDE
        self._stack(width)
        self._columns(canvas, width // PITCH)
        for n, item in enumerate(self.items):
            item.draw(canvas, self.channels[n], self.channels[n + 1])
        self._wells(canvas, width)
        self._connect(canvas)
        self._check(canvas)
        return canvas

    def _columns(self, canvas, count):
        taken = set()
        for net, m in self.supplies.items():
            canvas.columns[net] = [m, count - m]
            taken |= {m, count - m}
        lowest, highest = max(self.supplies.values()) + 1, count - max(self.supplies.values()) - 1

        def nearest(x):
            want = round(x / PITCH)
            for step in range(count):
                for m in (want + step, want - step):
                    if lowest <= m <= highest and m not in taken:
                        taken.add(m)
                        return m
            raise LayoutError(f"no riser column is left in a cell {count * PITCH / 1000:g} um wide")

        spots = {}
        for item in self.items:
            if isinstance(item, Chains):
                for net, x in item.terminals():
                    if net not in canvas.columns:
                        canvas.columns[net] = [nearest(x)]
            elif isinstance(item, Row):
                for net, x in item.terminals():
                    spots.setdefault(net, []).append(x)
        for net in sorted(spots, key=lambda net: (-len(spots[net]), net)):
            if net not in canvas.columns:
                xs = sorted(spots[net])
                canvas.columns[net] = [nearest(xs[len(xs) // 2])]

    def _connect(self, canvas):
        # rows.Floorplan drops the column of a net with one lane unless it is a supply, so the ports
        # stand in the supplies for that while it connects.
        supplies = self.supplies
        self.supplies = dict(supplies, **dict.fromkeys(self.kept, 0))
        try:
            Floorplan._connect(self, canvas)
        finally:
            self.supplies = supplies

        # A port whose one lane has a riser column gets a piece of Metal3 there, long enough for the
        # Metal3 minimum area, and its label.
        for net in self.kept:
            for m in canvas.columns.get(net, []):
                rows = canvas.risers.get((net, m), set())
                if len(rows) == 1:
                    (n,) = rows
                    box = Box(m * PITCH - tech.METAL3_WIDTH // 2, n * PITCH - RISER_STUB, m * PITCH + tech.METAL3_WIDTH // 2, n * PITCH + RISER_STUB)
                    canvas.rect("Metal3", box, net)
                    canvas.label(net, "Metal3", m * PITCH, n * PITCH, replace=True)


def floorplan(cell):
    roles = find_roles(cell)
    vss, vdd = roles.ports["vss"], roles.ports["vdd"]
    for device in cell.devices.values():
        body = device.nets.get("b", device.nets.get("bulk"))
        wanted = vdd if device.kind == "pmos" else vss
        if body != wanted:
            raise LayoutError(f"{device.name} has its body on {body}, but every {device.kind} body here is tied to {wanted}")

    items = [
        Rail("ptap_low", "ptap1", vss, PTAP_DEPTH),
        tune_row(roles, vss),
        reference_row(roles, vss),
        tail_row(roles, vss),
        Rail("ptap_mid", "ptap1", vss, PTAP_DEPTH),
        resistor_block(roles, vss),
        Rail("ntap_low", "ntap1", vdd, NTAP_DEPTH),
        *pmos_rows(roles, vdd),
        Rail("ntap_high", "ntap1", vdd, NTAP_DEPTH),
    ]
    kept = [net for net in cell.ports if net not in (vss, vdd)]
    # vdd takes the second column from each side, since the follower's drain brings it down among the nmos rows.
    plan = BiasPlan(cell.name, items, {vss: 1, vdd: 2}, kept, wells=[("ntap_low", "ntap_high")], gaps={"ntap_low": WELL_EDGE})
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
    except (SchematicError, LayoutError, tech.KitError) as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 1
    print(f"{CELL}: {args.out}, {width / 1000:g} x {height / 1000:g} um = {width * height / 1e6:.0f} um2, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Rect, Text

from . import sg13g2 as tech
from .sg13g2 import PITCH, TEMPLATES, Box, LayoutError

# GEOMETRY (nm)
HEAD_CONT = (tech.GATE_EXTENSION + tech.CONT_POLY_ENCLOSURE, tech.GATE_EXTENSION + tech.CONT_POLY_ENCLOSURE + tech.CONT)
HEAD_POLY = HEAD_CONT[1] + tech.CONT_POLY_ENCLOSURE  # gate contact head above the active edge
HEAD_PAD = (HEAD_CONT[0] - 50, HEAD_CONT[1] + 50)
HEAD_WIDTH = 300
HEAD_PAD_HALF = 130
STUB = 160
FIRST_LANE = 150  # lowest body lane above the active edge
LANE_REACH = 145  # a via pad's half height
LANE_CLEARANCE = 325  # from Metal1 of a row to the centre of a lane
ITEM_CLEARANCE = 480  # between any layers of two items
BLOCK_GAP = 300
ROW_SIDE = 600
RAIL_SIDE = 300
RESISTOR_PITCH = 3 * PITCH  # implant and EXTBlock of stacked poly resistors must merge or keep 0.31 um apart
RESISTOR_GAP = 600
WELL_MARGIN = 300
SUPPLY_PAD = (250, 150)  # half sizes of the Metal2 pad in a rail's via stack, for the Metal2 minimum area
SHORT_STRIP_PAD = (160, 150)  # half sizes, to lift a dogbone strip with only a via pad over the Metal1 minimum area
SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210}


@dataclass
class Finger:
    device: str
    drain: str
    gate: str
    source: str


@dataclass
class Block:
    """Fingers on one diffusion, drawn by one kit PCell."""

    kind: str
    length: int
    width: int  # one finger
    fingers: list
    mirror: bool = False
    dummy: bool = False

    @property
    def params(self):
        return {"w": self.width * len(self.fingers), "l": self.length, "ng": len(self.fingers)}

    def strip_nets(self):
        """Nets of the diffusion strips, left to right in the PCell's frame."""
        first = self.fingers[0]
        for start in (first.drain, first.source):
            nets = [start]
            for finger in self.fingers:
                if nets[-1] == finger.drain:
                    nets.append(finger.source)
                elif nets[-1] == finger.source:
                    nets.append(finger.drain)
                else:
                    break
            else:
                return nets
        names = " ".join(finger.device or "dummy" for finger in self.fingers)
        raise LayoutError(f"fingers {names} share no diffusion net in this order")


def dummy(kind, length, width, tie):
    return Block(kind, length, width, [Finger("", tie, tie, tie)], dummy=True)


@dataclass
class Frame:
    """Local row coordinates to the cell's: x shifted, y shifted and flipped if the row faces down."""

    x0: int
    y0: int
    flip: bool = False

    def x(self, x):
        return self.x0 + x

    def y(self, y):
        return self.y0 - y if self.flip else self.y0 + y

    def box(self, x0, y0, x1, y1):
        ya, yb = self.y(y0), self.y(y1)
        return Box(self.x0 + min(x0, x1), min(ya, yb), self.x0 + max(x0, x1), max(ya, yb))


class Canvas:
    """The laygo2 design with a net on every shape that the generator draws, for its own spacing check."""

    def __init__(self, name):
        self.design = Design(name, libname=tech.OWN_LIBRARY)
        self.placement = tech.placement_grid()
        self.routing = tech.routing_grid()
        self.shapes = []  # (layer, Box, net)
        self.lanes = {}  # (net, n): [x, ...] pad centres
        self.columns = {}  # net: [m, ...]
        self.risers = {}  # (net, m): {n, ...}
        self.labels = {}  # net: (layer, x, y)

    def rect(self, layer, box, net=None):
        self.design.append(Rect(xy=[[box.x0, box.y0], [box.x1, box.y1]], layer=[layer, "drawing"], netname=net))
        if layer in SPACE:
            self.shapes.append((layer, box, net))

    def via(self, name, x, y, net):
        inst = TEMPLATES[name].generate(params=None)
        self.design.place(inst, self.placement, [x // tech.GRID, y // tech.GRID])
        for layer, b in TEMPLATES[name].shapes():
            if layer in SPACE:
                self.shapes.append((layer, b.moved(x, y), net))

    def device(self, template, params, x, y, transform):
        inst = TEMPLATES[template].generate(params=params, transform=transform)
        self.design.place(inst, self.placement, [x // tech.GRID, y // tech.GRID])
        return inst

    def lane(self, net, y, x):
        if y % PITCH:
            raise LayoutError(f"a lane of {net} at y={y} nm is off the {PITCH} nm grid")
        self.lanes.setdefault((net, y // PITCH), []).append(x)

    def label(self, net, layer, x, y, replace=False):
        if replace or net not in self.labels:
            self.labels[net] = (layer, x, y)


# ROWS

class Row:
    """Blocks side by side. Gates leave on top, or at the bottom if the row is flipped."""

    def __init__(self, name, blocks, flip=False, shift=0):
        self.name, self.blocks, self.flip, self.shift = name, blocks, flip, shift
        self.frame = None
        self.strips, self.heads, self.places = [], [], []
        x = 0
        for block in blocks:
            found = TEMPLATES[block.kind].footprint(block.params)
            nets = block.strip_nets()
            if len(found.strips) != len(nets) or len(found.gates) != len(block.fingers):
                raise LayoutError(f"the {block.kind} PCell with {block.params} did not draw {len(block.fingers)} fingers")
            width = found.active.x1 - found.active.x0

            def local(box, x=x, found=found, mirror=block.mirror, width=width):
                x0, x1 = box.x0 - found.active.x0, box.x1 - found.active.x0
                return (x + width - x1, x + width - x0) if mirror else (x + x0, x + x1)

            top = found.active.y1 - found.active.y0
            for strip, net in zip(found.strips, nets):
                a, b = local(strip)
                self.strips.append({"x": (a + b) // 2, "net": net, "top": top, "middle": strip.yc - found.active.y0, "block": block,
                                    "area": (strip.x1 - strip.x0) * (strip.y1 - strip.y0)})
            for gate, finger in zip(found.gates, block.fingers):
                a, b = local(gate)
                self.heads.append({"x0": a, "x1": b, "x": (a + b) // 2, "top": top, "net": finger.gate, "block": block})
            origin = (x + width + found.active.x0, -found.active.y0) if block.mirror else (x - found.active.x0, -found.active.y0)
            self.places.append((block, origin, found))
            x += width + BLOCK_GAP
        self.width = x - BLOCK_GAP
        self.body, self.overflow = self._assign_body()

    def _assign_body(self):
        """Body lanes, lowest first for the nets on the shortest fingers. The rest leave by the source side."""
        tops = {}
        for strip in self.strips:
            tops[strip["net"]] = min(tops.get(strip["net"], strip["top"]), strip["top"])
        ties = {strip["net"] for strip in self.strips if strip["block"].dummy}
        wanted = sorted(tops, key=lambda net: (tops[net], min(s["x"] for s in self.strips if s["net"] == net), net))

        def fits(nets):
            return all(FIRST_LANE + k * PITCH + LANE_REACH <= tops[net] for k, net in enumerate(nets))

        if fits(wanted):
            return {net: FIRST_LANE + k * PITCH for k, net in enumerate(wanted)}, set()
        tied = sorted(ties)
        if not fits(tied):
            raise LayoutError(f"row {self.name}: the dummies' fingers are too narrow for a lane that ties them")
        return {net: FIRST_LANE + k * PITCH for k, net in enumerate(tied)}, set(tops) - ties

    # Channel terminals, as (net, local x)
    def gate_terms(self):
        return [(head["net"], head["x"]) for head in self.heads if not head["block"].dummy]

    def drain_terms(self):
        return [(strip["net"], strip["x"]) for strip in self.strips if strip["net"] in self.overflow and not strip["block"].dummy]

    def top_terms(self):
        return self.drain_terms() if self.flip else self.gate_terms()

    def bottom_terms(self):
        return self.gate_terms() if self.flip else self.drain_terms()

    def extents(self):
        """(Metal1 low, Metal1 high, any low, any high) in local y, gates up."""
        head = max(h["top"] for h in self.heads)
        low = min(min(f.bbox.y0 - f.active.y0 for _, _, f in self.places), -tech.GATE_EXTENSION)
        high = max(max(f.bbox.y1 - f.active.y0 for _, _, f in self.places), head + HEAD_POLY)
        return 0, head + HEAD_PAD[1], low, high

    def residue(self):
        return -FIRST_LANE if not self.flip else FIRST_LANE

    def draw(self, canvas, below, above):
        """below and above map each net to its lane y in the channels under and over the row, in the cell's y."""
        frame = self.frame
        gate_lanes, drain_lanes = (below, above) if self.flip else (above, below)
        for block, (x, y), found in self.places:
            transform = {(False, False): "R0", (False, True): "MY", (True, False): "MX", (True, True): "R180"}[self.flip, block.mirror]
            canvas.device(block.kind, block.params, frame.x(x), frame.y(y), transform)

        for head in self.heads:
            top, xc = head["top"], head["x"]
            half = max(head["x1"] - head["x0"], HEAD_WIDTH) // 2
            net = head["net"]
            canvas.rect("GatPoly", frame.box(xc - half, top, xc + half, top + HEAD_POLY), net)
            canvas.rect("Cont", frame.box(xc - tech.CONT // 2, top + HEAD_CONT[0], xc + tech.CONT // 2, top + HEAD_CONT[1]), net)
            canvas.rect("Metal1", frame.box(xc - HEAD_PAD_HALF, top + HEAD_PAD[0], xc + HEAD_PAD_HALF, top + HEAD_PAD[1]), net)
            if head["block"].dummy:
                self._tie(canvas, head)
                continue
            lane = gate_lanes[net]
            canvas.rect("Metal1", _vertical(frame.x(xc), frame.y(top + sum(HEAD_PAD) // 2), lane), net)
            canvas.via("via1", frame.x(xc), lane, net)
            canvas.lane(net, lane, frame.x(xc))

        for strip in self.strips:
            net, xc = strip["net"], strip["x"]
            canvas.shapes.append(("Metal1", frame.box(xc - STUB // 2, 0, xc + STUB // 2, strip["top"]), net))
            if net in self.body:
                x, y = frame.x(xc), frame.y(self.body[net])
                canvas.via("via1", x, y, net)
                if strip["area"] < tech.METAL1_MIN_AREA:
                    canvas.rect("Metal1", Box(x - SHORT_STRIP_PAD[0], y - SHORT_STRIP_PAD[1], x + SHORT_STRIP_PAD[0], y + SHORT_STRIP_PAD[1]), net)
                canvas.lane(net, y, x)
            else:
                lane = drain_lanes[net]
                canvas.rect("Metal1", _vertical(frame.x(xc), frame.y(strip["middle"]), lane), net)
                canvas.via("via1", frame.x(xc), lane, net)
                canvas.lane(net, lane, frame.x(xc))

    def _tie(self, canvas, head):
        """A dummy's gate joins its outer strip, and both strips reach the tie net's body lane."""
        frame, top = self.frame, head["top"]
        strips = [s for s in self.strips if s["block"] is head["block"]]
        outer = max(strips, key=lambda s: abs(s["x"] - self.width // 2))
        x0, x1 = sorted((outer["x"], head["x"]))
        canvas.rect("Metal1", frame.box(x0 - STUB // 2, top + HEAD_PAD[0], x1 + HEAD_PAD_HALF, top + HEAD_PAD[1]), head["net"])
        canvas.rect("Metal1", frame.box(outer["x"] - STUB // 2, 0, outer["x"] + STUB // 2, top + HEAD_PAD[1]), head["net"])


def _vertical(x, y0, y1):
    return Box(x - STUB // 2, min(y0, y1), x + STUB // 2, max(y0, y1))


# RESISTORS

@dataclass
class Resistor:
    device: str
    kind: str
    left: str
    right: str
    w: int
    l: int
    mirror: bool = False
    offset: int = 0

    def footprint(self):
        return TEMPLATES[self.kind].footprint(self.params)

    @property
    def params(self):
        return {"w": self.w, "l": self.l}


class Resistors:
    """Lines of poly resistors laid on their side. The two ends of a net in joined, one above the other,
    meet by a Metal1 strap across the lines between. Every other end has a lane along its line."""

    flip = False

    def __init__(self, name, lines, joined=()):
        self.name, self.lines, self.joined = name, lines, set(joined)
        self.frame = None
        self.widths = [sum(r.footprint().bbox.x1 - r.footprint().bbox.x0 + r.offset for r in line) + RESISTOR_GAP * (len(line) - 1)
                       for line in lines]
        self.width = max(self.widths)

    def top_terms(self):
        return []

    bottom_terms = top_terms

    def _centre(self):
        pads = self.lines[0][0].footprint().pads
        return (pads[0].y0 + pads[0].y1) // 2

    def extents(self):
        found, centre = self.lines[0][0].footprint(), self._centre()
        top = (len(self.lines) - 1) * RESISTOR_PITCH
        return (min(p.y0 for p in found.pads) - centre, top + max(p.y1 for p in found.pads) - centre,
                found.bbox.y0 - centre, top + found.bbox.y1 - centre)

    def residue(self):
        return 0

    def draw(self, canvas, below, above):
        frame, ends = self.frame, {}
        for k, (line, width) in enumerate(zip(self.lines, self.widths)):
            x = (self.width - width) // 2
            y = frame.y(k * RESISTOR_PITCH)
            for resistor in line:
                found = resistor.footprint()
                b = found.bbox
                x += resistor.offset
                origin = x + b.x1 if resistor.mirror else x - b.x0
                canvas.device(resistor.kind, resistor.params, frame.x(origin), y - self._centre(), "MY" if resistor.mirror else "R0")
                for pad, net in zip(sorted(found.pads, key=lambda p: p.x0), (resistor.left, resistor.right)):
                    a, c = (origin - pad.x1, origin - pad.x0) if resistor.mirror else (origin + pad.x0, origin + pad.x1)
                    box = Box(frame.x(a), y - (pad.y1 - pad.y0) // 2, frame.x(c), y + (pad.y1 - pad.y0) // 2)
                    canvas.shapes.append(("Metal1", box, net))
                    ends.setdefault(net, []).append((k, box))
                x += b.x1 - b.x0 + RESISTOR_GAP

        for net, pads in ends.items():
            pads.sort(key=lambda pad: pad[0])
            if net in self.joined:
                if len(pads) != 2 or (pads[0][1].x0, pads[0][1].x1) != (pads[1][1].x0, pads[1][1].x1):
                    raise LayoutError(f"{self.name}: the ends of {net} are not one above the other")
                a, b = pads[0][1], pads[1][1]
                canvas.rect("Metal1", Box(a.x0, a.yc, a.x1, b.yc), net)
                continue
            for _, box in pads:
                canvas.via("via1", box.xc, box.yc, net)
                canvas.lane(net, box.yc, box.xc)


# RAILS

class Rail:
    """A substrate (ptap1) or well (ntap1) tie across the cell, joined to its net's risers."""

    flip = False

    def __init__(self, name, kind, net, depth):
        self.name, self.kind, self.net, self.depth = name, kind, net, depth
        self.frame = None
        self.width = 0
        self.length = None

    def params(self):
        return {"w": self.length, "l": self.depth}

    def top_terms(self):
        return []

    bottom_terms = top_terms

    def _found(self):
        return TEMPLATES[self.kind].footprint(self.params())

    def centre(self):
        pads = self._found().pads
        return (min(p.y0 for p in pads) + max(p.y1 for p in pads)) // 2

    def extents(self):
        found = self._found()
        return min(p.y0 for p in found.pads), max(p.y1 for p in found.pads), found.bbox.y0, found.bbox.y1

    def residue(self):
        return -self.centre()

    def draw(self, canvas, below, above):
        frame = self.frame
        canvas.device(self.kind, self.params(), frame.x(0), frame.y(0), "R0")
        y = frame.y(self.centre())
        pads = self._found().pads
        canvas.shapes.append(("Metal1", Box(frame.x(min(p.x0 for p in pads)), frame.y(min(p.y0 for p in pads)),
                                            frame.x(max(p.x1 for p in pads)), frame.y(max(p.y1 for p in pads))), self.net))
        for m in canvas.columns.get(self.net, []):
            x = m * PITCH
            canvas.via("via1", x, y, self.net)
            canvas.rect("Metal2", Box(x - SUPPLY_PAD[0], y - SUPPLY_PAD[1], x + SUPPLY_PAD[0], y + SUPPLY_PAD[1]), self.net)
            canvas.risers.setdefault((self.net, m), set()).add(y // PITCH)
        canvas.label(self.net, "Metal1", frame.x(self.length // 2), y)


# FLOORPLAN

def _ceil(value, step=PITCH, residue=0):
    """The smallest y >= value with y = residue modulo step."""
    return value + (residue - value) % step


class Floorplan:
    """Items stacked bottom to top, with a channel between each two.

    Gates leave a row on one side. Sources and drains take lanes laid over the channels of the
    row, or, where its fingers are too narrow, leave on the other side. A channel holds one
    lane a net, and a net with more than one lane climbs on a Metal3 riser in its own column.
    """

    def __init__(self, name, items, supplies, pairs, centre, wells=(), gaps=None):
        self.name, self.items = name, items
        self.supplies, self.pairs, self.centre = supplies, pairs, centre
        self.wells = wells  # (lowest item, highest item) of each NWell
        self.gaps = gaps or {}  # item name: clearance below it, where a well edge lies between

    def build(self):
        canvas = Canvas(self.name)
        width = max(item.width + 2 * abs(getattr(item, "shift", 0)) for item in self.items) + 2 * ROW_SIDE
        width = -(-width // (2 * PITCH)) * 2 * PITCH
        self.cell_width = width
        for item in self.items:
            if isinstance(item, Rail):
                item.length = width - 2 * RAIL_SIDE
        self._columns(canvas, width // PITCH)
        self._stack(width)
        for n, item in enumerate(self.items):
            item.draw(canvas, self.channels[n], self.channels[n + 1])
        self._wells(canvas, width)
        self._connect(canvas)
        self._check(canvas)
        return canvas

    def _columns(self, canvas, count):
        middle = count // 2
        for net, m in self.supplies.items():
            canvas.columns[net] = [m, count - m]
        step = 2
        for k, net in enumerate(self.centre):
            canvas.columns[net] = [middle + (k - (len(self.centre) - 1) // 2) * step]
        reach = ((len(self.centre) + 1) // 2) * step + step
        for k, (left, right) in enumerate(self.pairs):
            canvas.columns[left] = [middle - reach - k * step]
            canvas.columns[right] = [middle + reach + k * step]
        used = [m for ms in canvas.columns.values() for m in ms]
        if min(used) < 1 or max(used) > count - 1:
            raise LayoutError(f"{len(used)} risers do not fit in a cell {count * PITCH / 1000:g} um wide")

    def _stack(self, width):
        self.channels = [{} for _ in range(len(self.items) + 1)]
        previous = None
        y_top_m1 = y_top_any = None
        for n, item in enumerate(self.items):
            x0 = RAIL_SIDE if isinstance(item, Rail) else (width - item.width) // 2 // tech.GRID * tech.GRID + getattr(item, "shift", 0)
            item.frame = Frame(x0, 0, item.flip)
            m1_low, m1_high, any_low, any_high = item.extents()
            if item.flip:
                m1_low, m1_high, any_low, any_high = -m1_high, -m1_low, -any_high, -any_low
            lanes = {}
            if previous is None:
                y0 = _ceil(-any_low, residue=item.residue())
            else:
                lanes = self._channel(previous, item)
                first = _ceil(y_top_m1 + LANE_CLEARANCE)
                for k, net in enumerate(lanes):
                    lanes[net] = first + k * PITCH
                floor = max([y_top_any + self.gaps.get(item.name, ITEM_CLEARANCE) - any_low, y_top_m1 + tech.METAL1_SPACE - m1_low]
                            + ([max(lanes.values()) + LANE_CLEARANCE - m1_low] if lanes else []))
                y0 = _ceil(floor, residue=item.residue())
            self.channels[n] = lanes
            item.frame.y0 = y0
            y_top_m1, y_top_any = y0 + m1_high, y0 + any_high
            item.any_span = (y0 + any_low, y0 + any_high)
            previous = item
        self.height = y_top_any

    def _channel(self, below, above):
        """Lane order: nets only from below, then shared nets, then nets only from above, so that no stubs cross."""
        up = {net for net, _ in below.top_terms()}
        down = {net for net, _ in above.bottom_terms()}

        def spread(terms, net):
            xs = [x for name, x in terms if name == net]
            return sum(xs) / len(xs)

        order = self._nested(up - down, lambda net: spread(below.top_terms(), net))
        order += self._nested(up & down, lambda net: net)
        order += self._nested(down - up, lambda net: spread(above.bottom_terms(), net))
        return dict.fromkeys(order, 0)

    def _nested(self, nets, key):
        """Unpaired nets, then the pairs nested as a2 a1 b1 b2, so that each side of a pair has mirrored neighbours."""
        paired = [(left, right) for left, right in self.pairs if left in nets and right in nets]
        inner = {net for pair in paired for net in pair}
        singles = sorted(nets - inner, key=lambda net: (key(net), net))
        return singles + [left for left, _ in reversed(paired)] + [right for _, right in paired]

    def _wells(self, canvas, width):
        names = {item.name: item for item in self.items}
        for low, high in self.wells:
            bottom = names[low].any_span[0] - WELL_MARGIN
            top = names[high].any_span[1]
            canvas.rect("NWell", Box(0, bottom, width, top))

    def _connect(self, canvas):
        grid = canvas.routing
        centre = self.cell_width // 2
        lanes_of = {}
        for net, _ in canvas.lanes:
            lanes_of[net] = lanes_of.get(net, 0) + 1
        for net, count in lanes_of.items():
            if count > 1 and net not in canvas.columns:
                raise LayoutError(f"net {net} reaches {count} lanes but has no riser column")
            if count == 1 and net not in self.supplies:
                canvas.columns.pop(net, None)

        for (net, n), xs in sorted(canvas.lanes.items()):
            columns = canvas.columns.get(net, [])
            if len(columns) > 1:
                lo, hi = min(xs), max(xs)
                near = min(columns, key=lambda m: min(abs(m * PITCH - lo), abs(m * PITCH - hi)))
                columns = columns if lo < centre < hi else [near]
            xs = xs + [m * PITCH for m in columns]
            reach = tech.VIA // 2 + tech.VIA_ENDCAP
            box = Box(min(xs) - reach, n * PITCH - tech.METAL2_WIDTH // 2, max(xs) + reach, n * PITCH + tech.METAL2_WIDTH // 2)
            if (box.x1 - box.x0) * (box.y1 - box.y0) < tech.METAL2_MIN_AREA:
                grow = (tech.METAL2_MIN_AREA // tech.METAL2_WIDTH - (box.x1 - box.x0)) // 2 + tech.GRID
                box = Box(box.x0 - grow, box.y0, box.x1 + grow, box.y1)
            canvas.rect("Metal2", box, net)
            for m in columns:
                canvas.risers.setdefault((net, m), set()).add(n)
            if not columns:
                canvas.label(net, "Metal2", (box.x0 + box.x1) // 2, n * PITCH)

        for (net, m), ns in sorted(canvas.risers.items()):
            for n in sorted(ns):
                via = grid.via(mn=[m, n])
                canvas.design.append(via)
                for layer, b in TEMPLATES["via2"].shapes():
                    if layer in SPACE:
                        canvas.shapes.append((layer, b.moved(m * PITCH, n * PITCH), net))
            if len(ns) > 1:
                wire = grid.route(mn=[[m, min(ns)], [m, max(ns)]])
                canvas.design.append(wire)
                reach = tech.VIA // 2 + tech.VIA_ENDCAP
                canvas.shapes.append(("Metal3", Box(m * PITCH - 100, min(ns) * PITCH - reach, m * PITCH + 100, max(ns) * PITCH + reach), net))
                if canvas.labels.get(net, ("",))[0] != "Metal3":
                    canvas.label(net, "Metal3", m * PITCH, (min(ns) + max(ns)) * PITCH // 2, replace=True)

    def _check(self, canvas):
        """Shapes of different nets on one metal must keep their spacing. A failure here is a generator bug."""
        by_layer = {}
        for layer, box, net in canvas.shapes:
            by_layer.setdefault(layer, []).append((box, net))
        problems = []
        for layer, shapes in by_layer.items():
            space = SPACE[layer]
            shapes.sort(key=lambda s: s[0].x0)
            for i, (a, net_a) in enumerate(shapes):
                for b, net_b in shapes[i + 1:]:
                    if b.x0 >= a.x1 + space:
                        break
                    if net_a == net_b or net_a is None or net_b is None:
                        continue
                    if b.y0 < a.y1 + space and a.y0 < b.y1 + space:
                        problems.append(f"{layer} of {net_a} at ({a.x0 / 1000:g},{a.y0 / 1000:g}) and {net_b} at ({b.x0 / 1000:g},{b.y0 / 1000:g})")
        if problems:
            raise LayoutError(f"{len(problems)} spacing faults, first {problems[:3]}")

    def write_labels(self, canvas, nets):
        for net in nets:
            if net not in canvas.labels:
                raise LayoutError(f"net {net} has no metal in the top cell to label")
            layer, x, y = canvas.labels[net]
            canvas.design.append(Text(xy=[x, y], layer=[layer, "label"], text=net))

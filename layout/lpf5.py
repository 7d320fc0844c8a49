import argparse
import importlib
import re
import sys
import time
from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Rect, Text
from laygo2.object.template import NativeInstanceTemplate

from . import sg13g2 as tech
from .schematic import SchematicError, _lines, number, read
from .sg13g2 import PITCH, Box, LayoutError

CELL = "lpf5"
PORTS = ("inp", "inn", "outp", "outn", "ibias", "itune", "vcm", "vdd", "vss")
GENERATORS = {"xquad": "layout.xquad", "lpf5_cmfb": "layout.lpf5_cmfb", "lpf5_bias": "layout.lpf5_bias"}
SUPPLIES = ("vdd", "vss")

# GEOMETRY (nm)
CELL_GAP = 1440  # between cells in the row, a multiple of the pitch
PAD = (100, 360)  # half sizes of the Metal3 and Metal4 pads of a stack, for the minimum area
VIA_REACH = tech.VIA // 2 + tech.VIA_ENDCAP
STUB = 100  # half width of a Metal5 stub
BAND_GAP = 1200  # from the highest cell to the first track
STRAP = 1500  # half width of the supply straps
STRAP_GAP = 600
SEGMENT_GAP = 700  # between two nets' segments on one track
PAIR_SPREAD = 2  # tracks from a node net to its other net and to its shield
ARRAY_GAP = 2000  # from the last track to the lowest capacitor plate
MIM_GAP = 2400  # between the MIM layers of two capacitors; two plates and a Metal5 space
PLATE = 600  # Metal5 around the MIM layer, as the PCell draws it
TOP_WIDTH = 1640  # TopMetal1 down from the top plate
TOP_VIA = 420
TOP_VIA_PAD = 310  # Metal5 half size under a TopVia1
TOP_VIA_REACH = 630  # TopMetal1 beyond the centre of a TopVia1
LANDING = 1600  # from a plate's edge to the centre of the top plate's TopVia1
STACK_CLEARANCE = 210
METAL_SPACE = 210  # Metal3 to Metal5


# SCHEMATIC

@dataclass
class Instance:
    name: str
    cell: str
    nets: dict  # port of the cell: net of the block


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    w: int  # nm
    l: int


@dataclass
class Block:
    name: str
    ports: tuple
    instances: list
    capacitors: list


def read_block(path, cell=CELL):
    """The block's subcircuit: instances of the project's cells and its cap_cmim capacitors."""
    lines = _lines(path)
    found, body = None, []
    for line_number, line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            found = tuple(word for word in words[2:] if "=" not in word)
        elif head == ".ends" and found is not None:
            break
        elif found is not None and not head.startswith("."):
            body.append((f"{path}:{line_number}", words))
    if found is None:
        raise SchematicError(f"{path}: no .subckt {cell}")
    if tuple(found) != PORTS:
        raise LayoutError(f"{cell} has the ports {' '.join(found)}; the layout expects {' '.join(PORTS)}")

    ports = {}
    instances, capacitors = [], []
    for where, words in body:
        plain = [word for word in words[1:] if "=" not in word]
        settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if not plain:
            raise SchematicError(f"{where}: {words[0]} has no model")
        model = plain[-1].lower()
        nets = plain[:-1]
        if model == "cap_cmim":
            if len(nets) != 2:
                raise SchematicError(f"{where}: {words[0]} has {len(nets)} nets, not 2")
            sizes = {}
            for key in ("w", "l"):
                value = number(settings.get(key, ""))
                if value is None:
                    raise SchematicError(f"{where}: {words[0]} has no plain {key}")
                sizes[key] = tech.nm(value * 1e6)
            capacitors.append(Capacitor(words[0], nets[0], nets[1], sizes["w"], sizes["l"]))
        elif model in GENERATORS:
            if model not in ports:
                ports[model] = read(path, model).ports
            if len(nets) != len(ports[model]):
                raise SchematicError(f"{where}: {words[0]} has {len(nets)} nets, but {model} has {len(ports[model])} ports")
            instances.append(Instance(words[0].lower(), model, dict(zip(ports[model], nets))))
        else:
            raise SchematicError(f"{where}: {words[0]} uses {plain[-1]}, which the block's layout cannot place "
                                 f"(known: cap_cmim, {', '.join(GENERATORS)})")
    if not capacitors:
        raise LayoutError(f"{cell} has no node capacitors")
    return Block(cell, found, instances, capacitors)


# LADDER

def nodes_in_order(block):
    """The node pairs from the input on: each the output of the cells driven by the one before."""
    cmfb = [inst for inst in block.instances if inst.cell == "lpf5_cmfb"]
    pairs = [(inst.nets["inp"], inst.nets["inn"]) for inst in cmfb]
    cells = [inst for inst in block.instances if inst.cell == "xquad"]
    order, current = [], ("inp", "inn")
    while True:
        following = [(inst.nets["outp"], inst.nets["outn"]) for inst in cells
                     if {inst.nets["inp"], inst.nets["inn"]} == set(current)]
        following = [pair for pair in pairs if any(set(pair) == set(out) for out in following) and pair not in order]
        if not following:
            break
        if len(following) > 1:
            raise LayoutError(f"the node after {current[0]} is not one pair: {following}")
        order.append(following[0])
        current = following[0]
    if len(order) != len(pairs):
        raise LayoutError(f"the ladder reaches {len(order)} of the {len(pairs)} sensed nodes from inp and inn")
    return order


def row_order(block, nodes):
    """The bias cell, then each node's amplifier and the cells that drive the node."""
    bias = [inst for inst in block.instances if inst.cell == "lpf5_bias"]
    if len(bias) != 1:
        raise LayoutError(f"expected one lpf5_bias, found {len(bias)}")
    row = list(bias)
    for pair in nodes:
        row += [inst for inst in block.instances if inst.cell == "lpf5_cmfb" and (inst.nets["inp"], inst.nets["inn"]) == pair]
        row += [inst for inst in block.instances if inst.cell == "xquad" and {inst.nets["outp"], inst.nets["outn"]} == set(pair)]
    missing = [inst.name for inst in block.instances if inst not in row]
    if missing:
        raise LayoutError(f"{', '.join(missing)} drive no node of the ladder")
    return row


# CELLS

@dataclass
class Drawn:
    """One of the project's cells as drawn by its generator, with the points where the block reaches its ports."""

    name: str
    canvas: object
    width: int
    height: int
    access: dict = field(default_factory=dict)  # port: [(x, y, lane), ...]
    labels: dict = field(default_factory=dict)  # net: (layer, x, y)


def draw_cell(name, netlist):
    module = importlib.import_module(GENERATORS[name])
    plan, canvas, _ = module.build(netlist)
    drawn = Drawn(name, canvas, plan.cell_width, plan.height, labels=dict(canvas.labels))
    ports = read(netlist, name).ports
    drawn.access = access_points(canvas, ports, name)
    return drawn


def access_points(canvas, ports, name):
    """A point on each port's Metal3 riser, or on its Metal2 lane where a via stack keeps clear of Metal3.
    A Metal5 stub leaves each point upwards, or downwards for vss, and no other point may lie on its way."""
    metal2 = [(box, net) for layer, box, net in canvas.shapes if layer == "Metal2"]
    metal3 = [(box, net) for layer, box, net in canvas.shapes if layer == "Metal3"]
    top = max(box.y1 for _, box, _ in canvas.shapes) + PITCH
    bottom = min(box.y0 for _, box, _ in canvas.shapes) - PITCH
    occupied, found = {}, {}  # column: [(y0, y1)]

    def way(column, y, down):
        span = (bottom, y + PAD[1]) if down else (y - PAD[1], top)
        if any(a < span[1] + PITCH and span[0] < b + PITCH for a, b in occupied.get(column, [])):
            return None
        return span

    def clear(box):
        reach = STACK_CLEARANCE
        return all(b.x1 + reach <= box.x0 or box.x1 + reach <= b.x0 or b.y1 + reach <= box.y0 or box.y1 + reach <= b.y0
                   for b, _ in metal3)

    def risers(net):
        return sorted((box for box, owner in metal3 if owner == net and box.x1 - box.x0 == tech.METAL3_WIDTH
                       and box.y1 - box.y0 >= 2 * PAD[1]), key=lambda b: (b.x0, b.y0))

    for port in sorted(ports, key=lambda p: (p in SUPPLIES, p)):
        down = port == "vss"
        points = []
        for box in risers(port):
            y = box.y0 + PAD[1] if down else box.y1 - PAD[1]
            span = way(box.xc // PITCH, y, down)
            if span:
                points.append((box.xc, y, False))
                occupied.setdefault(box.xc // PITCH, []).append(span)
                if port not in SUPPLIES:
                    break
        if not points:
            lanes = sorted((box for box, owner in metal2 if owner == port), key=lambda b: -(b.x1 - b.x0))
            for box in lanes:
                y = box.yc
                first, last = -(-(box.x0 + VIA_REACH) // PITCH), (box.x1 - VIA_REACH) // PITCH
                middle = (first + last) // 2
                for m in sorted(range(first, last + 1), key=lambda m: abs(m - middle)):
                    pad = Box(m * PITCH - PAD[0], y - PAD[1], m * PITCH + PAD[0], y + PAD[1])
                    span = way(m, y, down)
                    if span and clear(pad):
                        points.append((m * PITCH, y, True))
                        occupied.setdefault(m, []).append(span)
                        metal3.append((pad, port))
                        break
                if points:
                    break
        if not points:
            raise LayoutError(f"{name}: no free place to reach the port {port} on its Metal2 lane or Metal3 riser")
        found[port] = points
    return found


# ROUTING

class Router:
    """Stubs on Metal5 from the cells up to tracks on Metal4 above the row, and from the capacitors down to them."""

    def __init__(self, design):
        self.design = design
        self.stubs = {}  # column: [(y0, y1, net)]
        self.ends = {}  # net: [(x, y of the stub's far end)]

    def rect(self, layer, box):
        self.design.append(Rect(xy=[[box.x0, box.y0], [box.x1, box.y1]], layer=[layer, "drawing"]))

    def cut(self, layer, x, y, half=tech.VIA // 2):
        self.rect(layer, Box(x - half, y - half, x + half, y + half))

    def free(self, column, y0, y1, net):
        return all(b1 + METAL_SPACE <= y0 or y1 + METAL_SPACE <= b0 or owner == net for b0, b1, owner in self.stubs.get(column, []))

    def stub(self, net, x, y0, y1):
        column = x // PITCH
        low, high = min(y0, y1) - VIA_REACH, max(y0, y1) + VIA_REACH
        if not self.free(column, low, high, net):
            raise LayoutError(f"the Metal5 stub of {net} at x={x / 1000:g} um crosses another stub")
        self.stubs.setdefault(column, []).append((low, high, net))
        self.rect("Metal5", Box(x - STUB, low, x + STUB, high))

    def stack(self, x, y, lane):
        """Via stack from a cell's Metal2 lane or Metal3 riser to Metal5."""
        if lane:
            self.cut("Via2", x, y)
            self.rect("Metal3", Box(x - PAD[0], y - PAD[1], x + PAD[0], y + PAD[1]))
        self.cut("Via3", x, y)
        self.rect("Metal4", Box(x - PAD[0], y - PAD[1], x + PAD[0], y + PAD[1]))
        self.cut("Via4", x, y)


def assign_tracks(spans, pairs, gap=SEGMENT_GAP):
    """Track of each net, the pairs on neighbouring tracks with one span: left-edge packing."""
    spans = dict(spans)
    for a, b in pairs:
        if a in spans and b in spans:
            low, high = min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1])
            spans[a] = spans[b] = (low, high)
    units = []
    paired = {net for pair in pairs for net in pair}
    for a, b in pairs:
        if a in spans and b in spans:
            units.append(((a, b), spans[a]))
    units += [((net,), span) for net, span in spans.items() if net not in paired]
    units.sort(key=lambda unit: (unit[1][0], unit[0]))
    tracks = []  # right end of what each track holds
    found = {}
    for nets, (low, high) in units:
        size = len(nets)
        for k in range(len(tracks) - size + 1):
            if all(tracks[k + j] + gap <= low for j in range(size)):
                break
        else:
            k = len(tracks)
            tracks += [-10**12] * size
        for j, net in enumerate(nets):
            tracks[k + j] = high
            found[net] = k + j
    return found, len(tracks)


def band_tracks(spans, pairs, gap=SEGMENT_GAP):
    """Each pair on two tracks of its own between shield tracks, lowest first, then the other nets packed
    above the last shield. A node pair's neighbours are then its own other net and a shield, which keeps
    the nodes' coupling to each other and to the bias lines out of the filter."""
    tracks, shields, count = {}, [], 0
    for first, second in pairs:
        if first in spans and second in spans:
            shields.append(count)
            tracks[first], tracks[second] = count + PAIR_SPREAD, count + 2 * PAIR_SPREAD
            count += 3 * PAIR_SPREAD
    shields.append(count)
    count += PAIR_SPREAD
    rest, packed = assign_tracks({net: span for net, span in spans.items() if net not in tracks}, [], gap)
    tracks |= {net: count + index for net, index in rest.items()}
    return tracks, shields, count + packed


# CAPACITORS

def array_order(capacitors, nodes):
    """Each node's two halves mirrored about the array's centre, the last node outermost, so that every
    node's capacitance has its centroid at the centre. The half whose top plate is the node's first net goes right."""
    left, right = [], []
    for first, second in nodes:
        halves = [c for c in capacitors if {c.top, c.bottom} == {first, second}]
        if len(halves) != 2:
            raise LayoutError(f"node {first}/{second} has {len(halves)} capacitors; the array needs two halves")
        a = next((c for c in halves if c.top == first), None)
        b = next((c for c in halves if c.top == second), None)
        if a is None or b is None:
            raise LayoutError(f"the two halves of node {first}/{second} must have their top plates on opposite nets")
        if (a.w, a.l) != (b.w, b.l):
            raise LayoutError(f"{a.name} and {b.name} are halves of one node but differ in size")
        right.append(a)
        left.insert(0, b)
    unplaced = [c.name for c in capacitors if c not in left + right]
    if unplaced:
        raise LayoutError(f"{', '.join(unplaced)} sit on no node of the ladder")
    return left + right


# FLOORPLAN

def generate_design(netlist):
    tech.kit_library()
    block = read_block(netlist)
    nodes = nodes_in_order(block)
    row = row_order(block, nodes)
    drawn = {name: draw_cell(name, netlist) for name in sorted({inst.cell for inst in row})}

    design = Design(CELL, libname=tech.OWN_LIBRARY)
    grid = tech.placement_grid()
    router = Router(design)
    placed = {}
    x = 0
    for inst in row:
        cell = drawn[inst.cell]
        template = NativeInstanceTemplate(tech.OWN_LIBRARY, inst.cell, bbox=[[0, 0], [cell.width, cell.height]], pins={})
        design.place(template.generate(name=inst.name.upper()), grid, [x // tech.GRID, 0])
        placed[inst.name] = x
        x += cell.width + CELL_GAP
    row_width = x - CELL_GAP
    row_height = max(cell.height for cell in drawn.values())

    # Stubs from the cells, one column each
    points = {}  # net: [(x, y, lane)]
    for inst in row:
        cell, x0 = drawn[inst.cell], placed[inst.name]
        for port, spots in cell.access.items():
            net = inst.nets[port]
            for x, y, lane in spots:
                points.setdefault(net, []).append((x0 + x, y, lane))

    # Capacitor array over the band, centred on the row
    order = array_order(block.capacitors, nodes)
    dummy_size = (order[0].w, order[0].l)
    array = [None] + order + [None]
    widths = [dummy_size[0] if c is None else c.w for c in array]
    total = sum(widths) + MIM_GAP * (len(array) - 1)
    centre = row_width // 2 // PITCH * PITCH
    xs, cursor = [], tech.snap(centre - total // 2)
    for width in widths:
        xs.append(cursor)
        cursor += width + MIM_GAP

    # Cap connections: a column below each plate for the bottom net, one below the TopVia1 for the top net
    cell_columns = {x // PITCH for net, spots in points.items() if net != "vss" for x, _, _ in spots}
    cap_ends = []  # (net, x, y of the plate edge or landing)
    for capacitor, x0 in zip(array, xs):
        width = dummy_size[0] if capacitor is None else capacitor.w
        columns = [m for m in range(-(-(x0 + 2 * PITCH) // PITCH), (x0 + width - 2 * PITCH) // PITCH + 1) if m not in cell_columns]
        if len(columns) < 2:
            raise LayoutError(f"no two free columns under the capacitor at x={x0 / 1000:g} um")
        middle = (x0 + width // 2) // PITCH
        top_column = min(columns, key=lambda m: abs(m - middle))
        bottom_column = min((m for m in columns if abs(m - top_column) >= 4), key=lambda m: abs(m - middle), default=None)
        if bottom_column is None:
            raise LayoutError(f"no column for the bottom plate of the capacitor at x={x0 / 1000:g} um")
        top_net, bottom_net = ("vdd", "vdd") if capacitor is None else (capacitor.top, capacitor.bottom)
        cap_ends.append((capacitor, x0, top_net, top_column * PITCH, bottom_net, bottom_column * PITCH))

    # Tracks
    spans = {}
    for net, spots in points.items():
        xs_net = [x for x, _, _ in spots]
        spans[net] = (min(xs_net), max(xs_net))
    for _, _, top_net, top_x, bottom_net, bottom_x in cap_ends:
        for net, x in ((top_net, top_x), (bottom_net, bottom_x)):
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    for port in PORTS:
        if port not in spans:
            raise LayoutError(f"the port {port} reaches no cell or capacitor")
    signal_spans = {net: span for net, span in spans.items() if net not in SUPPLIES}
    pairs = [("inp", "inn")] + nodes
    tracks, shields, count = band_tracks(signal_spans, pairs)

    band = row_height + BAND_GAP
    first_track = -(-band // PITCH) * PITCH
    track_y = {net: first_track + k * PITCH for net, k in tracks.items()}
    strap_y = {"vss": -BAND_GAP - STRAP, "vdd": first_track + count * PITCH + STRAP_GAP + STRAP}
    band_top = strap_y["vdd"] + STRAP
    array_bottom = band_top + ARRAY_GAP + LANDING + TOP_VIA_PAD
    tallest = max(dummy_size[1] if c is None else c.l for c in array)
    array_middle = array_bottom + PLATE + tallest // 2

    labels = {}
    for net in SUPPLIES:
        y = strap_y[net]
        router.rect("Metal4", Box(-CELL_GAP // 2, y - STRAP, row_width + CELL_GAP // 2, y + STRAP))
        labels[net] = ("Metal4", row_width // 2, y)
    ends = (-CELL_GAP // 2, row_width + CELL_GAP // 2)
    for index in shields:
        y = first_track + index * PITCH
        router.rect("Metal4", Box(ends[0], y - tech.METAL2_WIDTH // 2, ends[1], y + tech.METAL2_WIDTH // 2))
    for x in (-PITCH, row_width // PITCH * PITCH + PITCH):
        low = first_track + min(shields) * PITCH
        router.stub("vdd", x, low, strap_y["vdd"])
        for index in shields:
            router.cut("Via4", x, first_track + index * PITCH)
        router.cut("Via4", x, strap_y["vdd"])
    for net, (low, high) in signal_spans.items():
        y = track_y[net]
        reach = max(VIA_REACH, (tech.METAL2_MIN_AREA // tech.METAL2_WIDTH - (high - low)) // 2 + tech.GRID)
        router.rect("Metal4", Box(low - reach, y - tech.METAL2_WIDTH // 2, high + reach, y + tech.METAL2_WIDTH // 2))
        labels[net] = ("Metal4", (low + high) // 2, y)

    # Cell stubs
    for net, spots in points.items():
        y = strap_y.get(net, track_y.get(net))
        for x, y0, lane in spots:
            router.stack(x, y0, lane)
            router.stub(net, x, y0, y)
            router.cut("Via4", x, y)

    # Capacitors and their stubs
    for capacitor, x0, top_net, top_x, bottom_net, bottom_x in cap_ends:
        w, l = dummy_size if capacitor is None else (capacitor.w, capacitor.l)
        y0 = array_middle - l // 2
        inst = tech.TEMPLATES["cmim"].generate(params={"w": w, "l": l})
        design.place(inst, grid, [x0 // tech.GRID, y0 // tech.GRID])
        plate_bottom = y0 - PLATE
        landing = plate_bottom - LANDING
        router.rect("TopMetal1", Box(top_x - TOP_WIDTH // 2, landing - TOP_VIA_REACH, top_x + TOP_WIDTH // 2, y0 + min(l // 2, 2000)))
        router.cut("TopVia1", top_x, landing, TOP_VIA // 2)
        router.rect("Metal5", Box(top_x - TOP_VIA_PAD, landing - TOP_VIA_PAD, top_x + TOP_VIA_PAD, landing + TOP_VIA_PAD))
        if capacitor is None:
            router.rect("Metal5", Box(top_x - STUB, landing, top_x + STUB, plate_bottom))
        router.stub(top_net, top_x, landing, strap_y.get(top_net, track_y.get(top_net)))
        router.cut("Via4", top_x, strap_y.get(top_net, track_y.get(top_net)))
        router.stub(bottom_net, bottom_x, plate_bottom + VIA_REACH, strap_y.get(bottom_net, track_y.get(bottom_net)))
        router.cut("Via4", bottom_x, strap_y.get(bottom_net, track_y.get(bottom_net)))

    height = array_middle + tallest // 2 + PLATE
    return design, drawn, placed, row, labels, (row_width, height)


def probe_labels(row, placed, drawn):
    """Labels in the top cell on the nets that the benches probe inside the cells (x1.net as x1_net)."""
    found = {}
    for inst in row:
        cell = drawn[inst.cell]
        if inst.cell != "xquad":
            continue
        for net in ("gp", "shp", "gn", "shn", "tail"):
            if net not in cell.labels:
                raise LayoutError(f"{inst.cell} has no label on {net}")
            layer, x, y = cell.labels[net]
            found[f"{inst.name}_{net}"] = (layer, placed[inst.name] + x, y)
    return found


def build(netlist):
    design, drawn, placed, row, labels, size = generate_design(netlist)
    labels.update(probe_labels(row, placed, drawn))
    for net, (layer, x, y) in sorted(labels.items()):
        design.append(Text(xy=[x, y], layer=[layer, "label"], text=net))
    return design, drawn, size


def generate(netlist, out):
    design, drawn, size = build(netlist)
    tech.write_gds(design, out, subcells={name: cell.canvas.design for name, cell in drawn.items()})
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m layout.{CELL}", description=f"Draw the {CELL} layout from its schematic")
    parser.add_argument("--netlist", required=True, help="SPICE file with .subckt lpf5 and the subcircuits it uses")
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

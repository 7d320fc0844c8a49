import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate, ParameterizedInstanceTemplate

KIT = "ihp-sg13g2"
KIT_LIBRARY = "SG13_dev"
OWN_LIBRARY = "lavgyro"
DBU = 0.001  # um per unit; every coordinate below is in nm

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

# RULES
GRID = 5
CONT = 160
CONT_POLY_ENCLOSURE = 70
GATE_EXTENSION = 180  # poly past the channel, as the PCells draw it
METAL1_SPACE = 180
VIA = 190
VIA_ENDCAP = 50  # metal past a via along the wire
METAL1_PAD = (210, 290)  # on a vertical Metal1 wire
METAL2_WIDTH = 200
METAL3_WIDTH = 200
METAL1_MIN_AREA = 90_000  # nm2
METAL2_MIN_AREA = 144_000
PITCH = 480  # Metal2 lanes and Metal3 risers; two pads on one wire still clear Metal1 spacing
FINGER_MIN = 150
FINGER_CONTACTS = 300  # the PCells drop the contacts of a narrower finger unless it is on the 10 nm grid

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rhigh": "rhigh", "rppd": "rppd"}
RESISTORS = ("rhigh", "rppd")


class KitError(RuntimeError):
    pass


class LayoutError(ValueError):
    pass


def snap(value, step=GRID):
    return int(round(value / step)) * step


def nm(microns):
    return snap(microns * 1000)


def finger_width_ok(width):
    """Whether the kit's PCells draw a finger this wide (nm) with its contacts."""
    if width < FINGER_MIN or width % GRID:
        return False
    return width >= FINGER_CONTACTS or width % 10 == 0


# KIT

_library = None


def kit_library():
    """The kit's PCell library, loaded once from $PDK_ROOT."""
    global _library
    if _library is not None:
        return _library
    kit = os.environ.get("PDK") or KIT
    if kit != KIT:
        raise KitError(f"PDK is {kit}, but the layout generators draw only {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must hold the ihp-sg13g2 kit")
    python = Path(root) / KIT / "libs.tech" / "klayout" / "python"
    if not (python / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"no SG13G2 PCell library under {python}")
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # The kit writes preprocessed copies of some PCell modules to the temp folder under fixed names and
    # deletes them again, so two generators started at once would race there; each gets a folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev with klayout.db
        finally:
            tempfile.tempdir = shared

    _library = db.Library.library_by_name(KIT_LIBRARY)
    if _library is None:
        raise KitError(f"the kit's PCell library {KIT_LIBRARY} did not register")
    return _library


def pcell_params(params):
    """laygo2 parameters (nm) as the kit's PCells want them."""
    out = {}
    for key, value in params.items():
        out[key] = f"{value / 1000:g}u" if key in ("w", "l") else value
    return out


# FOOTPRINTS

@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def xc(self):
        return (self.x0 + self.x1) // 2

    @property
    def yc(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass(frozen=True)
class Footprint:
    """What a generator needs to know of one PCell, in the template's frame."""

    bbox: Box
    active: Box
    strips: tuple  # Metal1 over source and drain, left to right
    gates: tuple  # poly fingers, left to right
    pads: tuple  # Metal1 terminals of a resistor or a tap


_scratch = None
_footprints = {}


def _boxes(cell, layer, trans):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
    region.transform(trans)
    return sorted((Box(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each())), key=lambda b: (b.x0, b.y0))


def footprint(cellname, params, rotation=0):
    key = (cellname, tuple(sorted(params.items())), rotation)
    if key in _footprints:
        return _footprints[key]
    global _scratch
    if _scratch is None:
        _scratch = db.Layout()
        _scratch.dbu = DBU
    kit_library()
    cell = _scratch.create_cell(cellname, KIT_LIBRARY, pcell_params(params))
    if cell is None:
        raise KitError(f"the kit has no PCell {cellname}")
    trans = db.Trans(rotation, False, 0, 0)
    bbox = cell.bbox().transformed(trans)
    actives = _boxes(cell, LAYERS["Activ"], trans)
    active = Box(min(b.x0 for b in actives), min(b.y0 for b in actives), max(b.x1 for b in actives), max(b.y1 for b in actives)) if actives else None
    metal = _boxes(cell, LAYERS["Metal1"], trans)
    poly = _boxes(cell, LAYERS["GatPoly"], trans)
    if cellname in ("nmos", "pmos"):
        strips = tuple(b for b in metal if active.y0 <= b.yc <= active.y1)
        gates = tuple(b for b in poly if b.y0 < active.y0 and b.y1 > active.y1)
        pads = ()
    else:
        strips, gates, pads = (), (), tuple(metal)
    found = Footprint(Box(bbox.left, bbox.bottom, bbox.right, bbox.top), active, strips, gates, pads)
    _footprints[key] = found
    return found


# TEMPLATES

class KitTemplate(ParameterizedInstanceTemplate):
    """A kit PCell as a laygo2 template. A resistor can be laid on its side (rotation 1 is 90 degrees)."""

    def __init__(self, cellname, rotation=0):
        self.rotation = rotation
        ParameterizedInstanceTemplate.__init__(self, KIT_LIBRARY, cellname, self._bbox_of, self._pins_of)

    def footprint(self, params):
        return footprint(self.cellname, params, self.rotation)

    def _bbox_of(self, params):
        b = self.footprint(params).bbox
        return np.array([[b.x0, b.y0], [b.x1, b.y1]])

    def _pins_of(self, params):
        found = self.footprint(params)
        pins = {}
        for prefix, layer, boxes in (("sd", "Metal1", found.strips), ("g", "GatPoly", found.gates), ("t", "Metal1", found.pads)):
            for n, b in enumerate(boxes):
                pins[f"{prefix}{n}"] = Pin(xy=[[b.x0, b.y0], [b.x1, b.y1]], layer=[layer, "drawing"], netname=f"{prefix}{n}")
        return pins


class ViaTemplate(NativeInstanceTemplate):
    """A single cut with its pads, Metal2 along x and Metal1 and Metal3 along y, as lanes and risers run."""

    CUTS = {"via1": ("Metal1", "Via1", "Metal2"), "via2": ("Metal2", "Via2", "Metal3")}

    def __init__(self, cellname):
        NativeInstanceTemplate.__init__(self, OWN_LIBRARY, cellname, bbox=[[0, 0], [0, 0]], pins={})

    def shapes(self):
        lower, cut, upper = self.CUTS[self.cellname]
        half, long = VIA // 2, VIA // 2 + VIA_ENDCAP
        side = METAL1_PAD[0] // 2 if lower == "Metal1" else METAL2_WIDTH // 2
        if lower == "Metal1":
            below, above = (side, long), (long, METAL2_WIDTH // 2)
        else:
            below, above = (long, METAL2_WIDTH // 2), (METAL3_WIDTH // 2, long)
        return [(cut, Box(-half, -half, half, half)),
                (lower, Box(-below[0], -below[1], below[0], below[1])),
                (upper, Box(-above[0], -above[1], above[0], above[1]))]


TEMPLATES = {
    "nmos": KitTemplate("nmos"),
    "pmos": KitTemplate("pmos"),
    "rhigh": KitTemplate("rhigh", rotation=1),
    "rppd": KitTemplate("rppd", rotation=1),
    "ptap1": KitTemplate("ptap1"),
    "ntap1": KitTemplate("ntap1"),
    "cmim": KitTemplate("cmim"),
    "via1": ViaTemplate("via1"),
    "via2": ViaTemplate("via2"),
}


# GRIDS

def placement_grid():
    return PlacementGrid("placement", vgrid=OneDimGrid("px", scope=[0, GRID], elements=[0]),
                         hgrid=OneDimGrid("py", scope=[0, GRID], elements=[0]))


def routing_grid():
    """Metal3 risers on the columns, Metal2 lanes on the rows, one pitch apart both ways."""
    via = CircularMappingArray(elements=np.array([[TEMPLATES["via2"]]], dtype=object), dtype=object)
    return RoutingGrid(
        "m2m3",
        vgrid=OneDimGrid("columns", scope=[0, PITCH], elements=[0]),
        hgrid=OneDimGrid("lanes", scope=[0, PITCH], elements=[0]),
        vwidth=CircularMapping([METAL3_WIDTH]),
        hwidth=CircularMapping([METAL2_WIDTH]),
        vextension=CircularMapping([VIA // 2 + VIA_ENDCAP]),
        hextension=CircularMapping([VIA // 2 + VIA_ENDCAP]),
        vlayer=CircularMapping([["Metal3", "drawing"]], dtype=object),
        hlayer=CircularMapping([["Metal2", "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([["Metal3", "label"]], dtype=object),
        pin_hlayer=CircularMapping([["Metal2", "label"]], dtype=object),
        viamap=via,
        primary_grid="vertical",
    )


# EXPORT

TRANSFORMS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False), "MX": (0, True), "MY": (2, True)}


def _trans(transform, x, y):
    rotation, mirror = TRANSFORMS[transform]
    return db.Trans(rotation, mirror, int(x), int(y))


def write_gds(design, path, subcells=None):
    """Write a laygo2 design with the kit's PCells as static cells. subcells maps the name of an own
    cell placed in the design to its laygo2 design, which is written once, without its labels."""
    layout = db.Layout()
    layout.dbu = DBU
    subcells = subcells or {}
    cells, own = {}, {}

    def cell_of(inst):
        key = (inst.libname, inst.cellname, tuple(sorted((inst.params or {}).items())))
        if key in cells:
            return cells[key]
        if inst.libname == KIT_LIBRARY:
            kit_library()
            proxy = layout.create_cell(inst.cellname, KIT_LIBRARY, pcell_params(inst.params))
            # Freeze the variant, so that the GDS does not depend on the kit's Python code.
            made = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
            layout.delete_cell(proxy.cell_index())
            made.name = "sg13_" + "_".join([inst.cellname] + [f"{key}{value}" for key, value in sorted(inst.params.items())])
        elif inst.cellname in subcells:
            if inst.cellname not in own:
                own[inst.cellname] = draw(subcells[inst.cellname], labels=False)
            made = own[inst.cellname]
        else:
            made = layout.create_cell(inst.cellname)
            for layer, b in TEMPLATES[inst.cellname].shapes():
                made.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(b.x0, b.y0, b.x1, b.y1))
        cells[key] = made
        return made

    def draw(design, labels=True):
        top = layout.create_cell(design.cellname)
        for inst in design.instances.values():
            made = cell_of(inst)
            template = TEMPLATES.get(inst.cellname)
            inner = db.Trans(getattr(template, "rotation", 0), False, 0, 0)
            top.insert(db.CellInstArray(made.cell_index(), _trans(inst.transform, *inst.xy) * inner))

        for rect in design.rects.values():
            (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0)
            box = db.Box(int(x0 - rect.hextension), int(y0 - rect.vextension), int(x1 + rect.hextension), int(y1 + rect.vextension))
            top.shapes(layout.layer(*LAYERS[rect.layer[0]])).insert(box)

        if labels:
            for text in design.texts.values():
                x, y = text.xy
                top.shapes(layout.layer(*LABELS[text.layer[0]])).insert(db.Text(text.text, int(x), int(y)))
        return top

    draw(design)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return layout

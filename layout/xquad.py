"""Layout of xquad, the offset-biased cross-quad transconductor, from its schematic."""

import argparse
import sys
import time
from itertools import cycle
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sg13g2 as tech  # noqa: E402
from rows import Block, Finger, Floorplan, Rail, Resistor, Resistors, Row, dummy  # noqa: E402
from schematic import SchematicError, read  # noqa: E402

CELL = "xquad"
ROLES = {
    "XM1": "nmos", "XM2": "nmos", "XM3": "nmos", "XM4": "nmos",
    "XMT": "nmos",
    "XMCA": "nmos", "XMCB": "nmos",
    "XMPCA": "pmos", "XMPCB": "pmos",
    "XMPLA": "pmos", "XMPLB": "pmos",
    "XRA": "rhigh", "XRB": "rhigh",
    "XMSCA": "nmos", "XMSCB": "nmos",
    "XMSA": "nmos", "XMSB": "nmos",
}
PTAP_DEPTH = 780
NTAP_DEPTH = 1000  # nBuLay under an ntap1 must be 1 um wide (NBL.a)
WELL_EDGE = 720  # ptap to ntap across the NWell edge: NW.f, and nBuLay to P+ Activ (NBL.f)


def check_roles(cell):
    missing = [name for name in ROLES if name not in cell.devices]
    if missing:
        raise tech.LayoutError(f"{cell.name} lacks {', '.join(missing)}; the floorplan has a place for each of {', '.join(ROLES)}")
    extra = [name for name in cell.devices if name not in ROLES]
    if extra:
        raise tech.LayoutError(f"{cell.name} has {', '.join(extra)}, which the floorplan has no place for")
    for name, kind in ROLES.items():
        if cell.devices[name].kind != kind:
            raise tech.LayoutError(f"{name} is {cell.devices[name].model}, where the floorplan expects {kind}")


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


def matched(devices):
    first = devices[0]
    for other in devices[1:]:
        if (other.w, other.l, other.ng) != (first.w, first.l, first.ng):
            raise tech.LayoutError(f"{first.name} and {other.name} are matched in the layout but sized differently in the schematic")


# ROWS

def quad_rows(cell, tie):
    """Two rows of the quad, the second reversed, so that each device's centroid lies at the centre of the array."""
    devices = [cell.devices[name] for name in ("XM1", "XM2", "XM3", "XM4")]
    matched(devices)
    first = devices[0]
    width = finger_width(first, 2 * first.ng)
    order = [finger(device) for device in devices] * first.ng
    rows = []
    for name, fingers, flip in (("quad_low", order, True), ("quad_high", order[::-1], False)):
        ends = [dummy(first.kind, first.l, width, tie), dummy(first.kind, first.l, width, tie)]
        ends[1].mirror = True
        rows.append(Row(name, [ends[0], Block(first.kind, first.l, width, fingers), ends[1]], flip=flip))
    return rows


def load_rows(a, b):
    """Interdigitated loads, ABBA in one row and BAAB in the other."""
    matched([a, b])
    count = a.ng if a.ng > 1 else 2
    width = finger_width(a, count)
    first = [x for x, _ in zip(cycle((a, b, b, a)), range(count))]
    second = [b if x is a else a for x in first]
    return [Row("loads_low", [Block(a.kind, a.l, width, [finger(x) for x in first])], flip=True),
            Row("loads_high", [Block(a.kind, a.l, width, [finger(x) for x in second])])]


def pair_row(name, a, b, inner=()):
    """A mirrored pair, with further pairs inside it: a ... inner ... b."""
    matched([a, b])
    blocks = [block(a)] + [block(x) for x, _ in inner] + [block(y, mirror=True) for _, y in reversed(inner)] + [block(b, mirror=True)]
    return Row(name, blocks)


def resistor_lines(cell, tie):
    a, b = cell.devices["XRA"], cell.devices["XRB"]
    matched([a, b])

    def spare(mirror):
        return Resistor("", tie, tie, a.w, a.l, mirror)

    active = [Resistor(a.name, a.nets["plus"], a.nets["minus"], a.w, a.l),
              Resistor(b.name, b.nets["plus"], b.nets["minus"], b.w, b.l, mirror=True)]
    return Resistors("resistors", [[spare(False), spare(True)], active, [spare(False), spare(True)]])


def floorplan(cell):
    check_roles(cell)
    d = cell.devices
    vss, vdd = d["XM1"].nets["b"], d["XMPLA"].nets["b"]
    for name, device in d.items():
        body = device.nets.get("b", device.nets.get("bulk"))
        wanted = vdd if device.kind == "pmos" else vss
        if body != wanted:
            raise tech.LayoutError(f"{name} has its body on {body}, but every {device.kind} body here is tied to {wanted}")

    sinks = Row("sinks", [block(d["XMSCA"]), block(d["XMSA"]), block(d["XMT"]), block(d["XMSB"], mirror=True), block(d["XMSCB"], mirror=True)])
    matched([d["XMSCA"], d["XMSCB"]])
    matched([d["XMSA"], d["XMSB"]])
    items = [
        Rail("ptap_low", "ptap1", vss, PTAP_DEPTH),
        sinks,
        *quad_rows(cell, vss),
        pair_row("cascodes", d["XMCA"], d["XMCB"]),
        resistor_lines(cell, vss),
        Rail("ptap_mid", "ptap1", vss, PTAP_DEPTH),
        Rail("ntap_low", "ntap1", vdd, NTAP_DEPTH),
        pair_row("pmos_cascodes", d["XMPCA"], d["XMPCB"]),
        *load_rows(d["XMPLA"], d["XMPLB"]),
        Rail("ntap_high", "ntap1", vdd, NTAP_DEPTH),
    ]

    def sides(a, b, terminal):
        return d[a].nets[terminal], d[b].nets[terminal]

    # Pairs of riser columns, from the centre outwards. Each resistor's far end must lie outside its near end.
    pairs = [sides("XMCA", "XMCB", "s"), sides("XRA", "XRB", "minus"), sides("XMCA", "XMCB", "d"),
             sides("XMSA", "XMSB", "d"), sides("XMPLA", "XMPLB", "d"), sides("XRA", "XRB", "plus")]
    centre = [d["XM1"].nets["s"], d["XMPLA"].nets["g"]]
    return Floorplan(cell.name, items, {vss: 1, vdd: 1}, pairs, centre,
                     wells=[("ntap_low", "ntap_high")], gaps={"ntap_low": WELL_EDGE})


def generate(netlist, out):
    cell = read(netlist, CELL)
    plan = floorplan(cell)
    canvas = plan.build()
    probed = [cell.devices["XM1"].nets["s"], cell.devices["XRA"].nets["minus"], cell.devices["XRB"].nets["minus"]]
    plan.write_labels(canvas, list(cell.ports) + [net for net in probed if net not in cell.ports])
    tech.write_gds(canvas.design, out)
    return plan.cell_width, plan.height


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Draw the {CELL} layout from its schematic")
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

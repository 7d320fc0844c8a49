import dataclasses
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import filter, files, ladder, model, netlist, prewarp, spec
from . import kit as kits
from . import transconductor as tc
from .kit import KIT

RECORD = Path("design") / "xquad_sizing.toml"
ORDER_LIMIT = 60  # orders searched for the largest one the cells leave room for


class DesignError(ValueError):
    pass


@dataclass
class Design:
    spec: spec.FilterSpec
    sizing: tc.Sizing
    predictions: dict  # corner: model.Prediction
    warp: object
    rows: list
    texts: dict  # path below the output folder: text


def default_output(chosen):
    """The checkout for the project's own specification, build/NAME for any other."""
    if Path(chosen.path).resolve() == spec.DEFAULT.resolve():
        return kits.ROOT
    return kits.ROOT / "build" / chosen.name


# NODE FILL

def fill(chosen, cell):
    """Share of every ideal node capacitor that the cells' own capacitance takes."""
    _, gm_network, _, _ = filter.network(chosen)
    own = prewarp.parasitics(gm_network, cell)
    return {node: own[node] / value for node, value in gm_network.capacitors.items()}


def check_fill(chosen, prediction):
    """Refuse an order or fc whose node capacitors the cells would fill past the limit."""
    cell = filter.network_cell(prediction, chosen.fc)
    found = fill(chosen, cell)
    node = max(found, key=found.get)
    if found[node] <= prewarp.FILL_MAX:
        return found

    largest = 0
    for order in range(1, ORDER_LIMIT + 1):
        if max(fill(dataclasses.replace(chosen, order=order), cell).values()) > prewarp.FILL_MAX:
            break
        largest = order
    _, gm_network, _, _ = filter.network(chosen)
    own = prewarp.parasitics(gm_network, cell)[node]
    orders = f"orders up to {largest} fit" if largest else "no order fits"
    raise DesignError(
        f"order {chosen.order} at gm {chosen.gm * 1e6:.3g} uA/V and fc {filter.engineering(chosen.fc, 'Hz')}: the cells' own "
        f"{own * 1e15:.0f} fF fill node {node} to {found[node]:.0%} of its {gm_network.capacitors[node] * 1e15:.0f} fF, "
        f"above the two thirds they may take, so {orders}, or fc up to "
        f"{filter.engineering(chosen.fc * prewarp.FILL_MAX / found[node], 'Hz')} at this order")


# STEPS

def run(chosen, *, kit=KIT, jobs=4):
    """Every step from the device fit to the netlist, handing results on in memory; nothing is written."""
    corners = kits.corners()
    with tempfile.TemporaryDirectory(prefix="lavgyro-design-") as workdir:
        nmos, shift = tc.fit_inputs(corners, workdir, kit=kit, jobs=jobs)
    tc.window(nmos, shift, corners, gm=chosen.gm, fc=chosen.fc).check()
    sizing = tc.size(nmos, shift, corners, gm=chosen.gm, fc=chosen.fc)

    predictions = model.cells(sizing, nmos, kit=kit, jobs=jobs)
    check_fill(chosen, predictions["tt"])
    warp, rows = filter.corner_rows(chosen, predictions)

    texts = tc.files(sizing)
    placed = Path("design") / f"{chosen.name}_capacitors.spice"
    texts[placed] = filter.capacitors_file(chosen, warp)
    texts[netlist.OUTPUT] = netlist.record_netlist(texts[RECORD], RECORD.as_posix())

    # the block takes the placed values as the capacitors file prints them, so a bench that includes
    # that file and the netlist see the same capacitors
    _, gm_network, _, _ = filter.network(chosen)
    texts[ladder.output(chosen.name)] = ladder.netlist(
        chosen.name, gm_network, ladder.placed(texts[placed], placed.as_posix()), texts[netlist.OUTPUT],
        kits.shown(chosen.path))
    return Design(spec=chosen, sizing=sizing, predictions=predictions, warp=warp, rows=rows, texts=texts)


def write(found, out):
    return files.write_all(out, found.texts)


def model_predictions(corner_names, vb=None, *, kit=KIT, jobs=4):
    """The model of the tool's own sizing at the named corners, with the sizing that made it."""
    corners = kits.corners()
    for name in corner_names:
        kits.corner(name)
    model.checked_vb(vb)
    with tempfile.TemporaryDirectory(prefix="lavgyro-model-") as workdir:
        nmos, shift = tc.fit_inputs(corners, workdir, kit=kit, jobs=jobs)
    sizing = tc.size(nmos, shift, corners)
    return sizing, model.cells(sizing, nmos, corner_names, vb, kit=kit, jobs=jobs)

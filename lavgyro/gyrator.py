import math
import numbers
from dataclasses import dataclass

from .scaling import Scaled


class GyratorError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    source: str | int  # node that drives the cell's input, or "in" for the filter input
    node: int  # node its output current flows into
    sign: int  # +1 or -1, a crossing of the differential pair


@dataclass(frozen=True)
class Network:
    nodes: int
    cells: list[Cell]
    capacitors: dict[int, float]  # F per node

    def cells_on(self, node):
        if not 1 <= node <= self.nodes:
            raise GyratorError(f"node {node} is outside 1..{self.nodes}")
        return [cell for cell in self.cells if cell.node == node]


# CELLS

def _coupling(source, node, nodes):
    joint = "-" if nodes >= 10 else ""  # "9-10", not "910"
    sign = 1 if source < node else -1
    return Cell(name=f"{source}{joint}{node}", source=source, node=node, sign=sign)


def cells(nodes):
    """Input and source resistor on node 1, a gyrator pair between neighbours, the load on the last node."""
    found = []
    for node in range(1, nodes + 1):
        if node == 1:
            found += [Cell("in", "in", 1, 1), Cell("s", 1, 1, -1)]
        else:
            found.append(_coupling(node - 1, node, nodes))
        if node < nodes:
            found.append(_coupling(node + 1, node, nodes))
        else:
            found.append(Cell("L", nodes, nodes, -1))
    return found


# SUBSTITUTION

def _checked_ladder(scaled):
    if not scaled:
        raise GyratorError("no scaled elements to substitute")
    for position, item in enumerate(scaled, start=1):
        if not isinstance(item, Scaled):
            raise GyratorError(f"item {position} is {type(item).__name__}, not a scaled element")
        element = item.element
        kind = "C" if position % 2 else "L"
        if element.position != position:
            raise GyratorError(f"{element.name} sits at position {element.position} where {position} belongs")
        if element.kind != kind or element.name != f"{kind}{position}":
            raise GyratorError(f"position {position} needs {kind}{position}, not {element.name} ({element.kind!r})")
        if not math.isfinite(item.value) or item.value <= 0:
            raise GyratorError(f"{element.name} has value {item.value!r}")


def substitute(scaled, gm):
    """gm-C network of a scaled ladder, every cell at transconductance gm."""
    if isinstance(gm, bool) or not isinstance(gm, numbers.Real) or not math.isfinite(gm) or gm <= 0:
        raise GyratorError(f"gm must be positive and finite, not {gm!r}")
    _checked_ladder(scaled)

    # A gyrated inductor takes gm from the caller, not 1/Sz, so a swap of Sz and Sf in the scaling step
    # moves C2 and C4 instead of cancelling in the product Sz*Sf.
    capacitors = {}
    for item in scaled:
        if item.element.kind == "L":
            capacitors[item.element.position] = item.value * gm**2
        else:
            capacitors[item.element.position] = item.value

    return Network(nodes=len(scaled), cells=cells(len(scaled)), capacitors=capacitors)

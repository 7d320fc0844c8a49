import math
import re
from dataclasses import dataclass
from pathlib import Path

from .kit import ROOT, read_toml, shown
from .network import ORDER_MAX, SPAN_DECADES

DEFAULT = ROOT / "specs" / "lpf5.toml"
FAMILIES = ("butterworth",)
CELLS = ("xquad",)
REQUIRED = ("name", "family", "order", "fc_hz", "gm_ua_v")
OPTIONAL = ("cell", "ro_mohm")
PAPER = ("corner_khz", "factor")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")  # used in file names and SPICE parameters


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class FilterSpec:
    name: str
    family: str
    order: int
    fc: float  # Hz
    gm: float  # A/V
    cell: str | None
    ro: float | None  # ohm of an ideal cell, where no real cell is named
    paper: dict  # figures of a reference to print beside the tool's
    path: Path


def _positive(table, key, where, group="filter"):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {group}.{key} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SpecError(f"{where}: {group}.{key} = {value!r} must be positive")
    return float(value)


def _text(table, key, choices, where):
    value = table[key]
    if not isinstance(value, str):
        raise SpecError(f"{where}: filter.{key} = {value!r} is not a string")
    if choices and value not in choices:
        raise SpecError(f"{where}: filter.{key} = {value!r} is not one of {', '.join(choices)}")
    return value


def load(path=DEFAULT):
    """Filter specification, every key checked before anything is computed."""
    where = shown(path)
    document = read_toml(path, SpecError)

    unknown = sorted(set(document) - {"filter", "paper"})
    if unknown:
        raise SpecError(f"{where}: unknown key {', '.join(unknown)}")
    table = document.get("filter")
    if not isinstance(table, dict):
        raise SpecError(f"{where}: no [filter] table")
    unknown = sorted(set(table) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise SpecError(f"{where}: unknown key {', '.join(f'filter.{key}' for key in unknown)}")
    for key in REQUIRED:
        if key not in table:
            raise SpecError(f"{where}: filter.{key} is missing")

    order = table["order"]
    if isinstance(order, bool) or not isinstance(order, int):
        raise SpecError(f"{where}: filter.order = {order!r} is not a whole number")
    if not 1 <= order <= ORDER_MAX:
        raise SpecError(f"{where}: filter.order = {order} lies outside 1 to {ORDER_MAX}, the orders whose response "
                        f"the nodal analysis holds {SPAN_DECADES} decades above fc in double precision")

    paper = document.get("paper", {})
    if not isinstance(paper, dict):
        raise SpecError(f"{where}: paper is not a table")
    unknown = sorted(set(paper) - set(PAPER))
    if unknown:
        raise SpecError(f"{where}: unknown key {', '.join(f'paper.{key}' for key in unknown)}")
    for key in paper:
        _positive(paper, key, where, group="paper")
    if "cell" in table and "ro_mohm" in table:
        raise SpecError(f"{where}: filter.cell and filter.ro_mohm exclude each other")

    name = _text(table, "name", (), where)
    if not NAME.fullmatch(name):
        raise SpecError(f"{where}: filter.name = {name!r} must be a letter followed by letters, digits or "
                        f"underscores, because it names the output folder and files")

    return FilterSpec(
        name=name,
        family=_text(table, "family", FAMILIES, where),
        order=order,
        fc=_positive(table, "fc_hz", where),
        gm=_positive(table, "gm_ua_v", where) * 1e-6,
        cell=_text(table, "cell", CELLS, where) if "cell" in table else None,
        ro=_positive(table, "ro_mohm", where) * 1e6 if "ro_mohm" in table else None,
        paper={key: float(value) for key, value in paper.items()},
        path=Path(path),
    )

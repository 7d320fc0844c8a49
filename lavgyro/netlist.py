import math
import tomllib
from decimal import Decimal
from pathlib import Path

import jinja2

from .kit import ROOT, read_toml, shown
from .spice import render

RECORD = ROOT / "design" / "xquad_sizing.toml"
TEMPLATE = "xquad.spice.j2"
CELL = "xquad"
OUTPUT = Path("cells") / "xquad.spice"  # below the output root

PORTS = ("inp", "inn", "outp", "outn", "vcmfb", "vload", "vtail", "vcasn", "vcasp", "vtune", "vcast", "vdd", "vss")
MOS = ("quad", "tail", "ncas", "pcas", "load", "ctl", "ctlcas", "sinkcas", "sink")
RESISTORS = ("shift",)
MOS_KEYS = ("w_um", "l_um", "ng")
RESISTOR_KEYS = ("device", "w_um", "l_um", "gate_segments", "segments")
RESISTOR_DEVICES = ("rhigh", "rppd")


class NetlistError(ValueError):
    pass


def _micron(value):
    # the record's decimal text, not a product of floats, so 0.7 prints as 0.7u
    return format(Decimal(repr(float(value))).normalize(), "f") + "u"


# RECORD

def _table(record, key, where):
    value = record.get(key)
    if value is None:
        raise NetlistError(f"{where}: no [{key}] group")
    if not isinstance(value, dict):
        raise NetlistError(f"{where}: {key} is not a table")
    return value


def _keys(group, expected, name, where):
    unknown = sorted(set(group) - set(expected))
    if unknown:
        raise NetlistError(f"{where}: unknown key {', '.join(f'{name}.{key}' for key in unknown)}")
    for key in expected:
        if key not in group:
            raise NetlistError(f"{where}: {name}.{key} is missing")


def _size(group, key, name, where):
    value = group[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NetlistError(f"{where}: {name}.{key} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"{where}: {name}.{key} = {value!r} is not a positive size")
    return _micron(value)


def _fingers(group, key, name, where):
    value = group[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise NetlistError(f"{where}: {name}.{key} = {value!r} is not a positive integer")
    return value


def _cell(record, where):
    cell = _table(record, "cell", where)
    _keys(cell, ("name", "ports"), "cell", where)
    if cell["name"] != CELL:
        raise NetlistError(f"{where}: cell.name = {cell['name']!r}, the template draws {CELL!r}")

    ports = cell["ports"]
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise NetlistError(f"{where}: cell.ports is not a list of net names")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise NetlistError(f"{where}: cell.ports repeats {', '.join(repeated)}")
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise NetlistError(f"{where}: cell.ports lacks {', '.join(missing)}")
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise NetlistError(f"{where}: cell.ports names {', '.join(unknown)}, which {CELL} does not connect")
    return {"name": cell["name"], "ports": ports}


def _groups(record, kind, names, keys, where):
    table = _table(record, kind, where)
    _keys(table, names, kind, where)
    sizes = {}
    for name in names:
        group = table[name]
        label = f"{kind}.{name}"
        if not isinstance(group, dict):
            raise NetlistError(f"{where}: {label} is not a table")
        _keys(group, keys, label, where)
        sizes[name] = {"w": _size(group, "w_um", label, where), "l": _size(group, "l_um", label, where)}
        if "ng" in keys:
            sizes[name]["ng"] = _fingers(group, "ng", label, where)
        for count in ("gate_segments", "segments"):
            if count in keys:
                sizes[name][count] = _fingers(group, count, label, where)
        if "device" in keys:
            if group["device"] not in RESISTOR_DEVICES:
                raise NetlistError(f"{where}: {label}.device = {group['device']!r} is not one of "
                                   f"{', '.join(RESISTOR_DEVICES)}")
            sizes[name]["device"] = group["device"]
    return sizes


def read_sizing(path=RECORD):
    """Sizing record of the cell, checked and with every size as SPICE text."""
    return checked_sizing(read_toml(path, NetlistError), shown(path))


def checked_sizing(record, where):
    unknown = sorted(set(record) - {"cell", "device", "resistor"})
    if unknown:
        raise NetlistError(f"{where}: unknown key {', '.join(unknown)}")

    return {
        "cell": _cell(record, where),
        "device": _groups(record, "device", MOS, MOS_KEYS, where),
        "resistor": _groups(record, "resistor", RESISTORS, RESISTOR_KEYS, where),
    }


# NETLIST

def cell_netlist(path=RECORD, label=None):
    return _render(read_sizing(path), label or shown(path))


def record_netlist(text, label):
    """The cell from the text of a sizing record that a run holds in memory, named as label."""
    try:
        record = tomllib.loads(text)
    except tomllib.TOMLDecodeError as reason:
        raise NetlistError(f"{label}: not valid TOML: {reason}") from None
    return _render(checked_sizing(record, label), label)


def _render(sizing, label):
    try:
        return render(TEMPLATE, source=label, **sizing)
    except jinja2.UndefinedError as error:
        raise NetlistError(f"{TEMPLATE}: {error}") from None

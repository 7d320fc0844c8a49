#!/usr/bin/env python3
import importlib.util
import math
import os
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).absolute().parent
LIMITS = HERE.parent / "signoff" / "lpf5.limits.toml"
LOG = "run.log"
FOURIER = "lpf5_fourier.txt"
VB = "lpf5_vb.txt"
CM = "lpf5_cm.txt"
CELLS = ("xin", "xs", "x21", "x12", "x32", "x23", "x43", "x34", "x54", "x45", "xl")
NODES = 5
ROWS = ("fc", "vb_range", "stopband", "passband", "hd3")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

_spec = importlib.util.spec_from_file_location("xquad_hd3", HERE / "xquad_hd3.py")
xquad_hd3 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(xquad_hd3)


class PostError(ValueError):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise PostError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise PostError(f"{what} is not finite: {word!r}")
    return value


# FIGURES OF THE DECK

def figures(text, names):
    """The named figures echoed as 'name = value' in the deck's log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise PostError(f"{name} is printed more than once")
        found[name] = number(match.group(2), name)
    missing = [name for name in names if name not in found]
    if missing:
        raise PostError(f"no {', '.join(missing)} in the log")
    return found


# VB MARGIN

def vb_margin(text):
    """(least margin in mV to the nearer end of the stated range, VB of that cell, the cell)."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise PostError(f"unparsed line in the VB file: {line.strip()!r}")
        name, word = words
        if name not in ("vb_min", "vb_max", *CELLS):
            raise PostError(f"unknown name in the VB file: {name!r}")
        if name in values:
            raise PostError(f"{name} appears twice in the VB file")
        values[name] = number(word, f"VB file entry {name}")
    missing = [name for name in ("vb_min", "vb_max", *CELLS) if name not in values]
    if missing:
        raise PostError(f"the VB file lacks {', '.join(missing)}")
    low, high = values["vb_min"], values["vb_max"]
    if low >= high:
        raise PostError(f"the stated VB range is empty ({low} to {high} V)")
    margins = {cell: 1000 * min(values[cell] - low, high - values[cell]) for cell in CELLS}
    cell = min(CELLS, key=margins.get)
    return margins[cell], values[cell], cell


# COMMON-MODE STEP

def waveform(text):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise PostError("the waveform file is empty")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise PostError(f"a waveform row has {len(words)} columns for {len(names)} names: {line.strip()!r}")
        rows.append([number(word, "waveform sample") for word in words])
    if len(rows) < 3:
        raise PostError(f"the waveform has {len(rows)} rows, too few for a step")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def overshoot(reference, trace):
    """Overshoot in percent of the settled change, taken from the last sample before the reference moves."""
    total = reference[-1] - reference[0]
    if total == 0:
        raise PostError("vcm does not step in the waveform")
    start = next(index for index, value in enumerate(reference) if abs(value - reference[0]) > 0.01 * abs(total)) - 1
    change = trace[-1] - trace[start]
    if change == 0:
        raise PostError("a node's common mode does not move with vcm")
    # The last sample counts as +0, so a node that never passes its end gives 0 and never -0.
    past = [(value - trace[-1]) if change > 0 else (trace[-1] - value) for value in trace[start:]]
    return 100 * max(past) / abs(change)


def cm_overshoots(text):
    columns = waveform(text)
    names = ["v(vcm)", *(f"cm{node}" for node in range(1, NODES + 1))]
    missing = [name for name in names if name not in columns]
    if missing:
        raise PostError(f"the waveform file lacks {', '.join(missing)}")
    return [overshoot(columns["v(vcm)"], columns[f"cm{node}"]) for node in range(1, NODES + 1)]


# ROWS

def limits(path):
    """{row: (figure, min, max)} for the rows that rows_met covers."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path}: {error}") from None
    rows = {row.get("name"): row for row in table.get("spec", [])}
    found = {}
    for name in ROWS:
        if name not in rows:
            raise PostError(f"{path} has no row {name}")
        row = rows[name]
        figure = str(row.get("figure", "")).partition(".")[2]
        if not figure:
            raise PostError(f"row {name} in {path} names no figure")
        bounds = []
        for key in ("min", "max"):
            value = row.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
                raise PostError(f"row {name} in {path} has a {key} that is not a number: {value!r}")
            bounds.append(value)
        if bounds == [None, None]:
            raise PostError(f"row {name} in {path} has no min or max")
        found[name] = (figure, *bounds)
    return found


def rows_met(values, table):
    for name, (figure, low, high) in table.items():
        if figure not in values:
            raise PostError(f"row {name} needs {figure}, which is not measured")
        value = values[figure]
        if low is not None and value < low or high is not None and value > high:
            return 0
    return 1


# MAIN

def report(folder, limits_path=LIMITS):
    """Printed lines of the post, as (name, text) pairs."""
    folder = Path(folder)
    table = limits(limits_path)
    deck_names = sorted({figure for figure, _, _ in table.values()} - {"hd3_dbc", "vb_margin_mv"})
    values = figures((folder / LOG).read_text(), deck_names)
    hd3 = xquad_hd3.hd3_dbc((folder / FOURIER).read_text())
    margin, vb, _ = vb_margin((folder / VB).read_text())
    shoots = cm_overshoots((folder / CM).read_text())

    # The rows are judged on the figures as printed, so rows_met agrees with signoff's own rows.
    lines = [("hd3_dbc", f"{hd3:.2f}"), ("vb_v", f"{vb:.4f}"), ("vb_margin_mv", f"{margin:.2f}")]
    lines += [(f"cm{node}_overshoot_pct", f"{value:.2f}") for node, value in enumerate(shoots, start=1)]
    lines.append(("cm_overshoot_pct", f"{max(shoots):.2f}"))
    values |= {name: float(text) for name, text in lines}
    lines.append(("rows_met", str(rows_met(values, table))))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    limits_path = Path(argv[1]) if len(argv) > 1 else LIMITS
    try:
        lines = report(folder, limits_path)
    except OSError as error:
        print(f"lpf5_post: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except (PostError, xquad_hd3.FourierError) as error:
        print(f"lpf5_post: {folder}: {error}", file=sys.stderr)
        return 1
    for name, text in lines:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import cmath
import math
import os
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).absolute().parent
LIMITS = HERE.parent / "signoff" / "lpf5.limits.toml"
LOG = "run.log"
TONE = "lpf5_tone.txt"
KICK = "lpf5_kick.txt"
VB = "lpf5_vb.txt"
CM = "lpf5_cm.txt"
CELLS = ("xin", "xs", "x21", "x12", "x32", "x23", "x43", "x34", "x54", "x45", "xl")
NODES = 5
ROWS = ("fc", "vb_range", "stopband", "passband", "hd3")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# tone and kick of the deck
TONE_PERIOD = 10e-6
KICK_AT = 0.5e-6
FIRST_WINDOW = (0.0, 1e-6)
LATE_WINDOW = (2e-6, 4e-6)

# Settling. No node's swing grows by more than 0.03 % between the last two periods at the
# schematic's corners, so a growth counts only beyond 0.5 % and 1 uV, which still catches the
# 2.2 % a period of the mode that grows at rest.
FUNDAMENTAL_STEP_DB = 0.05
SWING_GROWTH = 0.005
SWING_FLOOR_MV = 0.001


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
    if len(set(names)) != len(names):
        raise PostError(f"the waveform names a column twice: {lines[0].strip()!r}")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def columns_of(text, names, what):
    columns = waveform(text)
    missing = [name for name in names if name not in columns]
    if missing:
        raise PostError(f"the {what} waveform lacks {', '.join(missing)}")
    return columns


def time_step(time, what):
    """Step of a linearized time axis, which must be uniform."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise PostError(f"the {what} waveform does not run forward in time")
    for earlier, later in zip(time, time[1:]):
        if abs(later - earlier - step) > 1e-3 * step:
            raise PostError(f"the {what} waveform is not on a uniform time step near {earlier:.6g} s")
    return step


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


# SETTLED TONE

def harmonic(samples, number):
    """Amplitude of one harmonic over a whole period of equally spaced samples."""
    count = len(samples)
    total = sum(value * cmath.exp(-2j * math.pi * number * index / count) for index, value in enumerate(samples))
    return 2 * abs(total) / count


def tone(text):
    """Figures of the last two tone periods: {'last': {...}, 'previous': {...}}, each with hd3_dbc, the
    output fundamental in V, the gain and each node's common-mode swing in mVpp."""
    names = ["time", "vin", "vout", *(f"cm{node}" for node in range(1, NODES + 1))]
    columns = columns_of(text, names, "tone")
    step = time_step(columns["time"], "tone")
    count = round(TONE_PERIOD / step)
    if count < 8 or abs(count * step - TONE_PERIOD) > 1e-3 * step:
        raise PostError(f"the tone waveform's step of {step:.6g} s does not divide the tone period")
    if len(columns["time"]) < 2 * count + 1:
        raise PostError(f"the tone waveform spans {columns['time'][-1] - columns['time'][0]:.6g} s, less than two tone periods")
    periods = {}
    end = len(columns["time"]) - 1
    for name, start in (("previous", end - 2 * count), ("last", end - count)):
        part = {key: values[start:start + count] for key, values in columns.items()}
        fundamental = harmonic(part["vout"], 1)
        third = harmonic(part["vout"], 3)
        drive = harmonic(part["vin"], 1)
        if fundamental == 0 or drive == 0:
            raise PostError("the tone has no fundamental at the input or the output")
        if third < 1e-12 * fundamental:
            raise PostError("the output has no third harmonic above -240 dBc, so the transient did not run as meant")
        swings = [1000 * (max(part[f"cm{node}"]) - min(part[f"cm{node}"])) for node in range(1, NODES + 1)]
        if 0 in swings:
            raise PostError(f"node {swings.index(0) + 1}'s common mode does not move during the tone")
        periods[name] = {
            "hd3_dbc": 20 * math.log10(third / fundamental),
            "fundamental_v": fundamental,
            "gain": fundamental / drive,
            "swing_mvpp": swings,
        }
    return periods


def settled(periods):
    """1 when the fundamental holds within 0.05 dB and no node's swing grows between the last two periods."""
    last, previous = periods["last"], periods["previous"]
    fundamental_step = 20 * math.log10(last["fundamental_v"] / previous["fundamental_v"])
    if abs(fundamental_step) > FUNDAMENTAL_STEP_DB:
        return 0
    for now, before in zip(last["swing_mvpp"], previous["swing_mvpp"]):
        if now > before * (1 + SWING_GROWTH) + SWING_FLOOR_MV:
            return 0
    return 1


# KICK AT REST

def detrended_swing(time, values):
    """Peak-to-peak of the samples less their straight line, fitted by least squares over time. Each
    sample weighs half the span to its neighbours, so the dense steps that ngspice takes at the kick
    do not pull the line."""
    weights = [(later - earlier) / 2 for earlier, later in zip([time[0], *time], [*time[1:], time[-1]])]
    total = sum(weights)
    mean_time = sum(weight * moment for weight, moment in zip(weights, time)) / total
    mean_value = sum(weight * value for weight, value in zip(weights, values)) / total
    spread = sum(weight * (moment - mean_time) ** 2 for weight, moment in zip(weights, time))
    slope = sum(weight * (moment - mean_time) * (value - mean_value)
                for weight, moment, value in zip(weights, time, values)) / spread
    residual = [value - mean_value - slope * (moment - mean_time) for moment, value in zip(time, values)]
    return max(residual) - min(residual)


def window(columns, name, bounds):
    start, stop = KICK_AT + bounds[0], KICK_AT + bounds[1]
    picked = [(moment, value) for moment, value in zip(columns["time"], columns[name])
              if start - 1e-12 <= moment <= stop + 1e-12]
    if len(picked) < 3:
        raise PostError(f"the kick waveform has too few samples from {start:.6g} to {stop:.6g} s")
    return [moment for moment, _ in picked], [value for _, value in picked]


def ring(text):
    """(ratio, late swing of each node in mVpp, node 3's first swing in mVpp) of the kick at rest, read on
    the simulator's own time points."""
    names = ["time", *(f"cm{node}" for node in range(1, NODES + 1))]
    columns = columns_of(text, names, "kick")
    time = columns["time"]
    for earlier, later in zip(time, time[1:]):
        if later <= earlier:
            raise PostError(f"the kick waveform does not run forward in time near {earlier:.6g} s")
    if time[0] > KICK_AT or time[-1] < KICK_AT + LATE_WINDOW[1] - 1e-12:
        raise PostError(f"the kick waveform does not span {KICK_AT:.6g} to {KICK_AT + LATE_WINDOW[1]:.6g} s")
    first = 1000 * detrended_swing(*window(columns, "cm3", FIRST_WINDOW))
    if first < 0.001:
        raise PostError(f"node 3 moves less than 1 uV after the kick ({first:.3g} mVpp)")
    late = [1000 * detrended_swing(*window(columns, f"cm{node}", LATE_WINDOW)) for node in range(1, NODES + 1)]
    return max(late) / first, late, first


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

def fixed(value, digits):
    """value with the given decimals, and 0 for a value that rounds to minus zero."""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def report(folder, limits_path=LIMITS):
    """Printed lines of the post, as (name, text) pairs."""
    folder = Path(folder)
    table = limits(limits_path)
    deck_names = sorted({figure for figure, _, _ in table.values()} - {"hd3_dbc", "vb_margin_mv"} | {"gain_100k"})
    values = figures((folder / LOG).read_text(), deck_names)
    periods = tone((folder / TONE).read_text())
    ratio, late, first = ring((folder / KICK).read_text())
    margin, vb, _ = vb_margin((folder / VB).read_text())
    shoots = cm_overshoots((folder / CM).read_text())
    if values["gain_100k"] <= 0:
        raise PostError(f"the small-signal gain at 100 kHz is not positive: {values['gain_100k']}")

    # The rows are judged on the figures as printed, so rows_met agrees with signoff's own rows.
    last, previous = periods["last"], periods["previous"]
    swings = last["swing_mvpp"]
    growth = max(100 * (now / before - 1) for now, before in zip(swings, previous["swing_mvpp"]))
    lines = [("hd3_dbc", fixed(last["hd3_dbc"], 2)),
             ("fundamental_mv", fixed(1000 * last["fundamental_v"], 4)),
             ("fundamental_step_db", fixed(20 * math.log10(last["fundamental_v"] / previous["fundamental_v"]), 4)),
             ("compression_db", fixed(20 * math.log10(values["gain_100k"] / last["gain"]), 4))]
    lines += [(f"cm{node}_swing_mvpp", fixed(value, 4)) for node, value in enumerate(swings, start=1)]
    lines += [("cm_swing_mvpp", fixed(max(swings), 4)), ("cm_swing_growth_pct", fixed(growth, 3)),
              ("settled", str(settled(periods)))]
    lines += [("cm3_kick_mvpp", fixed(first, 4))]
    lines += [(f"cm{node}_ring_mvpp", fixed(value, 4)) for node, value in enumerate(late, start=1)]
    lines += [("cm_ring_ratio", fixed(ratio, 5))]
    lines += [("vb_v", fixed(vb, 4)), ("vb_margin_mv", fixed(margin, 2))]
    lines += [(f"cm{node}_overshoot_pct", fixed(value, 2)) for node, value in enumerate(shoots, start=1)]
    lines.append(("cm_overshoot_pct", fixed(max(shoots), 2)))
    values |= {name: float(text) for name, text in lines}
    met = rows_met(values, table) if values["settled"] == 1 else 0
    lines.append(("rows_met", str(met)))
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
    except PostError as error:
        print(f"lpf5_post: {folder}: {error}", file=sys.stderr)
        return 1
    for name, text in lines:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

HERE = Path(__file__).absolute().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import lpf5_post  # noqa: E402

DECK = HERE / "lpf5_filter.sp"
TUNING = ROOT / "design" / "lpf5_itune.toml"
MERGED = "cells_merged.spice"
RUN = "run.sp"
LOG = "run.log"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation interrupted|aborted|timestep too small", re.IGNORECASE)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class BenchError(RuntimeError):
    pass


def value(text, what):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"{what} is not a number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


# NETLIST

def lines_of(text):
    """Lines with continuations joined."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def merge_fingers(text):
    """The netlist with the MOS fingers that share all four nets, length and model drawn as one device.

    Magic writes every finger of a layout as a device of its own. The bench simulates one device a
    group, with the widths, junction areas and perimeters summed and ng counted, so each drawn
    multi-finger device gets the kit's ng-finger model, as on the schematic. That model's outer
    fringe capacitance falls as 1/ng (cfrw), so its figures differ from a simulation of the fingers
    one by one. Source and drain may be swapped between fingers, since the device is symmetric."""
    out, groups, before, after = [], None, 0, 0
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if groups is not None:
                raise BenchError(f"a .subckt inside another: {line.strip()}")
            groups = OrderedDict()
            out.append(line)
            continue
        if head == ".ends" and groups is not None:
            merged = list(merged_lines(groups))
            out.extend(merged)
            after += len(merged)
            groups = None
            out.append(line)
            continue
        if groups is not None and head.startswith("x") and len(words) > 5 and words[5].lower().startswith(("sg13_lv_nmos", "sg13_lv_pmos")):
            settings = {}
            for word in words[6:]:
                key, sign, text_value = word.partition("=")
                if not sign:
                    raise BenchError(f"unparsed setting {word!r} of {words[0]}")
                settings[key.lower()] = text_value
            if value(settings.get("m", "1"), f"m of {words[0]}") != 1:
                raise BenchError(f"{words[0]} has m={settings['m']}; the bench merges fingers, not multipliers")
            for key in ("w", "l"):
                if key not in settings:
                    raise BenchError(f"{words[0]} has no {key}")
            drain, gate, source, body, model = words[1:6]
            rest = tuple(sorted((key, text_value) for key, text_value in settings.items() if key not in SUMMED + ("ng",)))
            key = (model.lower(), gate, body, frozenset((drain, source)), rest)
            groups.setdefault(key, []).append((words[0], drain, source, settings))
            before += 1
            continue
        out.append(line)
    if groups is not None:
        raise BenchError("a .subckt has no .ends")
    return "\n".join(out) + "\n", before, after


def merged_lines(groups):
    for (model, gate, body, _, rest), members in groups.items():
        name, drain, source, first = members[0]
        settings = dict(rest)
        for key in SUMMED:
            # a finger drawn the other way round has its drain figures on the merged source
            present = [member[3].get(key if member[1] == drain else SWAPPED.get(key, key)) for member in members]
            if any(text is not None for text in present) and None in present:
                raise BenchError(f"{name} and its parallel fingers do not all give {key}")
            if present and None not in present:
                settings[key] = f"{sum(value(text, key) for text in present):.6g}"
        settings["ng"] = str(sum(int(value(member[3].get("ng", "1"), "ng")) for member in members))
        words = [name, drain, gate, source, body, model] + [f"{key}={text}" for key, text in settings.items()]
        yield " ".join(words)


def flat(text):
    """Whether the filter is one flat subcircuit, as extracted, or built of the project's cells."""
    return not re.search(r"^\s*\.subckt\s+xquad\b", text, re.IGNORECASE | re.MULTILINE)


# DECK

def itune_start(corner, path=TUNING):
    """The tool's predicted itune of the corner, where the search starts."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: no predicted itune; run lavgyro design") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    currents = table.get("itune_ua")
    if not isinstance(currents, dict):
        raise BenchError(f"{path} has no [itune_ua] table")
    found = currents.get(corner)
    if found is None:
        raise BenchError(f"{path} predicts no itune for the corner {corner}")
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise BenchError(f"{path}: the itune of {corner} is no positive number: {found!r}")
    return found * 1e-6


def deck(header, netlist, start, hierarchical, text=None):
    """The filter deck with the run's models and netlist, its search starting at the predicted itune."""
    text = DECK.read_text() if text is None else text
    title, _, body = text.partition("\n")
    body, count = re.subn(r"^(\.param\s+itune\s*=\s*)\S+", lambda match: f"{match[1]}{start:.6g}", body, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{DECK.name} sets itune in {count} .param lines, not one")
    body = body.replace("$ROOT", str(ROOT))
    if not hierarchical:
        # an extracted filter is flat, its inner nets named cell_net
        body = body.replace("{$cell}.", "{$cell}_")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


# RUN

def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.match(line)]


def run(folder, header, netlist, corner):
    folder = Path(folder)
    source = Path(netlist).read_text()
    merged, before, after = merge_fingers(source)
    (folder / MERGED).write_text(merged)
    (folder / RUN).write_text(deck(header, folder / MERGED, itune_start(corner), not flat(source)))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / LOG, "w") as log:
        result = subprocess.run(["ngspice", "-b", RUN], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (folder / LOG).read_text(errors="replace")
    found = errors(text)
    if result.returncode or found:
        raise BenchError(f"ngspice failed ({result.returncode}): {'; '.join(found[:3]) or 'see run.log'}")
    names = [match.group(1) for match in map(lpf5_post.FIGURE.match, text.splitlines()) if match]
    figures = lpf5_post.figures(text, list(dict.fromkeys(names)))
    return [(name, f"{number:.6g}") for name, number in figures.items()] + lpf5_post.report(folder) + [
        ("devices_drawn", str(before)), ("devices_simulated", str(after))]


def main():
    try:
        folder, header, netlist, corner = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
    except KeyError as error:
        print(f"lpf5_filter: {error.args[0]} is not set; signoff sets it for a bench command", file=sys.stderr)
        return 1
    try:
        lines = run(folder, header, netlist, corner)
    except (BenchError, lpf5_post.PostError) as error:
        print(f"lpf5_filter: {folder}: {error}", file=sys.stderr)
        return 1
    for name, text in lines:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

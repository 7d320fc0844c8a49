#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

TABLE = "hd3_fourier.txt"
ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class FourierError(ValueError):
    pass


def harmonics(text):
    """Magnitude of each harmonic, keyed by its number."""
    if "Fourier analysis" not in text:
        raise FourierError("no fourier table in the file")
    header = re.search(r"^Harmonic\s+Frequency", text, re.M)
    if not header:
        raise FourierError("the fourier table has no header")
    found = {}
    for line in text[header.start():].splitlines()[1:]:
        if not line.strip() or line.lstrip().startswith("-"):
            continue
        match = ROW.match(line)
        if not match:
            raise FourierError(f"unparsed line in the fourier table: {line.strip()!r}")
        try:
            number, magnitude = int(match.group(1)), float(match.group(3))
        except ValueError:
            raise FourierError(f"unparsed number in the fourier table: {line.strip()!r}") from None
        if not math.isfinite(magnitude):
            raise FourierError(f"harmonic {number} is not a number: {line.strip()!r}")
        found[number] = abs(magnitude)
    return found


def hd3_dbc(text):
    table = harmonics(text)
    for number in (1, 3):
        if number not in table:
            raise FourierError(f"harmonic {number} is missing from the fourier table")
    if table[1] == 0:
        raise FourierError("the fundamental is zero")
    if table[3] == 0:
        raise FourierError("the third harmonic is exactly zero, so the transient did not run as meant")
    return 20 * math.log10(table[3] / table[1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / TABLE
    try:
        value = hd3_dbc(path.read_text())
    except OSError as error:
        print(f"xquad_hd3: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except FourierError as error:
        print(f"xquad_hd3: {path}: {error}", file=sys.stderr)
        return 1
    print(f"hd3_dbc = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

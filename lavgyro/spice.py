import functools
import math
import queue
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit as kits
from .kit import KIT

TEMPLATES = Path(__file__).resolve().parent / "templates"
LOG_LINES = 15

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation interrupted|aborted", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    name: str  # file stem in the run folder
    template: str
    context: dict = field(default_factory=dict)
    columns: tuple = ()  # header of the table the deck writes
    rows: int = 0

    @property
    def output(self):
        return f"{self.name}.txt"


# TEMPLATES

def _number(value):
    return f"{value:.6g}"


_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)
_environment.filters["num"] = _number


def render(template, **context):
    return _environment.get_template(template).render(**context)


# SIMULATOR

@functools.cache
def simulator(kit=KIT):
    """ngspice as spicelib runs it, set up for the kit's decks."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    # spicelib's run() takes no environment, so PDK and the thread count ride on an env prefix.
    # Its default -D ngbehavior=kiltpsa turns .lib sections into includes and breaks the kit's
    # corner files, so the compatibility mode is cleared.
    class KitNGspice(NGspiceSimulator):
        spice_exe = ["env", f"PDK={kit}", "OMP_NUM_THREADS=1", executable]
        _compatibility_mode = None

    return KitNGspice


# RESULTS

def read_table(path, columns, rows):
    """Table written by wrdata with wr_vecnames, every line checked."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path.name}: no output written")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SpiceError(f"{path.name}: output is empty")

    header = lines[0].split()
    if tuple(header) != tuple(columns):
        raise SpiceError(f"{path.name}: header {header} is not {list(columns)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise SpiceError(f"{path.name}:{number}: {len(fields)} fields, {len(columns)} expected: {line!r}")
        try:
            row = [float(text) for text in fields]
        except ValueError:
            raise SpiceError(f"{path.name}:{number}: not a number: {line!r}") from None
        if not all(np.isfinite(row)):
            raise SpiceError(f"{path.name}:{number}: not finite: {line!r}")
        values.append(row)
    if len(values) != rows:
        raise SpiceError(f"{path.name}: {len(values)} rows, {rows} expected")

    table = np.array(values, dtype=float).reshape(rows, len(columns))
    return {name: table[:, index] for index, name in enumerate(columns)}


def _log_tail(log, console):
    # ngspice writes its errors to the -o log and only the banner to the console
    for path in (log, console):
        if path.is_file() and path.read_text(errors="replace").strip():
            return "\n".join(path.read_text(errors="replace").splitlines()[-LOG_LINES:])
    return "(no log written)"


# RUNS

def run_deck(deck, folder, *, kit=KIT):
    """Render one deck into its worker folder, run it and read its table."""
    spiceinit = kits.spiceinit(kit)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    netlist = folder / f"{deck.name}.sp"
    output = folder / deck.output
    log = netlist.with_suffix(".log")
    console = netlist.with_suffix(".exe.log")
    for stale in (output, log, console, netlist.with_suffix(".raw")):
        stale.unlink(missing_ok=True)
    netlist.write_text(render(deck.template, output=deck.output, **deck.context))

    code = simulator(kit).run(netlist, timeout=None, cwd=folder, exe_log=True)

    # batch ngspice exits 0 after an error inside .control, so the log is scanned as well
    errors = [line for path in (log, console) if path.is_file()
              for line in path.read_text(errors="replace").splitlines() if ERROR_LINE.search(line)]
    if code != 0 or errors:
        raise SpiceError(f"{deck.name}: ngspice exit {code} with {len(errors)} error lines\n{_log_tail(log, console)}")

    try:
        return read_table(output, deck.columns, deck.rows)
    except SpiceError as error:
        raise SpiceError(f"{deck.name}: {error}\n{_log_tail(log, console)}") from None


def run_decks(decks, workdir, *, jobs=2, kit=KIT):
    """Run decks on a pool of workers, each with its own folder, results in deck order."""
    kits.kit_root(kit)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError(f"deck names repeat: {names}")
    jobs = max(1, min(jobs, len(decks)))

    folders = queue.SimpleQueue()
    for index in range(jobs):
        folders.put(Path(workdir) / f"worker{index}")

    def work(deck):
        folder = folders.get()
        try:
            return run_deck(deck, folder, kit=kit)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, decks))


# BENCH LOGS

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def bench_figures(path):
    """Figures that a bench echoed as name = value in its run log, each a finite number."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{path}: unparsed figure {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{path}: {match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    if not found:
        raise SpiceError(f"{path}: the run log holds no figure")
    return found


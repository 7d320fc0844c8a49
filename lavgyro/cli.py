import argparse
import sys
import tempfile
from pathlib import Path

from . import design, devices, files, filter, kit, margins, model, netlist, spec, transconductor
from .kit import KitError
from .spice import SpiceError


# COMMANDS

def _netlist(arguments):
    record = Path(arguments.record)
    label = (record.resolve().relative_to(kit.ROOT).as_posix() if record.resolve().is_relative_to(kit.ROOT)
             else str(record))
    out = files.output_folder(arguments.out)
    for written in files.write_all(out, {netlist.OUTPUT: netlist.cell_netlist(record, label)}):
        print(f"wrote {written}")
    return 0


def _drawn(arguments, chosen):
    if arguments.out is not None:
        raise design.DesignError("--drawn writes nothing, so it takes no --out")
    if chosen.cell != "xquad":
        raise design.DesignError(f"{chosen.name} names no cell of its own, so --drawn has nothing to tune")
    found = design.drawn(chosen, arguments.drawn, node_capacitance=arguments.node_capacitance)
    print(filter.element_table(chosen))
    print()
    if found.measured:
        print(f"node capacitance besides the cells' estimate from {found.measured.describe()}")
    print(design.drawn_table(found))
    return 0


def _design(arguments):
    chosen = spec.load(arguments.spec)
    if arguments.drawn is not None:
        return _drawn(arguments, chosen)
    out = None
    if chosen.cell is not None:
        out = files.output_folder(arguments.out if arguments.out is not None else design.default_output(chosen))
    print(filter.element_table(chosen))
    if chosen.ro is not None:
        print()
        print(filter.ideal_cell_lines(chosen))
    if chosen.cell == "xquad":
        found = design.run(chosen, node_capacitance=arguments.node_capacitance)
        print()
        print(transconductor.report(found.sizing))
        print()
        if found.measured:
            print(f"node capacitance besides the cells' estimate from {found.measured.describe()}")
        print(filter.corner_table(chosen, found.warp, found.rows))
        print()
        for written in design.write(found, out):
            print(f"wrote {written}")
    return 0


def _fit(arguments):
    from . import fitreport

    id_min, id_max = devices.WINDOW

    every = kit.corners()
    chosen = [kit.corner(name) for name in arguments.corner] if arguments.corner else every
    files.output_folder(arguments.out)
    with tempfile.TemporaryDirectory(prefix="lavgyro-fit-") as workdir:
        fits = fitreport.measure(chosen, devices.SQUARE_LAW, id_min=id_min, id_max=id_max, workdir=workdir,
                                 record=arguments.record)

    tables = []
    for device, sweep in devices.SQUARE_LAW.items():
        own = {corner.name: fits.square[device][fitreport.own_point(corner)] for corner in chosen}
        heading = (f"{device}  W {sweep['w'] * 1e6:g} um  L {sweep['l'] * 1e6:g} um  vsb {sweep['vsb']:g} V  "
                   f"vds {sweep['vds']:g} V  id {id_min * 1e6:g} to {id_max * 1e6:g} uA")
        tables.append(f"{heading}\n{devices.format_table(own)}")
    print("\n\n".join(tables))

    # the summary table stands for the seven corners together, so a partial run leaves it alone
    complete = {corner.name for corner in chosen} == {corner.name for corner in every}
    for path in fitreport.write(fits, arguments.out, doc=fitreport.DOC if complete else None):
        print(f"wrote {path}")
    return 0


def _model(arguments):
    sizing, predictions = design.model_predictions(arguments.corner, arguments.vb)
    reports = []
    for prediction in predictions.values():
        note = model.outside_range(prediction, sizing)
        reports.append(model.report(prediction) + (f"\n{note}" if note else ""))
    print("\n\n".join(reports))
    return 0


def _margins(arguments):
    for name in arguments.corner:
        kit.corner(name)
    out = files.output_file(arguments.out) if arguments.out else None
    text = margins.table(margins.run(arguments.corner))
    if out:
        files.write_all(out.parent, {out.name: text})
        print(f"wrote {out}")
    else:
        print(text, end="")
    return 0


def _delay(arguments):
    from . import delay

    fc = delay.PAPER_FC if arguments.fc is None else delay.reading(arguments.fc, "--fc")
    q = delay.PAPER_Q if arguments.q is None else delay.reading(arguments.q, "--q")
    files.output_folder(arguments.out)
    chosen = delay.design(fc=fc, q=q)
    print(delay.table(chosen))
    print(f"wrote {delay.plot(chosen, arguments.out)}")
    return 0


def _cmloop(arguments):
    from . import cmfb

    kit.corner(arguments.corner)
    kit.corner(arguments.kick_corner)
    with tempfile.TemporaryDirectory(prefix="lavgyro-cmloop-") as workdir:
        hand, run = cmfb.study(arguments.netlist, workdir, node=arguments.node, cell=arguments.cell,
                               run_corner=arguments.corner)
        found, kicked = cmfb.coupled(arguments.netlist, Path(workdir) / "coupled", kick_corner=arguments.kick_corner)
    print(cmfb.report(hand, run, node=arguments.node, run_corner=arguments.corner))
    print()
    text, agree = cmfb.coupled_report(found, kicked, kick_corner=arguments.kick_corner)
    print(text)
    if not agree:
        print("lavgyro: error: the kicked run does not agree with the coupled model", file=sys.stderr)
        return 1
    return 0


def _nodecap(arguments):
    from . import nodecap

    chosen = spec.load(arguments.spec)
    itune = nodecap.ITUNE
    if arguments.itune is not None:
        itune = float(arguments.itune) * 1e-6 if _number(arguments.itune) else -1.0
        if not 0 < itune < 1e-3:
            raise ValueError(f"--itune must be a current in uA such as 20.77, not {arguments.itune!r}")
    out = files.output_folder(arguments.out) if arguments.write else None
    with tempfile.TemporaryDirectory(prefix="lavgyro-nodecap-") as workdir:
        found = nodecap.measure(arguments.netlist, workdir, chosen, itune=itune)
    print(nodecap.report(found))
    if out is not None:
        command = " ".join(["lavgyro", *arguments.argv])
        for written in files.write_all(out, {nodecap.output(chosen.name): nodecap.record(found, command)}):
            print(f"wrote {written}")
    return 0


# ARGUMENTS

def _parser():
    parser = argparse.ArgumentParser(prog="lavgyro", description="Sizing of gm-C ladder filters on SG13G2.")
    commands = parser.add_subparsers(metavar="COMMAND", required=True)

    command = commands.add_parser("netlist", help="render the xquad netlist from its sizing record")
    command.add_argument("--record", metavar="FILE", default=netlist.RECORD,
                         help="sizing record to render (default: design/xquad_sizing.toml)")
    command.add_argument("--out", metavar="DIR", default=kit.ROOT,
                         help="write DIR/cells/xquad.spice (default: the committed copy)")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("design", help="print the element table and size the filter's cell")
    command.add_argument("spec", metavar="SPEC", nargs="?", default=spec.DEFAULT,
                         help="filter specification in TOML (default: specs/lpf5.toml)")
    command.add_argument("--out", metavar="DIR",
                         help="write DIR/design/ and DIR/cells/ (default: the committed copies for specs/lpf5.toml, "
                              "build/NAME for any other specification)")
    command.add_argument("--node-capacitance", metavar="FILE",
                         help="pre-warp with the measured node capacitance of FILE, written by lavgyro nodecap "
                              "(default: the model's estimate of the cells alone)")
    command.add_argument("--drawn", metavar="FILE",
                         help="solve nothing: tune every corner of the placed capacitors of FILE, such as "
                              "design/lpf5_capacitors.spice, and print what they give; writes nothing")
    command.set_defaults(run=_design)

    command = commands.add_parser("fit", help="fit the kit's NMOS and PMOS and the cross quad over corners and "
                                               "temperatures")
    command.add_argument("--corner", metavar="NAME", action="append",
                         help="sign-off corner to fit, repeatable (default: every corner, which also writes "
                              "doc/device_fit.rst)")
    command.add_argument("--record", metavar="FILE", default=netlist.RECORD,
                         help="sizing record whose quad is swept against (K/2) VB (default: design/xquad_sizing.toml)")
    command.add_argument("--out", metavar="DIR", default=str(kit.ROOT / "build" / "fit"),
                         help="write the report and one figure per corner to DIR (default: build/fit)")
    command.set_defaults(run=_fit)
    command = commands.add_parser("model", help="predicted gm, Ro, phase, noise and capacitance of xquad")
    command.add_argument("--corner", metavar="NAME", action="append", default=None,
                         help="sign-off corner, repeatable (default: tt)")
    command.add_argument("--vb", metavar="VOLTS", help="VB to predict at (default: the tool's)")
    command.set_defaults(run=_model)

    command = commands.add_parser("margins", help="saturation margin and gm/gds of every xquad device")
    command.add_argument("--corner", metavar="NAME", action="append",
                         help="sign-off corner, repeatable (default: slow_cold and fast_hot)")
    command.add_argument("--out", metavar="FILE", help="write the reStructuredText table to FILE")
    command.set_defaults(run=_margins)

    command = commands.add_parser("delay", help="group-delay sensitivities of a second-order low-pass section")
    command.add_argument("--fc", metavar="HZ", help="frequency where omega^2 = b (default: 2.3e6)")
    command.add_argument("--q", metavar="Q", help="pole Q, above 1/2 (default: 0.68)")
    command.add_argument("--out", metavar="DIR", default=str(kit.ROOT / "build" / "delay"),
                         help="write the plot to DIR (default: build/delay)")
    command.set_defaults(run=_delay)

    command = commands.add_parser("cmloop", help="common-mode loops of lpf5 by hand, one loop-gain run, and the "
                                                  "modes of the five coupled loops against a kicked run")
    command.add_argument("--netlist", metavar="FILE", default=str(kit.ROOT / "cells" / "lpf5.spice"),
                         help="generated filter netlist (default: cells/lpf5.spice)")
    command.add_argument("--node", type=int, default=2, help="node whose vcmfb line is broken (default: 2)")
    command.add_argument("--cell", default="x12", help="a cell on that node, for the controlled path (default: x12)")
    command.add_argument("--corner", default="tt", help="corner of the loop-gain run (default: tt)")
    command.add_argument("--kick-corner", default="slow_hot",
                         help="corner of the kicked run that the coupled model is compared with (default: slow_hot)")
    command.set_defaults(run=_cmloop)

    command = commands.add_parser("nodecap", help="differential node capacitance of an lpf5 netlist at tt against "
                                                   "the model, one injection a node pair")
    command.add_argument("--netlist", metavar="FILE", default=str(kit.ROOT / "cells" / "lpf5.spice"),
                         help="netlist holding .subckt lpf5, schematic or extracted (default: cells/lpf5.spice)")
    command.add_argument("--spec", metavar="SPEC", default=spec.DEFAULT,
                         help="filter specification of the block (default: specs/lpf5.toml)")
    command.add_argument("--itune", metavar="UA", help="tuning current in uA (default: 20.77, the schematic's at tt)")
    command.add_argument("--write", action="store_true",
                         help="write DIR/design/NAME_node_capacitance.toml, which lavgyro design --node-capacitance takes")
    command.add_argument("--out", metavar="DIR", default=kit.ROOT,
                         help="folder that --write writes below (default: the checkout)")
    command.set_defaults(run=_nodecap)
    return parser


def _joined(parser, argv):
    """Options joined to their values, so a negative value such as --fc -1e6 is read as one."""
    valued = set()
    stack = [parser]
    while stack:
        current = stack.pop()
        for action in current._actions:
            if isinstance(action, argparse._SubParsersAction):
                stack.extend(action.choices.values())
            elif action.option_strings and action.nargs is None and action.const is None:
                valued.update(action.option_strings)
    joined, pending = [], list(argv)
    while pending:
        token = pending.pop(0)
        if token in valued and pending and pending[0].startswith("-") and _number(pending[0]):
            token = f"{token}={pending.pop(0)}"
        joined.append(token)
    return joined


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def main(argv=None):
    parser = _parser()
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        arguments = parser.parse_args(_joined(parser, argv))
    except SystemExit as exit:
        return exit.code
    arguments.argv = argv
    if getattr(arguments, "run", None) is _margins and not arguments.corner:
        arguments.corner = ["slow_cold", "fast_hot"]
    if getattr(arguments, "run", None) is _model:
        arguments.corner = arguments.corner or ["tt"]
        if arguments.vb is not None:
            try:
                arguments.vb = float(arguments.vb)
            except ValueError:
                print(f"lavgyro: error: --vb must be a plain number of volts such as 0.13, not {arguments.vb!r}",
                      file=sys.stderr)
                return 1

    try:
        return arguments.run(arguments)
    except (KitError, SpiceError, margins.MarginError, ValueError, OSError) as error:
        # ngspice failures carry their log below the first line, and it is kept
        first, *log = str(error).splitlines() or [type(error).__name__]
        print(f"lavgyro: error: {first}", file=sys.stderr)
        for line in log:
            print(f"  {line}", file=sys.stderr)
        return 1

# lavgyro

lavgyro sizes gyrator-C (gm-C) ladder filters and the oscillator that tunes them from equations, where an optimiser would search with simulations. It starts from the doubly terminated LC prototype, replaces inductors and resistors with gyrators, fits the square-law constant K of the kit's devices from ngspice sweeps and sizes the transconductor so that gm = (K/2)·VB lands on the target inside a stated VB range. The capacitors are then pre-warped for the real output resistance of the cells. Simulation checks the equations and does not replace them.

We prove the tool on three IHP SG13G2 blocks:

| Block | Design |
|---|---|
| `xquad` | offset-biased cross-quad transconductor, gm = (K/2)·VB, with the pair's gates shifted below the node by VB/2, the unit cell of the other two |
| `lpf5` | differential fifth-order Butterworth low-pass, 1.00 MHz, 1.2 V, cap_cmim capacitors |
| `qosc` | gyrator-C quadrature oscillator, the tuning master |

## Getting started

```
make         # Python environment in .venv, then lavgyro design
make test    # unit tests, netlists and layouts from source, signoff run on every block, signoff/pending
```

`make layout` generates the layouts into `build/` with `python -m layout.xquad` and `python -m layout.lpf5`, and nothing of `build/` is committed. The Makefile exports `PDK=ihp-sg13g2` and `OMP_NUM_THREADS=1`, so every deck finds the kit and ngspice runs on one thread whatever the shell has set.

## Commands

| Command | What it does |
|---|---|
| `lavgyro design [SPEC] [--out DIR] [--node-capacitance FILE] [--drawn FILE]` | prints the element table of a filter specification (default `specs/lpf5.toml`, also `specs/gyrator_paper.toml`). For a specification that names its cell it fits the kit's NMOS and the shift resistor at the seven corners, checks gm and fc against the window the sizing can reach, sizes `xquad`, models it at every corner, refuses a node whose cells take more than two thirds of its capacitor, pre-warps the capacitors for the greatest least row margin over the corners and prints that margin, and writes the design files, with the `itune` of every corner where the filter bench starts its tuning. `specs/lpf5.toml` writes the committed `design/` and `cells/`, any other specification `build/NAME/`, unless `--out` is given. `--node-capacitance` adds the measured difference of a file that `lavgyro nodecap --write` wrote to the cells' estimate. `--drawn` solves nothing and writes nothing: it tunes every corner of the placed capacitors of a capacitors file, with the measured difference if one is named, and prints the VB, IB and shape that each corner takes |
| `lavgyro nodecap [--netlist FILE] [--itune UA] [--write] [--out DIR]` | differential capacitance of every node of an `lpf5` netlist at tt, one AC injection a node pair, beside the tool's gm-C network on the same MIM measured the same way; `--write` records it in `design/lpf5_node_capacitance.toml`. Run it on the extracted netlist of `signoff extract signoff/lpf5.toml lpf5` |
| `lavgyro netlist [--record FILE] [--out DIR]` | renders `cells/xquad.spice` from a sizing record (default `design/xquad_sizing.toml`) |
| `lavgyro fit [--corner NAME] [--record FILE] [--out DIR]` | fits sg13_lv_nmos and sg13_lv_pmos at each corner and at −40, 27 and 125 °C (square law and its error, Early voltage against L) and compares the cross quad of the sizing record with (K/2)·VB. It writes the report and one figure per corner to `build/fit/`, and `doc/device_fit.rst` when every corner is fitted |
| `lavgyro model [--corner NAME] [--vb VOLTS]` | predicted gm, output resistance, phase at fc, input noise and node capacitance of the tool's `xquad` sizing, with a note where VB lies outside the range the sizing states |
| `lavgyro margins [--corner NAME] [--out FILE]` | saturation margin and gm/gds of every `xquad` device from the cell bench (default slow_cold and fast_hot) |
| `lavgyro cmloop [--netlist FILE] [--node N] [--cell NAME] [--corner NAME] [--kick-corner NAME]` | the common-mode loops of `lpf5` by hand at every corner and node (the node's common mode, the `vcmfb` line and the controlled path, from the cell bench's figures and the amplifier's operating point), one AC loop-gain run of the schematic broken at one node's `vcmfb` line by double injection (default node 2 at tt), and the modes of the five coupled loops with each cell's common-mode transconductance at every corner, compared with one kicked run (default slow_hot); exits 1 if the kicked run disagrees |
| `lavgyro delay [--fc HZ] [--q Q] [--out DIR]` | group delay of a second-order low-pass section and its sensitivities, with G1/C1 = G2/C2 against G2 = 0 (default the group-delay paper's 2.3 MHz, Q = 0.68 example). The plot goes to `build/delay/` |

Run them as `.venv/bin/lavgyro` or `.venv/bin/python -m lavgyro` after `make`. A run hands every result to the next step in memory and reads no file of the checkout that the user did not name. It writes its files only at its end, all of them or none, so a failed run leaves every file as it was. An input outside what the steps can size ends with one line of error that names the window and the limit that sets it. The committed files under `design/` and `cells/` are generated. `make test` regenerates them into `build/` and sign-off checks that the two copies are equal.

## Sign-off

`signoff` is the machine's sign-off command and a required tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. Items that are not met yet are listed in `signoff/pending`, one row each with its reason, and the list also names every part of the specification that is not built yet. A block whose failures all stand on that list ends `SIGNOFF OPEN` and exits 0, so `make test` passes while blocks are still open, and it prints `signoff/pending` at the end. Today `xquad` ends `SIGNOFF PASS` on its extracted layout, over seven corners and ten mismatch samples at tt (see `doc/xquad.rst`), `lpf5` ends `SIGNOFF OPEN` on its extracted layout: DRC, LVS and extraction pass, every row holds at the seven corners and the five planted faults are caught, while the yield row and the four rows that judge every mismatch sample stay open, as only 19 of 40 samples at slow_hot meet every row once the block's routing loads its nodes and spends the tuning range (see `doc/lpf5.rst`). `qosc` has no configuration yet.

CI runs `.ci/run`, which installs missing system packages (make, patch, python3-venv), calls `make test` from the repository root and prints `signoff/pending` also when the run fails. It needs no writable home folder.

## Repository

| Path | Content |
|---|---|
| `lavgyro/` | the Python package, one module per step, templates in `lavgyro/templates/` |
| `specs/` | filter specifications in TOML |
| `design/` | files generated by the tool and included by the benches |
| `cells/` | SPICE schematics of the cells and blocks |
| `layout/` | the Python package of SG13G2 grids and templates for laygo2, one generator per block |
| `benches/` | ngspice decks and their post scripts |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `doc/` | design review table, device fit, engine and xquad notes |
| `tests/` | pytest, with inputs written here in `cases/` and planted bugs in `faults/` |

The symbol, LEF and Verilog-A model will go to `views/`, the datasheet to `doc/`, and files taken from elsewhere for tests to `tests/fixtures/`, once they exist.

## Tools

Versions are those on the build machine, read with the tools' own version commands where they have one.

| Tool | Version | Read with | Used for |
|---|---|---|---|
| ngspice | 45 | `ngspice --version` | device sweeps and every bench |
| KLayout | 0.30.8 | `klayout -v` | kit PCells and layout |
| OpenVAF | OpenVAF-reloaded, no release number printed | `openvaf --version` | the Verilog-A model (later release) |
| IHP SG13G2 kit | 0.3.0, in `$PDK_ROOT/ihp-sg13g2` | no version command | models, PCells, rule decks |
| signoff | 1.6c | `signoff --version` | sign-off of every block |
| Python | 3.11.7 | `python3 --version` | the tool |
| GNU make | 4.4.1 | `make --version` | the commands above |

`make env` installs the Python packages from `pyproject.toml` into `.venv`. Every one of them was served by PyPI, so none needs a stand-in. The versions below are those installed here, because `pyproject.toml` leaves them open.

| Package | Version | Used for |
|---|---|---|
| numpy | 2.4.6 | arrays and sweeps |
| scipy | 1.17.1 | device fits |
| sympy | 1.14.0 | exact prototype polynomials |
| lcapy | 1.26 | symbolic nodal analysis |
| Jinja2 | 3.1.6 | netlist and deck templates |
| spicelib | 1.6.4 | running ngspice and reading its output |
| laygo2 | 0.6.9 | placement on the SG13G2 grids |
| PyYAML | 6.0.5 | needed by laygo2, which does not declare it |
| matplotlib | 3.11.2 | figures |
| klayout | 0.30.14 | `klayout.db` for PCells and GDS export |
| pytest | 9.2.0 | unit tests (the `test` extra) |

# ulv-netdelay

ulv-netdelay characterises sky130_fd_sc_hd cells and drawn test nets at a nominal, a near-threshold and a subthreshold supply. It tells a designer who runs combinational logic at those supplies how much of a stage delay is wire, and how much delay spread to budget per stage. Cells are extracted from the kit's layout with Magic, every figure comes from the project's own ngspice runs, and the results are written as Liberty that OpenSTA and Yosys read.

The design is described in `doc/design.rst`. Open items are listed in `signoff/pending`.

## Set-up on a fresh machine

Run the main job with the default configuration (the six cells extracted, the supplies derived, every cell characterised at every corner into `build/lib/`, and the test nets drawn, extracted and reduced to SPEF in `build/spef/`):

    python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/ulv-netdelay run

Pass the tests (unit tests, the characterisation, and the sign-off of what was just built):

    python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/python -m pytest -q && .venv/bin/ulv-netdelay run && .venv/bin/ulv-netdelay check all && PATH="$PWD/.venv/bin:$PATH" signoff run signoff/ulv_netdelay.toml

The test command is the part after the install. The sign-off's planted faults run `python -m ulv_netdelay.cli` in a copy of the project, so the virtual environment must come first on PATH, as the command sets it. `.ci/run` creates the virtual environment, runs the test command, prints `signoff/pending`, and fails if an accuracy gate stands on that list.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Magic 8.3 | C-only extraction of the cells from the kit's `.mag` views |
| OpenSTA (`sta`) | reading the Liberty and the SPEF, later SDF |
| Yosys | reading the Liberty, later mapping the adder |
| `signoff` | the project's sign-off, installed on the machine |
| sky130A | the process kit at `$PDK_ROOT/$PDK` |

The sign-off is `signoff run signoff/ulv_netdelay.toml`. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

Python packages are pinned in `pyproject.toml` (numpy, scipy, pandas, matplotlib, pytest, liberty-parser, klayout), all served by PyPI as named.

## Steps

| command | writes |
|---|---|
| `ulv-netdelay extract [--out DIR] [CELL ...]` | one netlist a cell, `build/cells/` by default |
| `ulv-netdelay supplies` | thresholds and the two low supplies, `build/supplies.json` |
| `ulv-netdelay characterise [--corner NAME] [CELL ...]` | `build/lib/ulv_netdelay_CORNER.lib`, `build/lib/CORNER.json`, stored cell results |
| `ulv-netdelay liberty [--corner NAME]` | each library again from the stored cell results |
| `ulv-netdelay study kit-corner [--corner NAME]` | direct runs against the kit's tables, `build/study/kit_corner.csv` |
| `ulv-netdelay nets` | the twelve test nets drawn and extracted again, `build/nets/drawn/` |
| `ulv-netdelay reduce` | pi, Elmore and D2M of each net, `build/spef/NET.spef`, `NET_pi.spef`, `NET.v` |
| `ulv-netdelay report` | `doc/supplies.rst` and `doc/nets.rst` from the last runs |
| `ulv-netdelay check kitarcs`, `readers`, `drivingpoint`, `all` | the project's own checks; a miss exits 1 |
| `ulv-netdelay bench [--corner NAME]` | `build/bench/bench.json`, from an empty cache |
| `ulv-netdelay run` | every step but the study, the checks and the bench |

The committed cell netlists in `tests/cases/cells/` are written by `ulv-netdelay extract --out tests/cases/cells`, and the committed nets in `tests/cases/nets/` by `python -m ulv_netdelay.netlayout tests/cases/nets`. CI draws and extracts both again into `build/`, and the sign-off compares them with the committed files.

`ULV_JOBS` sets the number of ngspice processes (default: the cores the process may use), and `ULV_BUILD` the build folder.

## Pending list

Each row of `signoff/pending` is a key and its reason. Keys that start with the configuration's name (`ulv_netdelay:`) are the sign-off's, for a cell or corner left out of a library with its measured error. Keys that start with `build:` name a part of the specification that is not built yet. A row for an accuracy gate (the sign-off's `reference` and `arcs`, the project's `playback`, `paths` and `sigma` checks) is never allowed, and `.ci/run` fails on one.

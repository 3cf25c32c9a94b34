# ulv-netdelay

ulv-netdelay characterises sky130_fd_sc_hd cells and drawn test nets at a nominal, a near-threshold and a subthreshold supply. It tells a designer who runs combinational logic at those supplies how much of a stage delay is wire, and how much delay spread to budget per stage. Cells are extracted from the kit's layout with Magic, every figure comes from the project's own ngspice runs, and the results are written as Liberty that OpenSTA and Yosys read.

The design is described in `doc/design.rst`. Open items are listed in `signoff/pending`.

## Set-up on a fresh machine

The main job is `ulv-netdelay run` with the default configuration. It extracts the six cells, derives the supplies, characterises every cell at every corner, writes the libraries to `build/lib/`, draws, extracts and reduces the test nets to SPEF in `build/spef/`, plays back the driver models, measures the wire share of every stage at the first, middle and last slew of each index, runs the mismatch Monte Carlo of every stage, and writes `doc/supplies.rst`, `doc/nets.rst`, `doc/wireshare.rst`, `doc/resistive_share.png`, `doc/montecarlo.rst` and `doc/spread.png` again:

    python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/ulv-netdelay run

The list of misses (`doc/misses.rst`), the error histograms and their list in `doc/results.rst` read the own checks and the sign-off as well, so they are written after both by `ulv-netdelay report`:

    .venv/bin/ulv-netdelay check all; PATH="$PWD/.venv/bin:$PATH" signoff run signoff/ulv_netdelay.toml; .venv/bin/ulv-netdelay report

The tests are the unit tests, the characterisation of the signed corners, the project's own checks and the sign-off of what was just built. They are passed with:

    python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/python -m pytest -q && .venv/bin/ulv-netdelay run --signed --no-sweep && .venv/bin/ulv-netdelay check all && PATH="$PWD/.venv/bin:$PATH" signoff run signoff/ulv_netdelay.toml

The test command is the part after the install. It uses `run --signed --no-sweep`, so a corner that `signoff/pending` leaves out (at present `ss_n40C_1v28`) is not characterised in CI, and the full playback sweep of the driver models is left to the main job while `check playback` runs its fixed set. The sign-off's planted faults run `python -m ulv_netdelay.cli` in a copy of the project, so the virtual environment must come first on PATH, as the command sets it. `.ci/run` checks the tools, creates the virtual environment, runs exactly the test command, prints `signoff/pending`, and fails if an accuracy gate stands on that list.

The main job, `ULV_JOBS=6 taskset -c 2-7 ulv-netdelay run` from an empty cache on a fresh clone of commit `6956d5e`, finished in 2 h 35 min 53 s on six cores (45,642 s of user CPU time and 462 MB of peak resident memory, measured with `/usr/bin/time -v`), while `.ci/run` ran on the other two cores for most of that time. The Monte Carlo took 871 s at 1.8 V, 1716 s at 0.82 V and 1335 s at 0.49 V.

`.ci/run` on a fresh clone of commit `6956d5e` with HOME empty, on two cores (`taskset -c 0,1`) while the main job held the other six, passed in 3375 s (56 min 15 s): 336.6 s for the unit tests, about 22 min 45 s for `run --signed --no-sweep` (the three signed corners characterised side by side in 670.8 s, 1191.1 s and 1189.5 s, the wire-share sample and the adder), about 18 min 36 s for `check all` (`reduced` 5 min 16 s the longest, `direct` 70 s), and about 8 min 11 s for the sign-off, 443 s of it the eight planted faults. The parts other than the unit tests, the characterisation and the faults are read from the times at which each step wrote its files. At commit `ac8b293`, beside the main job's Monte Carlo, it took 3409 s. At commit `e221035`, also beside the main job, the same command took 2475 s, so the figure moves by more than a third from run to run on this machine.

Each step that runs ngspice prints a line `ngspice: N decks done, M to go` on standard error every 100 decks, M being the decks asked for so far (a step asks for its decks in rounds, so M can grow).

The main job's build folder held 722 MB afterwards (`du -sh build`): 574 MB of decks as they were run (`build/decks/`), 125 MB of cached results (`build/cache/`), and the libraries, results and reports.

## Prerequisites

| prerequisite | use | where it comes from |
|---|---|---|
| Python 3.11 or newer | the package and its tests | the machine's `python3` |
| ngspice 45 | every simulation, one thread a run | the machine image, `/usr/local/bin/ngspice` |
| Magic 8.3 | C-only extraction of the cells from the kit's `.mag` views, and of the drawn test nets | the machine image, `/usr/local/bin/magic` (8.3.629) |
| OpenSTA (`sta`) | reading the Liberty and the SPEF, timing the adder and writing and reading back its SDF | the machine image, `/usr/local/bin/sta` (3.1.0) |
| Yosys | reading the Liberty and mapping the adder onto each signed library | the machine image, `/usr/local/bin/yosys` (0.69) |
| `signoff` | the project's sign-off | the machine image, `/opt/signoff/bin/signoff`, on PATH as `/usr/local/bin/signoff` |
| sky130A | the process kit at `$PDK_ROOT/$PDK` | the machine image, `/opt/pdk/sky130A` |

The project installs none of the tools or the kit. They come with the machine, and `.ci/run` stops with `missing tool: NAME` when one of the tools is not on PATH.

A kit that is not found stops the step with one line that names `PDK_ROOT`, `PDK` and the path tried. Magic is started with `PDK_ROOT` and `PDK` set in its environment, because the kit's Magic start-up file looks for its technology file under `$PDK_ROOT`.

Python packages are pinned in `pyproject.toml` (numpy, scipy, liberty-parser, matplotlib and pytest), all served by PyPI as named. Every package listed is imported by the package or its tests, and a package is added with the first step that imports it.

| variable | default | sets |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | the folder that holds the process kit |
| `PDK` | `sky130A` | the process kit's folder under `PDK_ROOT` |
| `ULV_JOBS` | the cores the process may use | the number of ngspice processes run side by side, a positive whole number |
| `ULV_BUILD` | `build` | the build folder |

## Sign-off

The sign-off is `signoff run signoff/ulv_netdelay.toml`. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

## Steps

| command | writes |
|---|---|
| `ulv-netdelay extract [--out DIR] [CELL ...]` | one netlist a cell, `build/cells/` by default |
| `ulv-netdelay supplies` | thresholds and the two low supplies, `build/supplies.json` |
| `ulv-netdelay characterise [--corner NAME] [CELL ...]` | `build/lib/ulv_netdelay_CORNER.lib`, `build/lib/CORNER.json`, stored cell results |
| `ulv-netdelay liberty [--corner NAME]` | each library again from the stored cell results |
| `ulv-netdelay study kit-corner [--corner NAME]` | direct runs against the kit's tables, `build/study/kit_corner.csv` |
| `ulv-netdelay study states CELL PIN EDGE --slew PS --load FF [--corner NAME]` | every side state of a pin's arcs to that output edge at one point, slowest first, on standard output |
| `ulv-netdelay study extraction [--corner NAME]` | the six cells extracted again with Magic's resistance extraction and characterised at every signed corner in a build of their own, with the comparison and the decision, `build/study/extraction/` |
| `ulv-netdelay study copies [--corner NAME]` | the Monte Carlo's CPU a sample against the copies in one deck, `build/study/copies.csv` |
| `ulv-netdelay study closest [--report FILE] [--count N]` | the sign-off's arcs items nearest their 5 % or 2 ps limit, from its `report.json` |
| `ulv-netdelay nets` | the fifteen test nets and the ten sweep trunks drawn and extracted again, `build/nets/drawn/` |
| `ulv-netdelay reduce [--nets DIR]` | pi, Elmore and D2M of each net at each signed corner, `build/nets/reduced_CORNER.json`, and for each driver cell (`inv_2`, `buf_8`) `build/spef/DRIVER/NET.spef`, `NET.v` and `CORNER/NET_reduced.spef` |
| `ulv-netdelay report` | `doc/supplies.rst`, `doc/nets.rst`, `doc/wireshare.rst` and `doc/montecarlo.rst` from the last runs; and, because it also reads the checks and the sign-off, `doc/misses.rst`, one error histogram of each kind and corner in `build/report/histograms/KIND_CORNER.png`, those of the nominal corner in `doc/histograms/KIND.png` and their list in `doc/results.rst` (not when `run` calls it) |
| `ulv-netdelay wireshare [--corner NAME] [--sample] [--nets DIR]` | the wire and resistive share of every stage at the signed corners and at the first, middle and last slew of each index, `build/wireshare/CORNER.json`, `build/report/resistive_share.png`, `doc/resistive_share.png` (wire and resistive share), `doc/wireshare.rst`; `--sample` runs the fixed CI sample, at the middle slew alone, into `build/wireshare/sample/` |
| `ulv-netdelay adder [--corner NAME]` | the 4-bit adder of `rtl/adder4.v` mapped by Yosys onto each signed library, timed by OpenSTA with its SDF written, its first sensitised path simulated at transistor level, `build/adder/CORNER/` and `build/adder/CORNER.json` |
| `ulv-netdelay montecarlo [--corner NAME] [--sample]` | 100 mismatch samples of every stage (each net driven by `inv_2` and by `buf_8`) at the signed corners, full net, reduced net and pi paired in one deck, `build/montecarlo/CORNER.csv` and `.json`, a histogram a stage in `build/report/montecarlo/`, `doc/montecarlo.rst` and `doc/spread.png`; `--sample` runs the fixed sample of `check sigma` into `build/montecarlo/sample/` |
| `ulv-netdelay drivers [--corner NAME] [--nets DIR]` | every driver model fitted and played back at every held-out slew into every net, `build/drivers/CORNER.json` |
| `ulv-netdelay check kitarcs`, `readers`, `drivingpoint`, `capacitance`, `disable`, `direct`, `playback`, `stages`, `reduced`, `sigma`, `paths`, `all` | the project's own checks, where a miss exits 1; each writes its records to `build/checks/NAME.json`, or the reason that it could not run; `drivingpoint`, `playback` and `stages` take `--nets DIR`, a folder of the user's own extracted nets, whose outputs go to `build/netsets/NAME` |
| `ulv-netdelay check sigma` | the fixed Monte Carlo sample (`inv_2` into `met2_2000_fo3` and `buf_8` into `met1_2000_fo3` at `tt_025C_1v80`, 100 samples each): the pi's sigma at the driver pin and the reduction's at every sink and edge against the full net's. It is an accuracy gate with a limit of 3 ps or 8 %, whichever is larger. |
| `ulv-netdelay check stages [--corner NAME] [--calculator NAME] [--nets DIR]` | a table of OpenSTA's arrival at every sink of every SPEF file against a direct ngspice run of the same stage, `build/nets/CORNER/NET.spice`. It is an accuracy gate with a limit of 10 % at every sink and edge. |
| `ulv-netdelay check paths [--corner NAME]` | the adder timed again at the signed corners: OpenSTA's arrival of its first sensitised path against the whole adder at transistor level. It is an accuracy gate with a limit of 10 % at every signed supply. |
| `ulv-netdelay bench [--corner NAME]` | `build/bench/bench.json`, from an empty cache |
| `ulv-netdelay run [--signed] [--no-sweep] [CELL ...]` | every step but the study, the checks and the bench |

`ulv-netdelay run` characterises every corner, including a corner that `signoff/pending` leaves out, whose library is written to `build/study/` for study and not to `build/lib/`. With `--signed` only the corners that `signoff/pending` does not leave out are characterised. `run` also plays back every driver model at the signed corners (`ulv-netdelay drivers`), which `--no-sweep` leaves out, times the adder (`ulv-netdelay adder`), measures the wire share of every stage (`ulv-netdelay wireshare`), of which `--no-sweep` runs only the fixed sample, and runs the Monte Carlo of every stage (`ulv-netdelay montecarlo`), which `--no-sweep` leaves to `check sigma`. The Monte Carlo stops on a corner whose reduction misses the sigma limit anywhere unless `signoff/pending` leaves the reduced SPEF form out there. The sweep stops on an arc that misses 5 % or 2 ps anywhere unless `signoff/pending` leaves that arc out, and it does not play a cell into a net whose load is past the cell's `max_capacitance`. `check drivingpoint` and `check stages` judge the same signed corners unless `--corner` is given. `check stages --calculator arnoldi` or `dmp_ceff_two_pole` prints the same table for that OpenSTA delay calculator and is never judged. `run` regenerates `doc/supplies.rst`, `doc/nets.rst`, `doc/wireshare.rst`, `doc/resistive_share.png`, `doc/montecarlo.rst` and `doc/spread.png`, which are committed; `run --no-sweep` leaves the last four as they are. `doc/misses.rst`, `doc/histograms/` and the histogram list in `doc/results.rst` are committed too, and only `ulv-netdelay report`, run after the checks and the sign-off, writes them. A test fails when `doc/misses.rst` does not list every row of `signoff/pending` that is not a `build:` row, and when a committed document says that a part is left out where `signoff/pending` does not leave it out.

Ctrl-C (SIGINT) or SIGTERM stops any step at once with its ngspice runs, prints one line saying what was stored, and exits with 130 or 143; running the step again continues from what was stored. A step refuses a project netlist that holds anything but subcircuits, a cell netlist whose ports are not the kit's in the kit's order or whose devices set a parameter that the kit's device does not take, a stored cell result, library or summary made from other inputs than the present ones, a cache entry whose content does not match its digest (which is run again), a corner that is not configured, a pending row of no documented shape, and any ngspice log line that it does not know, each with the file and line or the cell and corner.

`characterise` prints for each corner the library written, or the reason that the corner is left out and where its study copy went. It also names each cell left out of the library with its reason and each cell that has no stored result at that corner yet. It exits 0 when every cell asked for was characterised. `nets` and `reduce` print a line on standard error as each set of nets is drawn, extracted or reduced, with the number of nets and the time taken. `run` ends with a short list of the libraries, summaries, SPEF files, netlists and documents written, and of each corner, cell, SPEF form and driver arc that `signoff/pending` leaves out, with the head of its reason.

The committed cell netlists in `tests/cases/cells/` are written by `ulv-netdelay extract --out tests/cases/cells`, and the committed nets in `tests/cases/nets/` by `python -m ulv_netdelay.netlayout tests/cases/nets`. CI draws and extracts both again into `build/`, and the sign-off compares them with the committed files.

## Pending list

Each row of `signoff/pending` is a key and its reason. Keys that start with the configuration's name (`ulv_netdelay:`) are the sign-off's, for a cell or corner left out of a library with its measured error. Keys that start with `spef:` (`spef:reduced/CORNER/present`) leave a SPEF form out at a corner, with its measured error. Keys that start with `build:` name a part of the specification that is not built yet. Keys that start with `drivers:` (`drivers:CELL/PIN/SENSE/EDGE/CORNER/present`) leave a driver model out of a corner, with its worst playback error. A row for an accuracy gate (the sign-off's `reference` and `arcs`, the project's `playback`, `paths`, `sigma` and `stages` checks) is never allowed, and `.ci/run` fails on one.

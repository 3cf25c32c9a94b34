ulv-netdelay design
===================

Design
------

ulv-netdelay characterises six sky130_fd_sc_hd cells (``inv_2``, ``nand3_1``, ``a222oi_1``, ``mux2i_2``, ``ebufn_4`` and ``buf_8``) and a set of drawn test nets at three supplies: the kit's nominal 1.8 V, a near-threshold supply and a subthreshold supply. For each supply it tells a designer how much of a stage delay is wire, and how much delay spread must be budgeted per stage. Delay and its spread grow steeply as the supply approaches the threshold (*Near-Threshold Processor Design Techniques for Power-Constrained Computing Devices*, section IV, Design Techniques for Addressing Variability Issue), and the kit ships no tables there, so both questions need a characterisation at those supplies.

Every figure comes from the project's own ngspice 45 runs on netlists that the project extracts from layout with Magic 8.3. Results are written in the formats that the usual open tools read: Liberty for OpenSTA and Yosys, SPEF for OpenSTA, and later SDF from OpenSTA. The method follows the cell characterisation and delay estimation of the thesis *Hybrid NESST: integration of near- and subthreshold standard cells into high-performance designs*, section 3.4 (Standard Cell Library Characterization in Synopsys) and section 3.5 (Gate Delay and Energy Consumption Estimation), rebuilt on open tools.

The package is written in Python. It fills SPICE deck templates, runs ngspice in batch mode from a process pool on one machine, reads the result lines that each deck prints, and caches each result under a hash of the deck and of every file that the deck reaches. Timing and sign-off are left to OpenSTA, Yosys and the machine's ``signoff`` command.

All six cells are characterised at all four corners, and a library is written for each corner that ``signoff/pending`` does not leave out. The fifteen test nets are drawn, extracted and reduced, and each is written for each driver cell as a detailed SPEF file and, at each signed corner, a reduced one. Ten more fan-out-1 trunks are drawn for the wire-share length sweep. Eleven of the project's own checks are built (``kitarcs``, ``drivingpoint``, ``readers``, ``capacitance``, ``disable``, ``direct``, ``playback``, ``stages``, ``reduced``, ``sigma`` and ``paths``), and eight planted faults run in the sign-off. Driver models are fitted for every arc at the signed corners and played back against direct runs, the wire share of every stage is measured at the three supplies, and the Monte Carlo of every stage gives the delay spread. The adder is mapped by Yosys, timed by OpenSTA with its SDF read back and run at transistor level, and its first sensitised path is gated at every signed supply. The RC extraction study is built, and ``report`` writes the error histograms and the list of misses. The level shifters and the ranking of the next release are not built yet. Each stands in ``signoff/pending`` as a row, and a row is removed by the change that builds it.

Data flow
---------

.. list-table:: Steps as built
   :header-rows: 1
   :widths: 14 40 30 16

   * - step
     - reads
     - writes
     - tool
   * - ``extract``
     - the kit's ``.mag`` views, the kit's Magic start-up file, the kit's SPICE netlist (port order)
     - ``build/cells/sky130_fd_sc_hd__CELL.spice``
     - Magic 8.3
   * - ``supplies``
     - the ``tt`` section of ``libs.tech/combined/sky130.lib.spice``
     - ``build/supplies.json``
     - ngspice 45
   * - ``report``
     - ``build/supplies.json``, ``build/nets/reduced_tt_025C_1v80.json``, ``build/wireshare/CORNER.json``, ``build/montecarlo/CORNER.csv``, ``build/checks/*.json``, ``build/signoff/ulv_netdelay/report.json`` and its ``models/reference.CORNER.csv``
     - ``doc/supplies.rst``, ``doc/nets.rst``, ``doc/wireshare.rst``, ``doc/montecarlo.rst``, ``doc/misses.rst``, ``build/report/histograms/``, ``doc/histograms/``
     - Python, matplotlib
   * - ``characterise``
     - ``tests/cases/cells/`` netlists, one section of the combined model library, ``build/supplies.json``, the kit's ``tt_025C_1v80`` Liberty (header and functions), the kit's LEF (area), the kit's SPICE netlist (port order)
     - ``build/lib/CORNER/CELL.pickle``, ``build/lib/ulv_netdelay_CORNER.lib``, ``build/lib/CORNER.json``, or for a corner left out ``build/study/CORNER/unsigned_ulv_netdelay_CORNER.lib`` and ``build/study/CORNER/CORNER.json``
     - ngspice 45
   * - ``liberty``
     - ``build/lib/CORNER/*.pickle``, ``signoff/pending``
     - ``build/lib/ulv_netdelay_CORNER.lib``, or the study copy of a corner left out
     - Python
   * - ``study kit-corner``
     - as ``characterise``, and the kit's Liberty of the corner
     - ``build/study/kit_corner.csv``
     - ngspice 45
   * - ``nets``
     - ``layout/nets.py``
     - ``build/nets/drawn/NET.mag``, ``build/nets/drawn/NET.spice``
     - Magic 8.3
   * - ``reduce``
     - ``tests/cases/nets/NET.spice``, the kit's resistor models, the libraries of the signed corners, ``signoff/pending``
     - ``build/spef/DRIVER/NET.spef``, ``build/spef/DRIVER/NET.v``, ``build/spef/DRIVER/CORNER/NET_reduced.spef``, ``build/nets/reduced_CORNER.json``
     - ngspice 45, scipy
   * - ``wireshare``
     - ``tests/cases/nets/NET.spice``, the kit's resistor models, the libraries and summaries of the signed corners, ``signoff/pending`` (driver models left out)
     - ``build/wireshare/CORNER.json``, ``build/report/resistive_share.png``, ``doc/resistive_share.png``, ``doc/wireshare.rst``
     - ngspice 45, matplotlib
   * - ``check``
     - the libraries, the nets, the SPEF files
     - a report on standard output, ``build/checks/NAME.json`` (the records, or the reason that the check could not run), ``build/nets/CORNER/NET.spice`` (nets with plain resistors)
     - ngspice 45, OpenSTA
   * - sign-off
     - ``signoff/ulv_netdelay.toml``, the libraries, the committed and the rebuilt netlists and layouts
     - ``build/signoff/ulv_netdelay/``
     - ``signoff``

The kit is found at ``$PDK_ROOT/$PDK`` (default ``/opt/pdk/sky130A``). The characterisation and the checks read the committed netlists in ``tests/cases/cells/`` and ``tests/cases/nets/``. The cell netlists are written by ``ulv-netdelay extract --out tests/cases/cells``, and the nets by ``python -m ulv_netdelay.netlayout tests/cases/nets``. ``ulv-netdelay run`` and ``ulv-netdelay nets`` write the same files again into ``build/``, and the sign-off's ``rebuilt`` check compares the two.

Package
-------

Each module of ``ulv_netdelay`` is one step of the flow or a part that several steps share. A step never imports a check or ``cli.py``, a check never imports another check, and the imports form no circle. Imports stand at the head of a file, except matplotlib, which is loaded only when a figure is drawn. ``tests/test_imports.py`` reads every import with ``ast`` and fails on a breach of these rules.

.. list-table:: Modules
   :header-rows: 1
   :widths: 16 50 34

   * - module
     - owns
     - may import
   * - ``kit.py``
     - the process kit's paths, cell views, header conventions and timing tables
     - none
   * - ``cache.py``
     - deck keys and stored ngspice results
     - ``kit``
   * - ``runner.py``
     - ngspice runs, the worker pool, the deck templates and the build folder
     - ``cache``
   * - ``table.py``, ``arcs.py``
     - table lookup and index grids; cell functions, side states and arcs
     - none
   * - ``devices.py``
     - device sweeps, thresholds and the two low supplies
     - ``kit``, ``runner``
   * - ``corners.py``
     - the corners and cells that exist, ``signoff/pending`` and the signed corners
     - ``kit``, ``runner``, ``devices``
   * - ``deck.py``
     - deck heads, ramps, time steps and the enable pre-phase, shared by every deck
     - ``kit``
   * - ``timing.py``, ``capacitance.py``, ``leakage.py``
     - arc points and disable delays; pin and disabled-output capacitance; leakage states
     - ``arcs``, ``deck``, ``runner``
   * - ``liberty.py``
     - writing and reading the project's libraries (a corner's library, pin capacitance, a table at a point)
     - ``kit``, ``runner``, ``table``
   * - ``characterise.py``
     - grid, screening and refinement, stored cell results, the corner's library and summary
     - the modules above
   * - ``extract.py``, ``netlayout.py``
     - Magic extraction of the cells and of the drawn nets
     - ``kit``, ``runner``, ``extract``
   * - ``rcnet.py``, ``spef.py``, ``nets.py``
     - net reading and reduction, SPEF writing, the nets and reduce steps
     - ``kit``, ``corners``, ``liberty``, ``runner``, ``netlayout`` and each other in that order
   * - ``sta.py``
     - running OpenSTA scripts and parsing what they print
     - none
   * - ``stage.py``
     - decks of many driver instances and their loads
     - ``arcs``, ``kit``, ``corners``, ``deck``, ``runner``
   * - ``driver.py``, ``wireshare.py``
     - Thevenin driver models and their playback; wire and resistive share
     - every step above
   * - ``montecarlo.py``
     - the mismatch Monte Carlo of every stage and its statistics
     - every step above
   * - ``adder.py``
     - the adder's mapping, timing, path search and transistor-level run
     - every step above
   * - ``report.py``, ``study.py``, ``bench.py``
     - documents, the kit corner study and the cost bench
     - every step above
   * - ``checks/``
     - the project's own checks, with ``CheckError`` in the package's ``__init__.py``
     - every step and the ``checks`` package
   * - ``cli.py``
     - the command line
     - everything

Corners and supplies
--------------------

.. list-table:: Corners
   :header-rows: 1
   :widths: 18 8 9 11 26 12 16

   * - corner
     - process
     - VDD
     - temperature
     - kit reference
     - maximum transition
     - sign-off configuration
   * - ``tt_025C_1v80``
     - tt
     - 1.80 V
     - 25 C
     - ``sky130_fd_sc_hd__tt_025C_1v80``
     - 1.5 ns
     - with its library
   * - ``ss_n40C_1v28``
     - ss
     - 1.28 V
     - -40 C
     - ``sky130_fd_sc_hd__ss_n40C_1v28``
     - 6.2 ns
     - without a library (kit median)
   * - ``tt_025C_0v82``
     - tt
     - 0.82 V
     - 25 C
     - none
     - 76 ns
     - with its library, no kit reference
   * - ``tt_025C_0v49``
     - tt
     - 0.49 V
     - 25 C
     - none
     - 23 us
     - with its library, no kit reference

The maximum transitions are those that ``ulv-netdelay characterise`` writes to ``build/lib/CORNER.json``. Their rule is given under Index and refinement.

The two low supplies come from constant-current thresholds (\|ID\| = 100 nA x W/L) of ``nfet_01v8`` and ``pfet_01v8`` at W = 1 um, L = 0.15 um, \|VDS\| = 50 mV, VSB = 0, tt and 25 C. Vnear is max(Vtn, \|Vtp\|) + 0.05 V rounded up to 10 mV, and Vsub is min(Vtn, \|Vtp\|) - 0.20 V rounded down to 10 mV. ``ulv-netdelay supplies`` sweeps the gate in 2 mV steps (``sweep.sp``), interpolates the crossing in log current, and fails when a sweep does not cross the target current exactly once. It gave Vtn = 0.6941 V and \|Vtp\| = 0.7663 V, so Vnear = 0.82 V and Vsub = 0.49 V. The same sweep gives \|Vtp,hvt\| = 0.8970 V for ``pfet_01v8_hvt``, which every pull-up of the hd cells uses. At 0.82 V the pull-ups therefore run 77 mV below their own threshold. ``doc/supplies.rst``, which ``ulv-netdelay report`` writes from ``build/supplies.json``, gives every threshold, margin and on current.

``ss_n40C_1v28`` is the lowest-voltage corner that the kit ships. It is characterised at exactly that corner's process, supply and temperature and compared with that corner's tables. Its kit median misses 10 % (see Kit corner study), so the corner stands in ``signoff/ulv_netdelay.toml`` without a library and is listed in ``signoff/pending``. ``ulv-netdelay run`` still characterises it for the study, and its library is written only as ``build/study/ss_n40C_1v28/unsigned_ulv_netdelay_ss_n40C_1v28.lib``, whose first line says that it is not signed off and why. CI runs ``ulv-netdelay run --signed``, which leaves the corner out. The derived corners have no kit tables, so the sign-off reports its reference check there as not compared, with the reason.

Library names follow the kit (``ulv_netdelay_tt_025C_1v80``), and cell names keep the kit's names so that the sign-off can compare them with the kit's tables.

Cells from layout
-----------------

``layout/extract_cell.tcl`` loads the kit's ``.mag`` view of each cell and extracts it with ``extract no resistance``, ``ext2spice lvs``, ``ext2spice cthresh 0`` and the ngspice format. ``extresist`` is not used. The netlist keeps device areas and perimeters and every parasitic capacitance. C-only extraction is used because the kit's tables agree with C-only netlists far better than with RC netlists. ``ulv-netdelay study extraction`` extracts the six cells again with Magic's resistance extraction (``layout/extract_cell_rc.tcl``, ``extresist`` after ``extract``) and characterises every signed corner from those netlists in a build of its own under ``build/study/extraction/``, never ``build/lib/``. Magic 8.3.629 adds every coupling capacitor to the substrate capacitance of the resistor nodes as well, so its RC netlists hold 62 % to 100 % more capacitance than the C-only ones (3.41 fF against 1.85 fF for ``inv_2``). The study keeps Magic's devices and resistors and puts the C-only netlist's capacitors back onto the RC nodes, a net's substrate capacitance spread over its nodes in proportion to Magic's node capacitance and each coupling on the node that carries the net's name, so the two extractions differ in resistance alone. The signed libraries keep the C-only extraction unless the study finds the RC one closer to the kit at the nominal corner with no corner's tables moving past 5 %. A cell that Magic cannot extract with resistance is named with Magic's message and listed, and the C-only netlist never stands in for it.

Magic writes the capacitor lines in hash order, so two extractions of the same layout differ in line order. ``extract.py`` sorts the capacitors by their node pair and numbers them again, so a second extraction gives the same file. It also rejects a netlist whose subcircuit is misnamed, whose ports differ from the kit's port order, that holds no transistor or no parasitic capacitor, or that exceeds 50,000 bytes.

Decks and runs
--------------

Deck templates are plain ngspice decks in ``ulv_netdelay/decks/``, each with a title line and ``{placeholders}``.

.. list-table:: Deck templates
   :header-rows: 1
   :widths: 34 48 18

   * - templates
     - one deck holds
     - analysis
   * - ``arc.sp`` with ``arc_point.sp``
     - every arc, side state and input edge of one cell in one step of the characterisation, the input sources switched by ``alter`` between points
     - ``tran`` per point
   * - ``disable.sp`` with ``disable_point.sp``
     - one side state of a three-state disable arc, at every slew of the index
     - ``tran`` per slew
   * - ``zcap.sp`` with ``zcap_point.sp``
     - one state of the data inputs with the output disabled, both edges of a ramp on the output
     - ``tran`` per edge
   * - ``pincap.sp`` with ``pincap_point.sp``
     - every input pin and edge of one cell, at every state of the other inputs
     - ``tran`` per state
   * - ``leakage.sp`` with ``leakage_point.sp``
     - every input state of one cell
     - ``op`` per state
   * - ``stage.sp`` with ``stage_probe.sp``
     - many driver instances, each with its own driver cell, input edge and load, fed from one rising and one falling input ramp
     - one ``tran``
   * - ``sweep.sp``
     - one device at one \|VDS\|
     - ``dc``
   * - ``oncurrent.sp``
     - one device at \|VGS\| = \|VDS\| = VDD
     - ``op``
   * - ``netres.sp`` with ``netres_point.sp``
     - every kit resistor of one net, each alone behind its own 1 V source
     - one ``op``

A deck begins with its title, the model header and an ``.include`` of the cell netlist. The model header is every line of one section of the kit's combined model library, its ``.param`` lines and its ``.include`` lines in their order, with the include paths made absolute. The characterisation uses the corner's section (``tt`` or ``ss``). A mismatch deck uses ``tt_mm`` and adds ``.option seed=N``, and a ``_mm`` section without a seed is refused. The ``.include`` lines must not be copied alone, because ``MC_MM_SWITCH`` is set only by the section's own ``.param`` lines.

``VPWR`` and ``VPB`` are tied to the supply source, and ``VGND`` and ``VNB`` to ground. Every input is driven by a PWL source. Each point in the ``.control`` block sets the pin under test to its ramp and every other input to its side-state level with ``alter``, alters the load, runs its analysis, prints one line ``ulv KEY values`` and then drops its plot with ``destroy all``. Without that last step the plots pile up: ``a222oi_1`` at the nominal corner took 499 s of CPU time without it and 239 s with it. A deck therefore pays one process start and one model parse for all its points.

The runner writes each deck to ``build/decks/`` under the first 16 digits of its key, with its log beside it. It runs ``ngspice -b`` in a run folder per worker (``build/run/workerPID``), whose ``.spiceinit`` holds ``set num_threads=1``, with ``OMP_NUM_THREADS=1``. Every deck of a command runs in one pool of ``ULV_JOBS`` worker processes, whatever corner or cell thread asks for it, so ``ULV_JOBS`` bounds the ngspice runs of the whole command, one included. The command starts the pool from its main thread, because a worker asks for ``SIGKILL`` when the thread that forked it ends. A value of ``ULV_JOBS`` that is not a whole number of ASCII digits above zero (``1_0`` and `` 2`` included) stops the step with an error that names the variable.

Every line of an ngspice log must be a result line (``ulv KEY ...``) or one of the known messages below. Any other line fails the run, naming the deck and quoting the line, so a message that ngspice prints and then carries on from (``unsupported integration method`` for a misspelt ``method=``, which falls back to the default method and exits 0) is never taken as a good run. A run also fails when ngspice exits with an error, quoting the first line of its log that is not a known message, when a result line is repeated, empty, unparsed or not finite, or when an expected result is missing. Nothing is defaulted, and nothing from a failed run is cached. ``tests/test_runner.py`` feeds each known message, and sets every option that the deck templates use to a probe value that must show in ngspice's own option listing, because ngspice takes an unknown option (``.option bogusopt=1``) without a word.

.. list-table:: Known messages of an ngspice log
   :header-rows: 1
   :widths: 45 55

   * - line
     - why it is harmless
   * - ``Circuit: TITLE``
     - the deck's title echoed
   * - ``Doing analysis at TEMP = ... and TNOM = ...``, ``Using SPARSE 1.3 as Direct Linear Solver``
     - the temperatures and the default matrix solver of an analysis
   * - ``Initial Transient Solution``, its rules, ``Node Voltage`` and one ``NODE VALUE`` line a node or branch
     - the operating point printed before each transient
   * - ``No. of Data Rows : N``, ``Reference value : T``
     - the points a transient kept, and its progress
   * - ``NAME = VALUE`` with ``targ=``, ``trig=``, ``from=`` or ``to=``
     - a measurement that succeeded; a failed one prints ``failed``
   * - ``Note: Simulation executed from .control section``, ``Note: No compatibility mode selected!``
     - the run ends as the deck asks; the kit's models need no compatibility mode

A netlist that a deck includes from the project (a cell, a net, or a stand-in of the tests) is read before the deck runs, while its key is made. It may hold comments, ``.subckt`` and ``.ends``, element lines and, inside a subcircuit, ``.model`` and ``.param``. A control block, a ``shell`` or ``.exec`` line, or any other line is refused with the file and line, so an included file cannot run a command or change the deck. The kit's files are trusted and not read this way.

A cell netlist must define the cell with exactly the kit's ports in the kit's order, because every deck connects the ports in that order. Every device instance may set only the parameters that its kit subcircuit declares, since ngspice ignores any other without a word. ``mult`` and ``m`` are refused as well: the kit's devices use ``mult`` only in their mismatch term, so a nominal run would ignore it and a Monte Carlo run would not, and ``m`` copies the current with one mismatch draw for all copies. Parameters that the kit draws at random are refused too. ``deck.netlist_path`` checks each netlist once for each content, before any deck includes it, and names the file, line and parameter or port.

An unreadable cache entry is named on standard error, moved aside as ``KEY.unreadable``, and its deck is run again. Stored cell results, libraries, summaries and SPEF files are written under a temporary name and renamed into place. A stored cell result carries a digest of its inputs (``liberty.made_from``): the cell's netlist, the kit's model section with every file that it includes, followed recursively, every value of the kit's Liberty header that the tables depend on (thresholds, slew thresholds, derate, units and maximum transition), the ngspice version, the deck templates, and the modules that turn decks into tables (``characterise.py``, ``corners.py``, ``deck.py``, ``timing.py``, ``capacitance.py``, ``leakage.py``, ``arcs.py`` and ``table.py``). ``ulv-netdelay liberty`` and every library write refuse a stored result that cannot be read or whose inputs have changed, naming the cell and corner, and never build a library from it. The corner's summary (``build/lib/CORNER.json``) records the model section, the digest of every cell in the library and the library file's own SHA-256. Every reader of a library or summary (``liberty.library_path``, ``read_summary``, and through them the pin capacitance, table and index readers) refuses a library that is not the file its summary was written with, or one that holds a cell made from other inputs than today's, naming the cell and the command to run.

SIGINT or SIGTERM to a step, or Ctrl-C to its process group, kills its worker processes at once, and their ngspice runs with them (each worker and each ngspice run asks the kernel for ``SIGKILL`` when its parent ends, so neither outlives a killed parent). This holds with one job too, and for an ngspice that never returns, which ``tests/test_interrupt.py`` stands in with a script that sleeps and ignores SIGINT. The step then prints one line with the signal, the count of decks stored in the cache since it started and the cell results it stored, and exits with 128 plus the signal number, without a traceback. What was stored is complete, so a rerun continues from it and gives the same library text as a run that was never interrupted.

.. list-table:: Numerics
   :header-rows: 1
   :widths: 28 72

   * - item
     - value
   * - method
     - ``gear``
   * - ``reltol``
     - 1e-4. The leakage operating points use 1e-4 with ``abstol`` 1e-18 and ``gmin`` 1e-15, because ``a222oi_1`` did not converge at 1e-6. The device sweeps and the resistor values use 1e-6.
   * - ``abstol``
     - min(1e-12 A, 1e-5 of the smaller on current of ``nfet_01v8`` and ``pfet_01v8_hvt`` at the corner's process, supply and temperature), with the on current taken at \|VGS\| = \|VDS\| = VDD, W = 1 um, L = 0.15 um. Only ``tt_025C_0v49`` falls below the cap.
   * - ``vntol``
     - 1e-6 x VDD
   * - ``itl4``
     - 200
   * - breakpoints
     - the two corners of the input ramp, and seven more that cut the ramp into eight equal parts where the ramp is shorter than half the expected output slew
   * - maximum step
     - one twentieth of the expected output slew, or of the input ramp when the ramp is between half and one expected slew long. A point with no expected slew yet takes one four-hundredth of its stop time.
   * - step set for the edge
     - a run whose largest step was longer than a tenth of its own measured output slew (twice the step above) runs once more with its own delay and slew as the expected ones, and only the second run's figures are kept. A second run still past that step fails the cell.
   * - stop time
     - the later of the ramp's end and the input's 50 % point plus the expected delay, plus four expected slews and 2 ps
   * - settled
     - at the stop time the output lies within 1 % of VDD of its final rail
   * - unsettled point
     - run again with four times the stop time, at most four times, after which the cell fails

A fast ramp into a large load used to take a twentieth of the ramp as its step for the whole output edge, up to 8600 steps a transient at ``tt_025C_0v82``. ngspice cuts its step at a breakpoint to a tenth of the distance to the next one and then doubles it, so the seven extra breakpoints hold the step to at most a twentieth of the ramp while the input moves, and the output's own step applies after it. The breakpoints are the corners of a source ``vsteps`` that drives nothing. A slow ramp into a small load still takes the output's step for the whole ramp. A window around the expected output edge would avoid that, but the expected delay of such points, from the screening runs, lay up to 15 output slews from the measured one for ``a222oi_1`` at ``tt_025C_1v80`` (12 at the 95th percentile, read from the decks of one characterisation of the cell), so a window would often miss the edge.

The expected delay and slew of a grid point come from the screening runs at the four grid corners, looked up as in ``table.py``. Before screening they come from a drive resistance of 1.5 x VDD over the same smaller on current, into the load plus 5 fF, which only seeds the stop time. That resistance comes from the weak ``pfet_01v8_hvt``, so the screening points, the maximum-capacitance search and the fan-out-of-one slew can take a step longer than their own edge: at ``tt_025C_0v82`` it guessed 13.5 ns for a 95 ps edge of ``inv_2``, whose step of 169 ps gave a fall slew 9.8 % long. The rerun on the measured edge (previous table) keeps every table value, the grid corners included, from a run whose step was set for that value's own edge. In the main job at commit ``d89370b`` it repeated 53 runs over the 10,556 grid points of ``tt_025C_1v80``, 487 over the 8,748 of ``tt_025C_0v82`` and 156 over the 10,612 of ``tt_025C_0v49`` (``points_rerun`` in ``build/lib/CORNER.json``), and moved the fan-out-of-one slew that opens each index from 12.24 ps to 12.08 ps at 1.8 V and from 196.2 ps to 186.6 ps at 0.82 V. Limits are counts (steps, iterations, reruns), never seconds.

Measurement conventions
-----------------------

The conventions are read with liberty-parser from the header of the kit's ``sky130_fd_sc_hd__tt_025C_1v80`` Liberty, and are written unchanged into every library. A rise and fall pair that differs is an error.

.. list-table:: Conventions from the kit header
   :header-rows: 1
   :widths: 50 50

   * - attribute
     - value
   * - ``input_threshold_pct``, ``output_threshold_pct``
     - 50 %
   * - ``slew_lower_threshold_pct``, ``slew_upper_threshold_pct``
     - 20 %, 80 %
   * - ``slew_derate_from_library``
     - 1.0
   * - time, capacitance, voltage
     - ns, pF, V
   * - leakage power, current, resistance
     - nW, mA, kOhm
   * - ``default_max_transition``
     - 1.5 ns

Delay runs from the input's 50 % crossing to the output's 50 % crossing. Slew is the 20 % to 80 % time of the output divided by the derate. The input edge's 20 % to 80 % time equals the index times the derate, and the edge starts after a tenth of its own length (at least 5 ps). At the kit's corners the edge is a straight ramp, as in the kit's own tables. At the two derived supplies it has the shape of a real driver's output (see Input waveform). Each point measures its input edge, and an edge more than 0.5 % plus 0.1 ps off the asked value fails the point. Each library states its edge as its ``normalized_driver_waveform``, which the sign-off follows when it simulates again.

Input waveform
--------------

A cell driven by another cell is slower than behind a straight ramp of the same 20 % to 80 % time, because a real edge approaches its rail slowly after the middle of its swing. With straight ramps in every table, ``ulv-netdelay adder`` at commit ``c9ae187`` put the adder's path 13.7 % and 14.5 % short in OpenSTA at 0.82 V and 0.49 V (see Adder timing).

``waveform.py`` therefore measures each derived supply's input edge on a chain of four ``inv_2``, each loaded by three more ``inv_2`` inputs besides the next stage (a fan-out of four), behind an ideal fast ramp. The third stage's output is timed at 2, 5, 10, 20, 30, ... 80, 90, 95 and 98 % of its swing on both edges. Each edge is scaled to a 20 % to 80 % time of one and shifted to start at zero, its end segments are carried on straight to the rails, and the mean of the rising and falling edges in time is the corner's shape. Every input edge of every deck at that supply (the arcs, the pin capacitance, the disable and enable points, the stage, Monte Carlo and adder decks) is that shape scaled to its slew. The driver models' own reference inputs in their linear decks stay straight ramps, because only their 50 % crossing matters there. An unsettled chain runs again with a window four times longer, by count, and a crossing missing or out of order fails the corner.

The kit's corners keep the straight ramp, so their tables can be compared with the kit's, which were made with one (the kit's libraries state a ``ramp`` driver waveform). The corner's shape is part of the digest of every stored cell result, and the stored result of a corner whose shape has changed is refused.

Arcs and side states
--------------------

Each cell's function is read from the ``function`` attribute of the kit's Liberty (the function only, never a table), together with its pins and ``three_state``. Its area comes from the kit's LEF and its port order from the kit's SPICE netlist. ``arcs.py`` parses the function (``!``, ``'``, ``&``, ``*``, ``|``, ``+``, ``^``, brackets and juxtaposition) and, for each input, enumerates the states of the other inputs in which the output follows or opposes that input (the Boolean difference).

Each input pin gets one timing group per sense, as the kit writes them. A pin whose side states all follow it gets a ``positive_unate`` group, and one whose states all oppose it a ``negative_unate`` group. A non-unate pin (the select ``S`` of ``mux2i_2``) gets both, each built from the side states of its own sense.

Side states are screened first. Every state, with both input edges, is simulated at the four corners of the grid and at its centre (the middle slew and the middle load). For each timing group and output edge, the states that are slowest at any of those five points are kept, and only they are run on the whole grid. At each grid point the table takes the slowest kept state by delay, and its slew and energy come from that same state. Ties keep the first state. Taking the slowest of the input combinations that switch the output follows the thesis, section 3.5.1 (Gate Delay Estimation). The tables are written without ``when``, and ``build/lib/CORNER.json`` lists the kept states of each group.

All the side states and input edges of one cell that a step of the characterisation asks for share decks of at most 200 points, dealt out in turn, so a step pays one model parse for every 200 points and a long step keeps both cores busy when it is the last one running. Every source of an enable point is a ``pwl`` set by ``alter``, so enable points share the decks of the other arcs.

Three-state cell
----------------

``ebufn_4`` drives ``Z`` from ``A`` while ``TE_B`` is low, and ``Z`` is written with ``three_state : "(TE_B)"``.

.. list-table:: Timing groups of ebufn_4
   :header-rows: 1
   :widths: 14 22 16 48

   * - related pin
     - ``timing_type``
     - ``timing_sense``
     - definition
   * - ``A``
     - ``combinational``
     - ``positive_unate``
     - only the side states in which the output is enabled
   * - ``TE_B``
     - ``three_state_enable``
     - ``negative_unate``
     - delay and slew of ``Z`` driven to the level of ``A`` as ``TE_B`` falls, from the settled high-impedance state (see below)
   * - ``TE_B``
     - ``three_state_disable``
     - ``positive_unate``
     - delay from the ``TE_B`` threshold crossing to the driver's holding current falling to half, with ``Z`` held 10 % of VDD inside its driven rail by a DC source. ``cell_rise`` is the output leaving 0 for high impedance, and ``cell_fall`` the output leaving 1.

An enable table holds the cell enabled from its settled high-impedance state, which is the usual definition of an enable arc. Each enable point also runs from the state that a disable just before the edge leaves, so that the gap between the two starts is measured.

- Settled. The transient starts from the DC operating point with ``TE_B`` high, ``A`` at the side state and the conductance holding ``Z`` at the opposite rail. The conductance is switched off after one fast ramp, ``Z`` floats for 4 of the index's first slews, and ``TE_B`` then falls with the point's own ramp.
- Release. The state that a real disable leaves, in the same transient. With ``TE_B`` low and ``A`` at the opposite level, the cell drives ``Z`` to the rail opposite the enabled level. ``TE_B`` rises, and a conductance of 1 mS to that rail is switched on so that ``Z`` stays there while ``A`` moves to the side state. The conductance is switched off, ``Z`` floats for the same 4 first slews, and ``TE_B`` then falls with the point's own ramp. The other waits are a quarter, a half and one maximum transition of the corner, and the ramps before the measured one are as fast as the index's first slew.

The two starts differ in the charge on the node between the ``TE_B``-gated and the ``A``-gated transistors of the output stack (``a_320_309`` in the pull-up, ``a_393_47`` in the pull-down of the extracted netlist). Just after a release that node still holds most of the charge of the drive phase, which leaks away over microseconds, so a settled cell must charge it before ``Z`` moves. The conductance is a behavioural current source (``bpull``) whose control voltages are ``pwl`` sources, so every point sets them by ``alter``. The float time is a count of the index's first slew and not of the maximum transition, because a floating output at 0.49 V drifts by leakage. The energy of an enable point is integrated from the middle of the float, with the leakage before the edge taken there. A point fails when ``Z`` has crossed its 50 % level before the edge.

The table holds the settled start, which is the slower one at every grid point of the three signed corners. Against a cell enabled just after a disable (the release start), the table's delay is up to 10.42 % longer and its slew up to 20.31 % shorter. Those figures are stated and not judged. Both are at ``tt_025C_0v82`` and 0.5 fF, the delay at the first slew of the index (``check direct``, whose finer step gives it, where the first runs over the grid give 10.50 %) and the slew at the last (``starts`` in ``build/lib/tt_025C_0v82.json``), on the build of commit ``a56fbc6``. For each enable arc, ``starts`` records the grid point where the release start lies furthest from the table, and ``ulv-netdelay check direct`` judges the settled start at three points of each enable table and prints the release start beside it (see Own checks).

The sign-off runs an enable start of its own. Its deck solves the DC state with ``Z`` floating, pulls ``Z`` to the opposite rail, and lets it float before the edge, at the failing points for about 69 ns at 0.82 V and 24 us at 0.49 V. At ``tt_025C_1v80`` every enable item of its arcs check passes. At ``tt_025C_0v82`` and ``tt_025C_0v49`` it puts the enable slew at the largest input slews up to 8.0 % and 15.2 % longer than the table, so those two libraries leave the ``TE_B`` enable arcs out under ``arcs:`` rows in ``signoff/pending`` with the sign-off's figures. ``check direct`` fails when a signed library lacks the enable tables for either edge of ``Z``, unless the row that leaves the arc out names the sign-off's failing item of that arc and corner.

The disable delay runs from the ``TE_B`` threshold crossing to the moment when the driver's current into ``Z``, held 10 % of VDD inside its driven rail by a DC source, has fallen to half its value before the edge. It is written as a one-dimensional table over the input slew (template ``disable_N``), the slowest side state at each slew, with scalar zero ``rise_transition`` and ``fall_transition``. The definition measures the driver letting go and needs no load, no pull and no threshold on ``Z``, none of which Liberty's disable arc states. Its table has no load axis, which is how OpenSTA reads it. It differs from the kit's own definition, which is not published. At the nominal corner the medians against the kit's disable tables are 26.4 % for ``cell_rise`` and 213.9 % for ``cell_fall``, where the kit's table goes from +41 ps to -94 ps and the project's from +13 ps to -374 ps. The gap is reported by ``kitarcs`` beside the other arcs and not judged.

The sign-off does not simulate disable arcs, so ``ulv-netdelay check disable`` measures the same release another way at the largest slew of each signed corner, where the release is slowest. ``Z`` hangs on a resistor to the opposite rail, sized in the same deck from an operating point so that the driven cell holds ``Z`` 10 % inside its rail, as the DC source does. The delay runs from the ``TE_B`` threshold crossing to ``Z`` leaving its rail by the lower slew threshold (20 %). In a driver whose current falls slowly against the input, ``Z`` passes that level when the driver's conductance has fallen to 44 % of its start, against 50 % for the definition, so the two agree at slow slews. At fast slews the resistor's own time constant with the output's capacitance adds to the pulled figure, so fast slews are not compared. The limit is 20 %, which a factor of 2 or a swapped edge exceeds many times over (at 1.5 ns and 1.8 V the two edges are -374 ps and +79 ps).

The capacitance of ``Z`` is measured with the driver disabled at every state of ``A``, as the charge that a ramp source on ``Z`` delivers divided by VDD, at the corner's middle slew. Each state keeps the larger of its two edges, the larger over the states of ``A`` is written as the ``capacitance`` of ``Z``, and every state's value is kept in ``build/lib/CORNER.json`` (``output_capacitance``).

Index and refinement
--------------------

Each corner has one slew index, and each cell has a load index of its own.

.. list-table:: Indices
   :header-rows: 1
   :widths: 22 78

   * - quantity
     - rule
   * - fan-out-of-one slew
     - ``inv_2`` drives a load equal to its own input capacitance (the larger of rise and fall), and its faster output slew is fed back as the input slew until it moves by less than 1 %, in at most six rounds
   * - maximum transition
     - the kit's ``default_max_transition`` (1.5 ns) times the ratio of the ``inv_2`` fan-out-of-one delay at the corner to that at ``tt_025C_1v80``
   * - slew index
     - 7 geometric points from the fan-out-of-one slew to the maximum transition
   * - maximum load
     - at the middle slew of the index, the load at which the slowest output edge over every side state reaches the maximum transition within 1 %, found by secant steps from 10 fF and 100 fF in at most eight steps
   * - load index
     - 7 geometric points from 0.5 fF to the cell's maximum load
   * - ``max_capacitance``
     - the cell's maximum load, on the output pin
   * - ``max_transition``
     - the last slew of the index, on the output pin. ``default_max_transition`` is the largest over the library.

After the grid is run, the centre of each grid cell (the geometric midpoint of both axes) is simulated for every kept state. The slowest state's delay and slew there are compared with the bilinear lookup of the tables, and a value misses when it is off by more than 2 % and by more than 1 ps. For each missed cell the four edge midpoints are then simulated. The two at the middle slew on the cell's load lines show whether the slew axis bends, and the two at the middle load show whether the load axis bends. A point is added to each axis that bends, or to both axes when neither does. Up to three rounds are run, and the cells that a round creates are checked in the next. Misses that remain after the third round are listed as ``between_missed`` in ``build/lib/CORNER.json`` and counted by ``ulv-netdelay characterise``.

The specification allows 5 % or 2 ps between points. The index is refined to 2 % or 1 ps because the driver models will be looked up between points and need most of that bound for themselves.

``table.py`` holds the one lookup that every step uses. It is bilinear inside the grid and linear outside, as OpenSTA's lookup is.

Capacitance, leakage and energy
-------------------------------

.. list-table:: Definitions
   :header-rows: 1
   :widths: 22 78

   * - quantity
     - definition
   * - pin capacitance
     - charge delivered by the input source from the start of its ramp to the input's 50 % point, divided by the half swing it has moved by then, with the input ramp at the middle slew of the cell's grid and 0.5 fF on the output. Every state of the other inputs is run, and the largest value for each pin and input edge is kept. ``rise_capacitance`` and ``fall_capacitance`` are written with their mean as ``capacitance``. The deck stops at the 50 % point, so no output has to settle.
   * - leakage
     - VDD times the current from ``VPWR`` at the DC operating point of each input state, written as ``leakage_power`` with a ``when`` for the state. ``cell_leakage_power`` is the mean over the states.
   * - internal energy
     - VDD times the charge drawn from ``VPWR`` from time zero to the stop time, less leakage over that window, less C_load x VDD² for a rising output. Leakage is taken as the current before the input edge until the input's 50 % point, and as the current at the stop time from then on.
   * - energy table
     - the internal energy of the table's state at each grid point, written as ``rise_power`` and ``fall_power`` in ``internal_power`` per related pin, in pF x V² (pJ). A pin with two timing groups takes, at each point, the energy of the group whose delay is larger. Disable arcs carry no energy.

The charge over the whole edge, the sign-off's own measure, also holds the Miller charge that flows while the cell's output switches, after the input has passed its threshold. A driving stage has not delivered that charge when its own output crosses 50 %, so a library that carried it made every receiver look too heavy. With it, ``ulv-netdelay check stages`` put the sinks of the 20 um fan-out-3 nets driven by ``inv_2`` at the fan-out-of-one slew 13.9 % late at ``tt_025C_1v80`` and 15.4 % late at ``tt_025C_0v49`` against real receivers. ``inv_2`` at ``tt_025C_1v80`` takes 4.70 fF over its whole edge on both edges, and 4.47 fF (rise) and 3.76 fF (fall) up to its threshold. In a direct run of ``inv_2`` into three real ``inv_2`` receivers and 3 fF of wire at the middle slew, those values as lumped loads gave the real delays within 0.3 % on both edges, while 4.70 fF made them 2 % to 9 % late. ``tests/test_characterise.py`` repeats that comparison. The sign-off still compares the written ``capacitance`` with its charge over the whole edge within a factor of 1.35.

The load's whole C_load x VDD² is taken from the rising edge, so the sum of rise and fall energy equals the kit's split between internal and switching energy. That sum is what the sign-off compares.

Liberty file
------------

``ulv-netdelay characterise`` stores each cell's results as ``build/lib/CORNER/CELL.pickle``, written aside and renamed, and then writes the corner's library from every stored cell that ``signoff/pending`` does not leave out. A line on standard error reports each cell as it finishes, with its tables, grid, points run and ngspice CPU time. ``ulv-netdelay characterise --corner C CELL`` characterises one cell again and rewrites the library, and ``ulv-netdelay liberty`` rewrites a corner's library from the stored cells without simulating.

``liberty.py`` writes one library per corner. The header holds the units, thresholds and derate of the kit header, one ``operating_conditions`` group for the corner, a ``voltage_map`` for each supply pin, one delay and one energy template for each grid shape, and one ``disable_N`` template for each disable table length. Each cell holds its area, its ``cell_footprint`` (read from the kit's own Liberty), its leakage, a ``pg_pin`` group for each of ``VPWR``, ``VGND``, ``VPB`` and ``VNB`` in the kit's form (``pg_type``, ``voltage_name``, and ``related_bias_pin`` on ``VPWR`` and ``VGND``), each input pin with its capacitances, and the output pin with its function, ``power_down_function`` (``(!VPWR + VGND)``), ``max_capacitance`` and ``max_transition``, and for a three-state output also ``three_state`` and ``capacitance``. Every signal pin carries ``related_power_pin : VPWR`` and ``related_ground_pin : VGND``, and the header sets ``in_place_swap_mode : match_footprint``. The header holds one ``normalized_driver_waveform`` with the input edge of the corner at every slew of the index (``ramp`` at the kit's corners and ``inv_2_chain`` at the derived supplies), and every cell names it in ``driver_waveform_rise`` and ``driver_waveform_fall``. Each timing group carries ``related_pin``, ``timing_sense``, ``timing_type``, ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition``. ``index_1`` is the input slew and ``index_2`` the total output capacitance.

Kit corner study
----------------

The sign-off's kit median at ``ss_n40C_1v28`` is 14.27 % over the six cells (main job at commit ``d89370b``) against the limit of 10 % (17.6 % when only ``inv_2`` and ``nand3_1`` were built). ``ulv-netdelay study kit-corner`` shows where it comes from. It runs the slowest side state of every arc directly at rows and columns 0, 3 and 6 of the kit's 7 x 7 grid, at ``ss_n40C_1v28`` and at ``tt_025C_1v80``, writes each point beside the kit's value to ``build/study/kit_corner.csv``, and prints the median errors by edge, cell, slew and load together with the on currents.

.. list-table:: Direct runs against the kit's tables (``inv_2`` and ``nand3_1``)
   :header-rows: 1
   :widths: 22 39 39

   * - corner
     - falling output
     - rising output
   * - ``ss_n40C_1v28``
     - 24 % to 26 % faster than the kit
     - 10 % to 18 % slower than the kit
   * - ``tt_025C_1v80``
     - 8 % to 12 % slower than the kit
     - 8 % to 12 % slower than the kit

The on currents of the same run are 171 uA (``nfet_01v8``) and 14.6 uA (``pfet_01v8_hvt``) at ss, -40 C and 1.28 V, against 477 uA and 134 uA at tt, 25 C and 1.8 V. At the nominal corner both edges lie on the same side of the kit's tables, while at ``ss_n40C_1v28`` the two edges part in opposite directions. The corner is left out of the signed-off configuration until its median meets 10 %.

Test nets
---------

Fifteen nets are drawn by ``layout/nets.py`` for the SPEF files and the checks. Twelve are on metal 1 and metal 2, at three lengths, with one or three sinks. Three more have shapes that those forms cannot draw (see the second table). The same generator draws fan-out-1 trunks of 50, 100, 500, 1000 and 1500 um on both layers for the wire-share length sweep, which the driver playback also takes as loads. These ten are committed and rebuilt like the others, but only the fifteen are stage nets (``nets.net_paths``). A net is named ``LAYER_LENGTH_foN`` after its trunk and sink count (for example ``met2_2000_fo1``), or ``LAYER_LENGTH_near`` for the net with a sink at the driver. The driver pad is labelled ``DRV`` and the sink pads ``SNK1`` to ``SNKn``. A fan-out-3 net forks at the trunk's far pad into one branch straight on and one to each side. A branch point along a trunk is a pad, and each trunk piece between pads is cut into segments like any run.

.. list-table:: Test nets
   :header-rows: 1
   :widths: 20 20 30 30

   * - length
     - trunk
     - branches (fan-out 3)
     - width
   * - short
     - 20 um
     - 3 x 5 um
     - 0.14 um
   * - medium
     - 200 um
     - 3 x 20 um
     - 0.14 um
   * - long
     - 2000 um
     - 3 x 100 um
     - 0.14 um

.. list-table:: Nets of other shapes (values at 25 C)
   :header-rows: 1
   :widths: 18 50 8 12 12

   * - net
     - shape
     - sinks
     - wire capacitance
     - resistance
   * - ``met2_300_fo2``
     - a 300 um trunk forking at its far pad into a 30 um branch straight on and a 30 um branch to the side
     - 2
     - 28.1 fF
     - 435.0 ohm
   * - ``met1_500_fo5``
     - a 500 um trunk with a branch point 200 um along it (80 um and 40 um branches to ``SNK1`` and ``SNK2``) and a fork at the far pad (20, 60 and 100 um branches to ``SNK3`` to ``SNK5``)
     - 5
     - 67.9 fF
     - 966.6 ohm
   * - ``met1_400_near``
     - a 5 um stub from the driver pad to ``SNK1``, and a 400 um trunk from the driver pad to ``SNK2``
     - 2
     - 34.4 fF
     - 489.3 ohm

Every trunk and branch is cut into the fewest equal segments of at most 20 um that fit the grid on the metal resistor layer (``rmetal1``, ``rmetal2``), joined by plain-metal links 0.01 um long. Plain metal extracts without resistance, so the segments carry the whole length. ``layout/extract_net.tcl`` extracts with ``extract no resistance``, ``ext2spice lvs``, ``ext2spice resistor tee on`` and ``ext2spice cthresh 0``, with the substrate named ``0``. Magic then writes each segment as two ``sky130_fd_pr__res_generic_m1`` or ``_m2`` halves with the segment's capacitance at the middle node, a distributed T ladder. ``netlayout.py`` rejects a netlist whose subcircuit or ports differ from the generator's, whose count of resistor halves is not twice the count of segments, that holds no capacitance to ground, or that exceeds 50,000 bytes.

The kit's ``res_generic`` models carry ``tref = 30``, which ngspice 45 ignores with a warning and replaces by its own nominal temperature. ``resistor_values`` therefore copies the kit's ``.model`` line with ``tref`` written as ``tnom``, and reads the resistance of every instance at the corner's temperature from one operating point. Stage decks replace each kit resistor with a plain resistor of that value.

.. list-table:: Long nets at 25 C (``ulv-netdelay reduce``)
   :header-rows: 1
   :widths: 24 20 20 36

   * - net
     - R
     - C
     - plain-drawn trunk
   * - ``met2_2000_fo1``
     - 2416.6 ohm
     - 155.97 fF
     - 156.05 fF (``tests/test_nets.py``)
   * - ``met1_2000_fo1``
     - 2416.4 ohm
     - 169.53 fF
     - not drawn plain

``tests/test_nets.py`` requires the total resistance of the long metal 2 trunk within 2 % of one kit resistor of the same width and length, and its capacitance within 2 % of the same trunk drawn on plain metal 2.

Reduction and SPEF
------------------

``rcnet.py`` reads an extracted net into resistors and grounded capacitors. A capacitor to a supply or substrate node is taken to ground, and a node with no resistive path to ``DRV`` fails the read. The moments come from the MNA equations, solved with scipy's sparse LU, so a mesh is handled as well as a tree.

.. list-table:: Reduction
   :header-rows: 1
   :widths: 24 76

   * - quantity
     - definition
   * - driving-point moments
     - Y(s) = y1 s + y2 s² + y3 s³
   * - pi model
     - C_far = y2² / y3, C_near = y1 - C_far, R = -y3² / y2³ (O'Brien and Savarino)
   * - Elmore delay
     - minus the first moment of each sink's voltage transfer function
   * - D2M
     - ln 2 x m1² / sqrt(m2) for each sink
   * - skeleton
     - the driver pin, every branch point and every sink, with each unbranched run between two of them as three equal resistances. The run's inner capacitance C goes C/3 to each inner node and the rest to its two ends, split so that its first moment M (each capacitance times its resistance R_x from the run's start) is kept: C_end = M / R - C/3 and C_start = C/3 - C_end. Where one of those would be negative, C is split between the two nodes either side of its centre, M / (R C) of the run. A stub that reaches no sink puts its capacitance on the node it leaves.

For the uniform long trunk the pi's resistance is 0.48 of the total resistance, and its far capacitor holds 0.833 of the total capacitance. ``ulv-netdelay reduce`` gives 26.0 fF, 1160 ohm and 130.0 fF for the wire of ``met2_2000_fo1``.

``spef.py`` writes IEEE 1481 files in the Liberty's units (1 NS, 1 PF, 1 KOHM). A file names the driver's output pin (``Y`` of ``inv_2``, ``X`` of ``buf_8``), so every file is written once for each driver cell, together with a Verilog testbench (``build/spef/DRIVER/NET.v``) in which the driver is the instance ``drv`` and an ``inv_2`` named ``snkN`` receives the net at each sink. Internal nodes are renamed ``NET:k``.

.. list-table:: SPEF files
   :header-rows: 1
   :widths: 30 44 26

   * - file
     - holds
     - written for
   * - ``build/spef/DRIVER/NET.spef``
     - every resistor and every grounded capacitor of the extracted wire, with the resistances at the nominal corner's temperature
     - every corner
   * - ``build/spef/DRIVER/CORNER/NET_reduced.spef``
     - the skeleton of the wire
     - each signed corner, with that corner's resistances

Both files are ``*D_NET`` nets of the wire alone, with ``*DESIGN_FLOW "PIN_CAP NONE"``. OpenSTA adds the receivers' Liberty pins itself, with the rise capacitance on a rising output and the fall capacitance on a falling one, and reduces each file to a pi and a set of Elmore delays on both edges. A capacitor of zero value, such as Magic writes on the plain-metal links, is left out, and ``*DATE`` holds the time of writing in UTC.

The skeleton keeps every path resistance and every sink's Elmore delay exact, with or without the pins, because each run keeps its resistance, its capacitance and the first moment of that capacitance. Its second moments are not kept: ``reduce`` records the largest relative second-moment error of each net's sinks with the pins in place, and the node count, in ``build/nets/reduced_CORNER.json``, 0.8 % to 2.5 % and 4 to 13 nodes on the drawn nets. It replaced a star (the wire's pi with one resistor from its far node to each sink, sized from the sink's Elmore delay), which reached each pin through 4.7 to 6.6 times the net's real path resistance. The receiver's nonlinear input charge then moved the sink far more than in the full net. In a probe at 1.8 V the star was up to 8.9 % late in sink delay and 10.1 % in sink slew against the full net with real receivers, and in ``ulv-netdelay montecarlo`` at commit ``3fe0e19`` its mean delay at the rising sinks of ``buf_8`` into ``met1_2000_fo3`` was 8.9 % late and its sigma 6.7 ps against the full net's 1.8 ps. A star element also came out negative on unbalanced trees (a sink next to the driver), where the skeleton has no case that it cannot write. A net whose reduced form cannot be written is recorded as a miss with its reason, and every other net is still written and timed.

A row ``spef:reduced/CORNER/present`` in ``signoff/pending`` keeps the reduced files of that corner from being written, and a row ``spef:detailed/CORNER/present`` keeps the detailed files out of the checks at that corner. A reduced file that misses a check at a corner is listed under that key with its worst error.

The reduced file was first written as an ``*R_NET``, with the pi at the driver and each sink's Elmore delay under ``*LOADS``. OpenSTA 3.1 saves the one reduced parasitic of an ``*R_NET`` under the rise transition only, as a comment in its SPEF reader says, and ``report_dcalc`` shows no pi for a falling output, only the pin capacitance. Nets that the project never drew were extracted, reduced and written with the project's code, and timed in OpenSTA from the ``tt_025C_1v80`` library against direct ngspice runs of the same stages. The ``*R_NET`` files were right at every rising output and 11 % to 93 % early at every falling one, while the detailed files with OpenSTA's default calculator (``dmp_ceff_elmore``) lay within -5.2 % to +2.6 % at every sink. The skeleton is a ``*D_NET``, so OpenSTA reduces it as it does the detailed file. ``tests/test_spef.py`` times it through OpenSTA on both output edges against each sink's Elmore delay and the detailed file's arrival, and ``readers`` fails a file for which OpenSTA shows no pi at the driver on one of the two edges.

OpenSTA 3.1 reads a ``*D_NET`` mesh as a tree and drops the resistor that closes each loop. ``tests/test_spef.py`` keeps this as a strict expected failure, and ``signoff/pending`` lists it as ``miss:spef:mesh``. Every drawn net is a tree. ``write_spef``, and so ``reduce``, refuses a net with a resistor loop, naming the file and line of each resistor that closes one. ``reduce`` writes its files beside ``build/spef`` and swaps them in only when every file is written, so a net that fails leaves the previous set in place and is named in the error.

The steps ``reduce``, ``drivers`` and ``wireshare``, and the checks ``stages``, ``playback`` and ``drivingpoint``, take ``--nets DIR``, a folder of extracted nets that a user brings. Each file holds one subcircuit named after the file, with a ``DRV`` port and sinks ``SNK1`` to ``SNKn`` for any n, and branch points anywhere along a run. Its resistors are the kit's ``res_generic`` instances or plain resistors with their values. Every net of the folder is a stage net. Outputs go to ``build/netsets/NAME`` in the drawn set's layout, and the drawn set's outputs are never touched. ``reduce --nets`` refuses a file with no ``DRV``, no sink, an island, a resistor loop, or a subcircuit not named after its file, naming the file and line. It writes the other nets, records the refused files under ``refused`` in ``reduced_CORNER.json``, lists them and exits 1. ``wireshare --nets`` gives no length crossings, because they need the drawn fan-out-1 trunks of several lengths, and it says so. ``check stages`` times every SPEF form that exists. A reduced file that ``reduce`` did not write is listed as a miss with its reason, its detailed file is still timed, and the check fails unless ``signoff/pending`` leaves the reduced form out at that corner.

Driver models
-------------

``driver.py`` fits a Thevenin driver to each arc, output edge, signed corner and input slew: a ramp of the full swing that starts ``t0`` after the input's 50 % point and lasts ``dt``, behind a resistance ``Rd``, as in Dartu, Menezes and Pileggi, "Performance Computation for Precharacterized CMOS Gates with RC Loads". The library written for the corner is the only source, read through ``table.py``.

.. list-table:: Fit
   :header-rows: 1
   :widths: 18 82

   * - quantity
     - rule
   * - ``Rd``
     - the slope of the output slew against load in the table at the input slew, interpolated in load between the middles of the load intervals so that it is continuous in load (held at the first and last interval's slope outside them), times the slew derate and divided by ln((1 - l) / (1 - u)) with the slew thresholds l and u (ln 4 for 20 % and 80 %), because a step behind ``Rd`` into C takes ``Rd`` C ln 4 between them
   * - ``t0``, ``dt``
     - the ramp behind ``Rd`` into the effective capacitance gives the table's delay and slew at that capacitance. The ramp's response has a closed form (Lambert's W inside the ramp, a logarithm after it), so only ``dt`` is searched. A table slew shorter than the step behind ``Rd`` has no ramp and fails the fit.
   * - effective capacitance
     - as Qian, Pullela and Pillage: the charge that the source has put on the pi load when the output crosses its threshold equals the charge that the effective capacitance holds then. The pi is the net's loaded pi with the receiving ``inv_2`` pin capacitance of the output edge, and the charge comes from the exact solution of the pi behind ``Rd`` under the ramp. The effective capacitance is the root of that balance, found by Brent's method between the near and the total capacitance to 0.1 %. A load without resistance takes its total capacitance, and otherwise the bracket is widened by the tolerance, because near a pure capacitance the balance sits on the bracket's end. A bracket without a root fails the fit, naming the slew and load. The fixed-point pass that stood here before never settled for ``inv_2`` into the 2 mm fan-out-3 nets at 1.8 V, because the slope of one load interval jumps at each table load (1417 ohm to 1508 ohm at 58.10 fF for the falling edge) and the balance then steps across zero without a root.

Playback compares the fitted driver with a direct run of the cell's extracted netlist into the full extracted net with a real receiving ``inv_2`` at every sink, as the stage timing check and the wire share have, in the side states that the table was built from, of which the slowest at the pin is taken. The model's sinks carry the receiver's pin capacitance of the output edge, which ``check capacitance`` shows reproduces a real receiver. ``drivers`` also plays each arc's worst sink figure once more with the model driving the full net into real receivers, and parts its error into the driver's share (the model with real receivers against the direct run) and the receivers' (pin capacitors against real receivers). The driver into the net's pi is compared at the pin, and the same driver at its effective capacitance into the full linear net is compared at every sink, for delay and for slew. The limit is 5 % or 2 ps, whichever is larger. The held-out slews lie at 0.3 and 0.7 of each interval of the corner's slew index in log scale, which the refinement never simulates, and the nets are loads that the fit never saw. An enable arc is played back from the settled start that its table holds: the direct run has the sources of the settled enable points (see Three-state cell) in decks of its own, and the model's linear net starts at the opposite rail. A ``three_state_disable`` arc gets no model, because its table has no load axis and the released output drives no net. A cell is not played into a net whose total load with the pins is past the cell's ``max_capacitance``, because the tables that the model is fitted to end there.

The direct runs of one slew share decks as the stage timing check's do, each net with its own driver instance. The fitted drivers run in a small deck each, with no device models, at a fortieth of the slew at the effective capacitance.

``ulv-netdelay drivers`` plays back every arc at every held-out slew into every net, the length-sweep trunks included, at each signed corner and writes ``build/drivers/CORNER.json``. An arc that misses anywhere, or whose fit fails anywhere, stops the step with its worst point and the ``signoff/pending`` row that would leave it out. A row ``drivers:CELL/PIN/SENSE/EDGE/CORNER/present`` leaves the arc out of the file and out of the playback check at that corner. ``ulv-netdelay check playback`` takes its loads for each cell and corner from every net of the folder, by the load and not by the name: the largest total load within the cell's ``max_capacitance`` and the one nearest half of it, and for ``inv_2`` and ``buf_8`` also every one of the fifteen nets in range. Every arc is played into its cell's nets at the lowest and the highest held-out slew of the corner. A cell whose range holds no net fails the check, because its arcs would have no playback point. It is an accuracy gate.

Wire share
----------

``ulv_netdelay/wireshare.py`` runs each stage three times in one transient, each run with its own driver instance on the same input ramp: the full extracted net with a real ``inv_2`` at every sink (Dfull), the net's wire capacitance lumped at the driver pin with the receivers there (Dc), and the receivers alone at the pin (Dpins). At each sink the wire share is (Dfull - Dpins) / Dfull and the resistive share (Dfull - Dc) / Dfull. The stages are every net, the fifteen and the ten sweep trunks, driven by ``inv_2`` and by ``buf_8`` on both input edges, at the first, middle and last slew of each signed corner's index; CI's sample runs the middle slew alone.

At 0.49 V a stage takes microseconds while a 2 mm wire delays its sink by about 0.2 ns, and ngspice prints six digits. The differences are therefore timed inside the transient, from one node's 50 % point to another's (``stage_span.sp``): Dfull - Dc from the lumped instance's pin to the sink, Dfull - Dpins from the pins-only instance's pin to the sink, and the wire delay from the full instance's own pin to the sink. Each difference is printed to six digits of its own. Every deck is run at 40 and at 80 steps per expected output slew, and a share's resolution is its change between the two, at least 1e-5 for the six digits of Dfull. A share below its resolution is written as an upper bound, never as a number.

For each layer, driver, input edge and corner, the fan-out-1 trunks at 20, 50, 100, 200, 500, 1000, 1500 and 2000 um give the length below which the wire share stays under 5 %, so that the wire can be ignored, and the lengths at which the resistive share first passes 5 % and the wire share first passes 50 %, interpolated in log length between the drawn lengths on each side. A share that never passes is reported as beyond the longest drawn length, one that passes at the shortest as at or below it, and a crossing next to a share whose resolution exceeds the limit as undecided.

The same shares are taken from the driver model, fitted again for each of the three loads: the Thevenin ramp at the effective capacitance of the net's loaded pi drives the full linear net with the pin capacitance at every sink, and the ramps fitted to the lumped load and to the pins alone drive those, in one linear deck run at the same two step counts. A source fitted to the full net and reused for the other two loads put the model's crossings 1.5 to 2 times too far out. An arc that ``signoff/pending`` leaves out of the driver models, or whose fit fails there, has no model figures.

``ulv-netdelay wireshare`` writes ``build/wireshare/CORNER.json``, ``build/report/resistive_share.png`` and its copy ``doc/resistive_share.png``, and ``doc/wireshare.rst`` through the report step. ``--sample`` runs only the fixed sample that CI runs (``inv_2`` and ``buf_8``, input rising, into the seven fan-out-1 met2 trunks at every signed corner) and writes ``build/wireshare/sample/CORNER.json``. ``ulv-netdelay run`` runs every stage, and ``run --no-sweep`` the sample.

Delay spread
------------

``montecarlo.py`` draws transistor mismatch from the kit's ``tt_mm`` section, copied whole with its parameters, so every transistor instance draws its own values (``nfet_01v8`` in its subcircuit's ``.param``, ``pfet_01v8_hvt`` in the ``delvto`` of its M line). ``.option seed=N`` in the deck fixes every draw of the deck. ``set rndseed`` does not, because ngspice seeds again from its process id after reading ``.spiceinit``.

A stage is one driver cell (``inv_2`` or ``buf_8``) with its input ramp at the corner's fan-out-of-one slew, one of the fifteen nets, and a real ``inv_2`` at every sink. Both input edges run in one transient, each on its own driver instance. Three loads hang on the same driver pin and the same receivers through switch resistors of 1 mOhm (closed) and 1 TOhm (open): the full extracted net, the reduced net read back from the reduced SPEF file that ``reduce`` wrote for the corner (``spef.read_spef``), and the net's pi with the mean pin capacitance at every sink. The first transient runs the full net. ``alter`` on the switches then connects the reduced net for a second transient, and the pi for a third, which is measured at the driver pin only. Element ``alter`` keeps every draw, while ``reset`` and ``alterparam`` would load the circuit again, so the three delays of a sample share the driver's and the receivers' draws and are paired. ``tests/test_montecarlo.py`` switches every load to the reduction and straight back, and finds the second transient's delays equal to the first's to every printed digit.

One deck holds K independent copies of the stage, each with its own driver and receivers, so one parse serves K samples. A deck's seed is the stage's place among the known corners, drivers and drawn nets times 100, plus the deck's number, so no two decks of any stage or corner share a seed. A deck in which any copy has not settled is run again whole, with the same seed and K and a window four times longer, at most four times, so every copy keeps its draw. A sample run again alone would take another draw, and the slowest samples would be replaced by typical ones. A deck that still has not settled fails its stage, naming the deck and its seed, and no sample is dropped or replaced.

The decks use KLU, which ran the low-supply decks about twice as fast as the default solver, and ``rshunt=1e12``, a 1 TOhm shunt at every node, so that the nets behind open switches have a defined operating point. KLU still reaches some operating points through gmin stepping, and the runner takes the notes of a stepping that completed. A stepping that fails prints a warning of its own, which fails the run. The largest time step is a twentieth of the driver's expected output slew, and the first window is half the stage decks' stop time at the nominal supply and the whole of it at the low supplies.

.. list-table:: Copies a deck
   :header-rows: 1
   :widths: 20 20 60

   * - supply
     - K
     - ngspice CPU a sample (inv_2 into met2_2000_fo3, buf_8 into met1_20_fo1)
   * - 1.8 V
     - 5
     - K = 1: 1.71 s, 1.71 s; K = 2: 1.73 s, 1.53 s; K = 5: 1.63 s, 1.19 s; K = 10: 1.99 s, 2.27 s
   * - 0.82 V
     - 2
     - K = 1: 4.06 s, 1.71 s; K = 2: 4.19 s, 1.51 s; K = 5: 5.58 s, 1.58 s; K = 10: 7.43 s, 2.44 s
   * - 0.49 V
     - 2
     - K = 1: 2.70 s, 1.92 s; K = 2: 2.43 s, 1.96 s; K = 5: 3.46 s, 2.57 s; K = 10: 4.46 s, 2.88 s

The CPU of a sample grows with K past a few copies, because ngspice's time per step and its expansion of the kit's subcircuits grow faster than the circuit. The table was measured with one deck of each K, 20 steps per expected output slew and KLU, six decks side by side on six cores.

Every stage runs 100 samples at each signed corner. ``build/montecarlo/CORNER.csv`` holds every sample (stage, sample, deck, seed, edges, node, and the delay and slew of the full net, the reduction and, at the pin, the pi), and ``build/report/montecarlo/`` one histogram a stage with the full net and the reduction on the same axes at the far sink. ``doc/montecarlo.rst`` gives for each corner the mean, the sigma with its 95 % chi-square interval, sigma over mean for the full net and the reduction, the sigma gap and the mean gap at the far sink, and ``doc/spread.png`` sigma over mean against supply for each driver and net length, the answer to how much spread a stage must budget.

The sigma of the reduction must lie within 3 ps or 8 % of the full net's, whichever is larger, at every sink and edge, and the pi's at the driver pin. ``ulv-netdelay run`` applies the limit to every stage, and a corner whose reduction misses anywhere stops the step unless ``signoff/pending`` leaves the reduced SPEF form out there, with its worst gap. ``ulv-netdelay check sigma`` runs the fixed sample named in ``checks/sigma.py``, ``inv_2`` into ``met2_2000_fo3`` and ``buf_8`` into ``met1_2000_fo3`` at ``tt_025C_1v80``, where the wire is a large share of the stage. ``--stage DRIVER/NET`` runs one stage of the sample alone, as the planted fault does. It is an accuracy gate. Where ``signoff/pending`` leaves the reduced form out at the corner, the check prints the reduction's figures as not judged and judges the pi. At the low supplies the wire is a small share of every stage delay, so the gate there tests little, and ``doc/montecarlo.rst`` says so.

Adder timing
------------

The 4-bit adder in ``rtl/adder4.v`` has two 4-bit operands, a carry in, four sum bits and a carry out. ``adder.py`` maps it with Yosys onto each signed library with ``abc -g NAND``, because the six cells hold no 2-input gate and ABC's Liberty mapper needs one. ``sta/cells_map.v`` then turns each 2-input NAND into ``nand3_1`` with ``C`` tied high, each inverter into ``inv_2``, and each buffer into two ``inv_2``; a buffer is inserted wherever a port would be driven straight from another net. The mapped netlist holds 28 ``nand3_1`` and 20 ``inv_2``, and it is refused if it holds any other cell, an ``assign`` or an undefined constant. ABC's note that the network is combinational is the only Yosys message that a good run may print. Yosys runs with ``TMPDIR=/tmp``, because ABC hangs where the temporary folder's path is long and ``TERM`` is unset.

OpenSTA times the netlist with ``sta/adder_paths.tcl``. The corner's fan-out-of-one slew (the index's first slew) is set on every input, and the rise and fall capacitance of the ``inv_2`` input is set as the load on every output. There is no clock, so every path is an unconstrained max path. ``report_checks -sort_by_slack`` lists up to 1000 paths per end point, which is all 274 of the adder's, and the script writes SDF. A second process (``sta/adder_sdf.tcl``) reads the SDF back. It must print no warning, annotate every arc, and give the same worst arrival. ``check readers`` runs both at every signed corner.

Paths are taken in order of arrival. For each path, a Python evaluator built from the library's ``function`` attributes tries every level of the other eight inputs. A path is sensitised by a vector when every side input of every gate holds one level before and after the start's edge, every gate follows its path input, and every node moves as OpenSTA's edges say. The worst path at the nominal supply runs from ``b[0]`` through a gate whose side input is the path's own earlier node, so no vector sensitises it. The first sensitised path is simulated with the whole adder at transistor level in one deck: every instance uses its extracted netlist, the path's start ramps at the same slew, every other input is tied to its rail, and a real ``inv_2`` loads every output. The delay runs from the start's 50 % point to the end's 50 % point. ``ulv-netdelay adder`` writes ``build/adder/CORNER.json`` with the path, its vector, both delays, the gap to the topological worst path and the number of paths passed over as false.

``ulv-netdelay check paths`` (``checks/paths.py``) is the specification's gate. It times the adder again at every signed supply and fails when OpenSTA's arrival of the first sensitised path is more than 10 % off the transistor-level delay, or when the adder cannot be mapped, timed or simulated, or no path can be sensitised. With straight input ramps at every corner (libraries of commit ``c9ae187``) the path came out 7.9 % short at 1.8 V, 13.7 % short at 0.82 V and 14.5 % short at 0.49 V, with OpenSTA faster at almost every stage and worst where a stage's output falls. The input waveform of the derived supplies (see Input waveform) brought the two low supplies within the limit; the figures of the last run are in the results. The planted fault ``paths_end_slew`` reads the end slew where the transistor-level delay stands, and the gate must fail on it.

Stage decks
-----------

``stage.py`` puts many driver instances into one transient, each driving its own load (a lumped capacitor, a pi, or a full extracted net with pin loads or with real receiving cells). Each stage names its driver cell and input edge, or takes the deck's. A deck holds one input source for each edge in use (``in_rise`` and ``in_fall``), both with the same ramp, and includes the netlist of every driver cell and of every other cell placed in the loads. Each instance measures delay and slew at its output pin and at any probe node, and a span measures the time between two nodes' 50 % points, which may belong to different instances of the deck. A deck whose output has not settled is run again with four times the stop time, at most four times. ``tests/test_stage.py`` requires a stage delay and slew within 1 % of the arc deck's at the same slew and load, and ``tests/test_stages.py`` requires a deck with both drivers and both edges to give each stage's delay within 0.1 % of a deck of that stage alone.

The largest time step is a twentieth of the input ramp, but at least the stop time over 5000, as ``drivingpoint`` uses it. When every stage of a deck gives its expected output slew, the step is instead the fastest of these slews over a count that the caller sets (20 in the arc decks), with the breakpoints of the arc decks across a short input ramp.

Cache
-----

The cache key is the SHA-256 of the exact deck text that ngspice reads, in which each line that reads a file (``.include`` and the other ``.inc`` forms in any case, and ``.lib FILE SECTION``, with quotes and trailing comments as ngspice 45 takes them) is replaced by the SHA-256 of the file that it reaches, itself expanded the same way, recursively. The ``.lib`` section name is kept. Lines are split at the newline alone and files are read as bytes. The only other normalisation is the one that ngspice makes as well: every carriage return is dropped. A form feed or any other character that Python would take as a line break is kept, so a netlist changed that way gets a new key. The run folder's ``.spiceinit`` and the version line of ``ngspice -v`` follow. A new model file, an edited netlist or a new simulator therefore changes every key that depends on it. A missing file or an include loop raises an error.

Every reached file is read again for each key, because a coarse file system clock can give an edited file its old modification time. ``tests/test_cache.py`` edits an included netlist, once with its old modification time restored, and expects a new key.

Results are stored as ``build/cache/XX/KEY.json``, written to a temporary file and renamed, so a worker never reads half a result. Each entry carries the SHA-256 of its own results, and an entry whose content does not match it (edited, say, to NaN or to a negative delay) is named on standard error, moved aside as ``KEY.unreadable`` and run again. A file counts as the kit's when its path as written, or with its links followed, lies under ``PDK_ROOT``, or when a kit file reached it, so a kit reached through links is still not read as a project netlist. Each entry also keeps the run's CPU time, wall time, transient count and time-step count for ``ulv-netdelay bench``. Deleting ``build/cache/`` forces every deck to run again.

Command-line steps
------------------

.. list-table:: Steps
   :header-rows: 1
   :widths: 44 56

   * - command
     - does
   * - ``ulv-netdelay extract [--out DIR] [CELL ...]``
     - extracts the six cells, or those named, into ``build/cells/`` or ``DIR``
   * - ``ulv-netdelay supplies``
     - sweeps the devices and writes ``build/supplies.json``
   * - ``ulv-netdelay report``
     - writes ``doc/supplies.rst`` from ``build/supplies.json``
   * - ``ulv-netdelay characterise [--corner NAME] [CELL ...]``
     - characterises the six cells, or those named, at every corner or those named, stores each cell, and writes each corner's library and summary from every cell stored for it. It names the cells left out and those not stored yet, and exits 0 when every cell asked for is stored. The derived corners are known once ``build/supplies.json`` exists.
   * - ``ulv-netdelay liberty [--corner NAME]``
     - rewrites the libraries from the stored cells
   * - ``ulv-netdelay bench [--corner NAME] [CELL ...]``
     - characterises from an empty cache under ``build/bench/``, one cell after another, and writes ``build/bench/bench.json``
   * - ``ulv-netdelay study kit-corner [--corner NAME]``
     - direct runs against the kit's tables at a kit corner (default ``ss_n40C_1v28``) and at the nominal corner
   * - ``ulv-netdelay study states CELL PIN EDGE --slew PS --load FF [--corner NAME]``
     - every side state of a pin's arcs to one output edge at one point, slowest first
   * - ``ulv-netdelay study closest [--report FILE] [--count N]``
     - the sign-off's arcs items nearest their limit: a delay against the slowest side state that the sign-off ran, a slew against the nearest end of the range of its states, as a share of 5 % or 2 ps
   * - ``ulv-netdelay nets``
     - draws and extracts the fifteen nets and the ten sweep trunks into ``build/nets/drawn/``
   * - ``ulv-netdelay wireshare [--corner NAME ...] [--sample]``
     - the wire and resistive share of every stage, or of the CI sample, at the signed corners
   * - ``ulv-netdelay reduce``
     - pi, Elmore and D2M of every net at each signed corner, and its SPEF files
   * - ``ulv-netdelay check kitarcs [--corner NAME] [--lib FILE] [CELL ...]``
     - the ``kitarcs`` check
   * - ``ulv-netdelay check drivingpoint [--corner NAME ...]``
     - the ``drivingpoint`` check, by default at every corner that ``signoff/pending`` does not leave out
   * - ``ulv-netdelay check readers``
     - the ``readers`` check
   * - ``ulv-netdelay check disable [--corner NAME ...]``
     - the ``disable`` check, by default at every corner that ``signoff/pending`` does not leave out
   * - ``ulv-netdelay check stages [--corner NAME ...] [--calculator NAME]``
     - the ``stages`` check, by default at every corner that ``signoff/pending`` does not leave out. With ``--calculator arnoldi`` or ``dmp_ceff_two_pole`` the same table is printed for that OpenSTA delay calculator and is not judged.
   * - ``ulv-netdelay drivers [--corner NAME ...]``
     - the full playback sweep of the driver models at the signed corners, ``build/drivers/CORNER.json``
   * - ``ulv-netdelay run [--signed] [--no-sweep]``
     - ``extract``, ``supplies``, ``report``, ``characterise`` at every corner (with ``--signed`` only those that ``signoff/pending`` does not leave out), ``nets``, ``reduce``, ``drivers`` (left out with ``--no-sweep``, as CI does) and ``report`` again, and a list of the files written and of the parts left out

``kitarcs``, ``drivingpoint`` and ``stages`` print one line per item, the worst item and a last line ``NAME: PASS`` or ``NAME: FAIL``. ``stages`` also prints the worst sink for each corner, driver, SPEF form and input edge, and a check that cannot run prints ``stages: FAIL`` with the reason. ``readers`` stops at the first file that fails and names it. Every check exits with 1 on a failure.

.. list-table:: Environment
   :header-rows: 1
   :widths: 24 36 40

   * - variable
     - default
     - sets
   * - ``ULV_JOBS``
     - the number of cores
     - ngspice processes run side by side
   * - ``ULV_BUILD``
     - ``build``
     - the build folder
   * - ``ULV_CELL_NETLISTS``
     - ``tests/cases/cells``
     - the folder of cell netlists that decks include
   * - ``PDK_ROOT``, ``PDK``
     - ``/opt/pdk``, ``sky130A``
     - the process kit

``bench.json`` gives, for the corner index and for each cell, the number of decks, ngspice CPU and wall time, transients and time steps, and for each cell also its grid, tables, points, CPU time per table, steps per transient, CPU time per step and kept side states. The total adds the share of the cores that ngspice used.

Own checks
----------

The project's own checks are in ``ulv_netdelay/checks/``.

.. list-table:: Own checks
   :header-rows: 1
   :widths: 16 58 26

   * - check
     - compares
     - fails when
   * - ``kitarcs``
     - each timing table of the library at ``tt_025C_1v80`` against the kit's table of the same related pin, timing type, sense and table name, at the kit's grid points that lie inside the own grid. The median error of each table is judged.
     - a median exceeds 20 %, or a kit arc is missing that ``signoff/pending`` does not leave out
   * - ``drivingpoint``
     - ``inv_2`` and ``buf_8`` driving each full extracted net, with the receivers' pin capacitance at every sink, against the same driver into the net's loaded pi. The driver-pin delay is compared at the corner's middle slew, for both input edges, at ``tt_025C_1v80``, ``tt_025C_0v82`` and ``tt_025C_0v49``. All stages of one driver and edge share one transient.
     - a delay differs by more than 5 % and by more than 2 ps
   * - ``readers``
     - OpenSTA reading every SPEF file of the signed corners with its testbench (``sta/read_spef.tcl``), a detailed file with the nominal library and a reduced file with its own corner's. On each output edge the driver's pi must hold the wire and the pins within 1 %, OpenSTA's wire capacitance must match the file's within 1 %, and every sink must have a rising and a falling arrival.
     - any warning or error line, an unannotated driver, or a pi, capacitance or arrival missing or off
   * - ``playback``
     - the fitted drivers of the fixed set (see Driver models) against direct runs of the cells into the full nets, at the pin and at every sink, for delay and slew, at every signed corner. It is an accuracy gate.
     - a figure differs by more than 5 % and by more than 2 ps, a fit fails, or a file is missing
   * - ``capacitance``
     - for every cell, input pin and receiving edge at every signed corner, ``inv_2`` at the middle slew of the index driving three receivers of that pin, their other inputs in the state that gave the written capacitance and their outputs unloaded, against ``inv_2`` driving three times the written ``rise_capacitance`` or ``fall_capacitance`` as one capacitor. It stands in for the sign-off's capacitance comparison, which measures the whole charge of the edge (see Sign-off).
     - a delay differs by more than 5 % and by more than 2 ps
   * - ``disable``
     - each disable table's value at its largest slew, at every signed corner, against a second simulation of the same release with ``Z`` on a resistor to the opposite rail (see Three-state cell)
     - a value differs by more than 20 %, a library or a disable table is missing, or the pulled output does not start 10 % inside its rail
   * - ``direct``
     - fixed points of the library against direct runs whose largest step is a quarter of the step that the first run's own output edge sets, the slowest side state at each: ``inv_2`` ``A`` falling at the grid corner of the first slew and first load and at the point 3 % inside it in slew and load, and ``mux2i_2`` ``S`` positive-unate falling at the last slew and first load and 3 % inside. At every signed corner the library must carry the ``TE_B`` enable arc of ``ebufn_4`` with delay and slew tables for both edges of ``Z``, and each enable table is run from both starts at the first and the last slew at the first load and at the last slew between the first two loads. The settled start is judged and the release start printed. An enable arc that ``signoff/pending`` leaves out under the sign-off's failing item is run against its stored table and printed. It is an accuracy gate.
     - a judged delay or slew differs by more than 5 % and by more than 2 ps, a library lacks an enable table and no row names the sign-off's failing item, a listed arc is in the library, or a library, table or summary is missing
   * - ``stages``
     - OpenSTA's arrival at every sink pin (``snkK/A``) of each net's testbench, with ``inv_2`` and with ``buf_8`` as the driver, from each SPEF form and the corner's library with the default calculator (``dmp_ceff_elmore``), against a direct ngspice run of the same stage with real ``inv_2`` receivers. Both input edges are run at the index's first slew (the ``inv_2`` fan-out-of-one slew) and at its middle slew, at every signed corner. It is an accuracy gate.
     - an arrival differs by more than 10 % at any sink and edge, or a SPEF, testbench, library or index file, ``sta`` or an arrival is missing, or OpenSTA prints a warning, an error or a line that the parser does not understand
   * - ``reduced``
     - ``inv_2`` and ``buf_8`` from their extracted netlists driving each net's reduced file (read back from the corner's reduced SPEF file) against the same driver into the full extracted net, both with a real ``inv_2`` at every sink, at the pin and at every sink, for delay and slew, on both input edges, at the lowest and the highest held-out slew of every signed corner. A corner whose reduced form ``signoff/pending`` leaves out is printed and not judged. It is an accuracy gate.
     - a figure differs by more than 5 % and by more than 2 ps, or a reduced file, library or index is missing
   * - ``sigma``
     - the Monte Carlo of the fixed sample (see Delay spread): the reduction's sigma at every sink and edge, and the pi's at the driver pin, against the full net's. It is an accuracy gate.
     - a sigma differs by more than 3 ps and by more than 8 % of the full net's, or a deck does not settle
   * - ``paths``
     - the adder's first sensitised path at every signed supply: OpenSTA's arrival against the whole adder at transistor level (see Adder timing). It is an accuracy gate.
     - the arrival differs by more than 10 %, or the adder cannot be mapped, timed, read back or simulated, or no path is sensitised

The receivers' pin capacitance in ``drivingpoint`` is the ``inv_2`` input capacitance of the corner's own library. At ``tt_025C_1v80`` the worst stage was -2.36 % (``inv_2``, input rising, ``met1_2000_fo3``), from ``ulv-netdelay check drivingpoint`` on the CI build of commit ``d89370b``.

The direct run of a stage holds the driver's extracted netlist, the full extracted net with the kit's resistor values at the corner's temperature, and an ``inv_2`` from its extracted netlist at every sink with its output unloaded. The input is the edge that the library states as its driver waveform (see Input waveform), and the delay runs from the input's 50 % point to the sink's 50 % point. A SPEF form that ``signoff/pending`` leaves out at a corner is not timed there.

OpenSTA runs ``sta/stage_arrivals.tcl`` once for each SPEF file and corner. The script sets an input delay of 0 on ``din`` and each slew with ``set_input_transition``, and prints the rise and fall arrival of every sink pin with ``report_arrival``, of which the max column is taken. Every other line must belong to the ``report_parasitic_annotation`` listing, in which the driver pin must not appear. Each process uses one delay calculator, because OpenSTA 3.1 kept the reduction of ``arnoldi`` when ``set_delay_calculator`` switched to ``dmp_ceff_two_pole`` in the same process, and then reported the driver pin's arrival at every sink.

The stages are sorted by their expected time and dealt out over decks of at most 16 stages and about 1200 time steps. The expected delay and output slew come from the driver's own tables at the lumped load, and the largest time step is a fortieth of the deck's fastest expected slew. One deck for all 48 stages of a corner and slew took 162 s at ``tt_025C_1v80`` and the fan-out-of-one slew. ngspice's expansion of the kit's transistor subcircuits grows faster than their count (30 s for that deck, 6.5 s for half of it), and every stage ran at the step of the fastest and to the stop time of the slowest. With the step at a twentieth of the slew, as in the arc decks, a ``buf_8`` sink at ``tt_025C_0v82`` came out 1.2 % early against the value that finer steps converge to, and at a fortieth it came out 0.5 % early. At every sink of the check a fortieth lies within 0.21 % of an eightieth.

The check's results, sink by sink, are in the results document. Its first run failed at the 20 um fan-out-3 nets driven by ``inv_2`` at the fan-out-of-one slew, 13.9 % to 15.4 % late, because the library's pin capacitance then held the whole charge of the input edge (see Capacitance, leakage and energy).

``readers`` also maps the adder onto every signed library with Yosys and reads its SDF back in OpenSTA.

Sign-off
--------

The sign-off is the machine's ``signoff`` command, run as ``signoff run signoff/ulv_netdelay.toml`` from the project's root with the project's ``.venv/bin`` first on ``PATH``, as the README's test command sets it. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in ``signoff/pending``.

``signoff/ulv_netdelay.toml`` includes the locked ``signoff/ulv_netdelay.limits.toml`` (kind ``models``, kit ``sky130hd``), names the four corners with their libraries (``ss_n40C_1v28`` without one), lists the six cells, points ``netlist`` at ``tests/cases/cells/{cell}.spice``, and declares three ``[[rebuilt]]`` entries (cell netlists, net netlists and net layouts) and eight ``[[fault]]`` entries. The sign-off therefore simulates the same netlists that the characterisation used.

.. list-table:: Sign-off checks
   :header-rows: 1
   :widths: 16 84

   * - check
     - judges
   * - logic
     - Through every input vector, the outputs settle within 10 % of a rail as the function says.
   * - liberty
     - OpenSTA reads the library with no warning, and Yosys reads it. Voltage, temperature, pins and area agree with the other views, and the senses fit the function.
   * - arcs
     - Each delay and slew table lies within 5 % or 2 ps of ngspice at a grid point and between points, by the library's thresholds and a straight ramp. Leakage and rise plus fall energy lie within a factor of 1.35. Pin capacitance is declared as differing (``[models] differs``) and not compared, because the library's is the charge up to the input threshold and the sign-off's the charge over the whole edge. Disable arcs are not simulated.
   * - reference
     - The median error of delays and slews against the kit's tables of the same corner is at most 10 % (extracted netlists). A corner that the kit does not ship is reported as not compared.
   * - rebuilt
     - The committed netlists and layouts equal those built again.
   * - faults
     - Each planted fault turns a passing item into a failing one.

``signoff/pending`` is the one record of what is left out, and the library writer and ``reduce`` read it (``corners.left_out``). A row ``ulv_netdelay:liberty:CELL/CORNER/present`` keeps the cell out of that corner's library, and a row ``ulv_netdelay:liberty:CORNER/present`` keeps the corner's library out of ``build/lib/`` and writes it as a study copy under ``build/study/CORNER/``. A row ``arcs:CELL/PIN/KIND/CORNER/present`` keeps that cell's timing groups of that kind from that pin out of the corner's library, and ``kitarcs`` and ``direct`` print such an arc as left out. Removing a row puts the part back at the next ``characterise`` or ``liberty``. A row ``spef:FORM/CORNER/present`` leaves a SPEF form out at a corner, as described under Reduction and SPEF. A row without a reason, a repeated key, a library row that names no known cell, a SPEF row whose form is neither ``detailed`` nor ``reduced``, a row with a corner not of the form ``tt_025C_1v80``, or a key of none of the documented shapes (``ulv_netdelay:liberty:...``, ``ulv_netdelay:CHECK...`` with one of the sign-off's checks, ``spef:...``, ``drivers:...``, ``arcs:...``, ``build:NAME`` and ``miss:NAME``) stops the step with the file and line.

A corner that a command names must be one of the configured corners (the kit corners and the two in ``build/supplies.json``). Any other name, such as ``../../victimdir`` or one holding ``;``, is refused by the command line before any step runs, and by the steps that build paths from it.

These limits are the specification's and are never widened. The project's own bound for pin capacitance is the ``capacitance`` check's 5 % or 2 ps on the delay that the written value gives against real receivers. Its bound for leakage and energy is not set yet. A cell, arc or corner that misses an accuracy gate is left out of the signed-off configuration and listed in ``signoff/pending`` with its measured error, and an accuracy gate itself is never listed as pending. Rows whose key starts with ``ulv_netdelay:`` are the sign-off's, rows that start with ``spef:`` name a SPEF form left out at a corner with its measured error, rows that start with ``arcs:`` or ``drivers:`` name a library arc or a driver model left out at a corner with its measured error, rows that start with ``build:`` name parts that are not built yet, and rows that start with ``miss:`` name a known fault of a tool that the design avoids.

.. list-table:: Reference check by corner
   :header-rows: 1
   :widths: 22 38 40

   * - corner
     - kit median (limit 10 %)
     - state
   * - ``tt_025C_1v80``
     - 6.79 % over the six cells on the build of commit ``a56fbc6``, ``ebufn_4`` furthest at 9.66 %
     - in the signed-off configuration
   * - ``ss_n40C_1v28``
     - 14.27 % over the six cells (main job at commit ``d89370b``), run with the corner's library put back in a copy of the configuration
     - left out, listed in ``signoff/pending``
   * - ``tt_025C_0v82``, ``tt_025C_0v49``
     - not compared, because the kit ships none of its cells at these supplies
     - in the signed-off configuration

The figures are from ``signoff run signoff/ulv_netdelay.toml``.

Each fault is a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug. The sign-off applies it to a copy of the project, runs the fault's build, and expects the named check to fail, or the fault's command to fail and print the named text. Fault commands run as ``python -m ulv_netdelay.cli ...``, so that the copy's own package is imported.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 22 42 36

   * - fault
     - patch and build
     - caught by
   * - ``mux2i_select_edges``
     - the Liberty writer swaps rise and fall on the ``S`` arcs of ``mux2i_2``. The nominal library is written again.
     - sign-off ``arcs``
   * - ``a222oi_pulldown_length``
     - the ``A1`` pull-down of ``a222oi_1`` drawn at l = 0.3 um in the committed netlist, library kept
     - sign-off ``arcs``
   * - ``a222oi_rebuilt``
     - the same patch, and ``a222oi_1`` characterised again at ``tt_025C_1v80`` only
     - ``kitarcs``
   * - ``pi_swapped``
     - the near and far capacitances of the pi model swapped in ``rcnet.py``
     - ``drivingpoint`` at ``tt_025C_1v80``
   * - ``wire_cap_scale``
     - every wire capacitance read 1000 times too large
     - ``drivingpoint`` at ``tt_025C_1v80``
   * - ``spef_resistance_ohms``
     - the SPEF writer writes resistances in ohms under the KOHM header. The SPEF files are written again.
     - ``stages`` at ``tt_025C_1v80``
   * - ``pi_far_cap_dropped``
     - the Monte Carlo deck drops the far capacitance of the pi (``montecarlo.py``)
     - ``sigma`` on its ``inv_2`` into ``met2_2000_fo3`` stage
   * - ``paths_end_slew``
     - the adder's transistor-level path takes the end slew where its delay stands
     - ``paths`` at ``tt_025C_1v80``

The cache key covers the included netlists, so the rebuilt ``a222oi_1`` can never be served a clean cached result.

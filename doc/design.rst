ulv-netdelay design
===================

Design
------

ulv-netdelay characterises six sky130_fd_sc_hd cells (``inv_2``, ``nand3_1``, ``a222oi_1``, ``mux2i_2``, ``ebufn_4`` and ``buf_8``) and a set of drawn test nets at three supplies: the kit's nominal 1.8 V, a near-threshold supply and a subthreshold supply. For each supply it tells a designer how much of a stage delay is wire, and how much delay spread must be budgeted per stage. Delay and its spread grow steeply as the supply approaches the threshold (*Near-Threshold Processor Design Techniques for Power-Constrained Computing Devices*, section IV, Design Techniques for Addressing Variability Issue), and the kit ships no tables there, so both questions need a characterisation at those supplies.

Every figure comes from the project's own ngspice 45 runs on netlists that the project extracts from the kit's layout with Magic 8.3. Results are written in the formats that the usual open tools read: Liberty for OpenSTA and Yosys, and later SPEF for OpenSTA and SDF from OpenSTA. The method follows the cell characterisation and delay estimation of the thesis *Hybrid NESST: integration of near- and subthreshold standard cells into high-performance designs*, section 3.4 (Standard Cell Library Characterization in Synopsys) and section 3.5 (Gate Delay and Energy Consumption Estimation), rebuilt on open tools.

The package is written in Python. It fills SPICE deck templates, runs ngspice in batch mode from a process pool on one machine, reads the result lines that each deck prints, and caches each result under a hash of the deck and of every file that the deck reaches. Timing and sign-off are left to OpenSTA, Yosys and the machine's ``signoff`` command.

At present ``inv_2`` and ``nand3_1`` are characterised at ``tt_025C_1v80``. The other four cells, the other three corners and every later step are listed in ``signoff/pending``, a row each, and a row is removed by the change that builds it.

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
   * - ``characterise``
     - ``tests/cases/cells/`` netlists, one section of ``libs.tech/combined/sky130.lib.spice``, the kit's ``tt_025C_1v80`` Liberty (header and functions), the kit's LEF (area), the kit's SPICE netlist (port order)
     - ``build/lib/ulv_netdelay_CORNER.lib``, ``build/lib/CORNER.json``, ``build/decks/``, ``build/cache/``
     - ngspice 45
   * - ``bench``
     - as ``characterise``, with an empty cache
     - ``build/bench/bench.json``
     - ngspice 45
   * - sign-off
     - ``signoff/ulv_netdelay.toml``, the library, the committed and the rebuilt netlists
     - ``build/signoff/ulv_netdelay/``
     - ``signoff``

The kit is found at ``$PDK_ROOT/$PDK`` (default ``/opt/pdk/sky130A``). The characterisation reads the committed netlists in ``tests/cases/cells/``, which ``ulv-netdelay extract --out tests/cases/cells`` writes. The netlists that ``ulv-netdelay run`` extracts into ``build/cells/`` must equal them, and the sign-off's ``rebuilt`` check compares the two.

The steps not built yet are the device sweeps that set the derived supplies, the test nets, reduction and SPEF, driver models and playback, wire share, Monte Carlo, the adder and SDF, the project's own checks, the planted faults and the reports.

Corners
-------

.. list-table:: Corners
   :header-rows: 1
   :widths: 18 10 12 14 30 16

   * - corner
     - process
     - VDD
     - temperature
     - kit reference
     - state
   * - ``tt_025C_1v80``
     - tt
     - 1.80 V
     - 25 C
     - ``sky130_fd_sc_hd__tt_025C_1v80``
     - built
   * - ``ss_n40C_1v28``
     - ss
     - 1.28 V
     - -40 C
     - ``sky130_fd_sc_hd__ss_n40C_1v28``
     - not built yet
   * - ``tt_025C_NEAR``
     - tt
     - Vnear
     - 25 C
     - none
     - not built yet
   * - ``tt_025C_SUB``
     - tt
     - Vsub
     - 25 C
     - none
     - not built yet

``NEAR`` and ``SUB`` will be replaced by the derived supply in the usual form (for example ``0v78``). The supplies come from constant-current thresholds (\|ID\| = 100 nA x W/L) of ``nfet_01v8`` and ``pfet_01v8`` at W = 1 um, L = 0.15 um, \|VDS\| = 50 mV, tt and 25 C. Vnear is max(Vtn, \|Vtp\|) + 0.05 V rounded up to 10 mV, and Vsub is min(Vtn, \|Vtp\|) - 0.20 V rounded down to 10 mV.

``ss_n40C_1v28`` is the lowest-voltage corner that the kit ships. It is characterised at exactly that corner's process, supply and temperature and compared with that corner's tables. The derived corners have no kit tables, so the sign-off will report its reference check there as not applicable.

Library names follow the kit (``ulv_netdelay_tt_025C_1v80``), and cell names keep the kit's names so that the sign-off can compare them with the kit's tables.

Cells from layout
-----------------

``layout/extract_cell.tcl`` loads the kit's ``.mag`` view of each cell and extracts it with ``extract no resistance``, ``ext2spice lvs``, ``ext2spice cthresh 0`` and the ngspice format. ``extresist`` is not used. The netlist keeps device areas and perimeters and every parasitic capacitance. C-only extraction is used because the kit's tables agree with C-only netlists far better than with RC netlists. The RC variant is to be kept as a study, with its kit median reported beside the library's.

Magic writes the capacitor lines in hash order, so two extractions of the same layout differ in line order. ``extract.py`` sorts the capacitors by their node pair and numbers them again, so a second extraction gives the same file. It also rejects a netlist whose subcircuit is misnamed, whose ports differ from the kit's port order, that holds no transistor or no parasitic capacitor, or that exceeds 50,000 bytes.

Decks and runs
--------------

Deck templates are plain ngspice decks in ``ulv_netdelay/decks/``, each with a title line and ``{placeholders}``.

.. list-table:: Deck templates
   :header-rows: 1
   :widths: 36 44 20

   * - templates
     - one deck holds
     - analysis
   * - ``arc.sp`` with ``arc_point.sp``
     - one input pin, one side state and one input edge, at every grid point asked for
     - ``tran`` per point
   * - ``pincap.sp`` with ``pincap_point.sp``
     - one input pin and edge, at every state of the other inputs
     - ``tran`` per state
   * - ``leakage.sp`` with ``leakage_point.sp``
     - every input state of one cell
     - ``op`` per state

A deck begins with its title, the model header and an ``.include`` of the cell netlist. The model header is every line of one section of the kit's combined model library, its ``.param`` lines and its ``.include`` lines in their order, with the include paths made absolute. The characterisation uses the ``tt`` section. A mismatch deck uses ``tt_mm`` and adds ``.option seed=N``. The ``.include`` lines must not be copied alone, because ``MC_MM_SWITCH`` is set only by the section's own ``.param`` lines.

``VPWR`` and ``VPB`` are tied to the supply source, and ``VGND`` and ``VNB`` to ground. The pin under test is driven by a PWL source, each other input by a DC source, and the output is loaded by one capacitor. Each point in the ``.control`` block alters the load and the sources, runs its analysis and prints one line ``ulv KEY values``. A table therefore costs one process start and one model parse.

The runner writes each deck to ``build/decks/`` under the first 16 digits of its key, with its log beside it. It runs ``ngspice -b`` in a run folder per worker (``build/run/workerPID``), whose ``.spiceinit`` holds ``set num_threads=1``, with ``OMP_NUM_THREADS=1``. ``ULV_JOBS`` worker processes run decks side by side. A run fails, naming the deck, when ngspice exits with an error, when the log holds an error line (``error``, ``fatal``, ``failed!``, ``no such vector``, ``no such variable``, ``singular matrix``, ``timestep too small``), when a result line is repeated, empty, unparsed or not finite, or when an expected result is missing. Nothing is defaulted, and nothing from a failed run is cached.

.. list-table:: Transient numerics
   :header-rows: 1
   :widths: 28 72

   * - item
     - value
   * - method
     - ``gear``
   * - ``reltol``
     - 1e-4 (1e-6 for the leakage operating points, with ``gmin`` 1e-15)
   * - ``abstol``
     - 1e-12 A at ``tt_025C_1v80``, to be scaled down with the smallest switching current at the lower supplies
   * - ``vntol``
     - 1e-6 x VDD
   * - ``itl4``
     - 200
   * - breakpoints
     - the two corners of the input ramp
   * - maximum step
     - one twentieth of the expected output slew, or of the input ramp when that is shorter. A point with no expected slew yet takes one four-hundredth of its stop time.
   * - stop time
     - the later of the ramp's end and the input's 50 % point plus the expected delay, plus four expected slews and 2 ps
   * - settled
     - at the stop time the output lies within 1 % of VDD of its final rail
   * - unsettled point
     - run again with four times the stop time, at most four times, after which the cell fails

The expected delay and slew of a grid point come from the screening runs at the four grid corners, looked up as in ``table.py``. Before screening they come from a 20 kOhm drive into the load plus 5 fF, which only seeds the stop time. Limits are counts (steps, iterations, reruns), never seconds.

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

Delay runs from the input's 50 % crossing to the output's 50 % crossing. Slew is the 20 % to 80 % time of the output divided by the derate. The input is a straight ramp whose 20 % to 80 % time equals the index times the derate, and it starts after a tenth of its own length (at least 5 ps). Each point measures its input ramp, and a ramp more than 0.5 % plus 0.1 ps off the asked value fails the point. The Liberty carries no driver waveform, so OpenSTA and the sign-off assume the same ramp.

Arcs and side states
--------------------

Each cell's function is read from the ``function`` attribute of the kit's Liberty (the function only, never a table), together with its pins. Its area comes from the kit's LEF and its port order from the kit's SPICE netlist. ``arcs.py`` parses the function (``!``, ``'``, ``&``, ``*``, ``|``, ``+``, ``^``, brackets and juxtaposition) and, for each input, enumerates the states of the other inputs in which the output follows or opposes that input (the Boolean difference). The timing sense is ``positive_unate`` when every state follows the input, ``negative_unate`` when every state opposes it, and ``non_unate`` otherwise. A pin named in ``three_state`` gets no combinational arc.

Side states are screened first. Every state, with both input edges, is simulated at the four corners of the grid and at its centre (the middle slew and the middle load). For each pin and output edge, the states that are slowest at any of those five points are kept, and only they are run on the whole grid. At each grid point the table takes the slowest kept state by delay, and its slew and energy come from that same state. Ties keep the first state. Taking the slowest of the input combinations that switch the output follows the thesis, section 3.5.1 (Gate Delay Estimation). The tables are written as default arcs without ``when``, and ``build/lib/CORNER.json`` lists the kept states of each arc.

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
     - the kit's ``default_max_transition`` times the ratio of the ``inv_2`` fan-out-of-one delay at the corner to that at ``tt_025C_1v80``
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
     - charge delivered by the input source over the run, divided by VDD, with the input ramp at the middle slew of the index and 0.5 fF on the output. Every state of the other inputs is run, the output must settle at a rail, and the largest charge for each pin and input edge is kept. ``rise_capacitance`` and ``fall_capacitance`` are written with their mean as ``capacitance``.
   * - leakage
     - VDD times the current from ``VPWR`` at the DC operating point of each input state, written as ``leakage_power`` with a ``when`` for the state. ``cell_leakage_power`` is the mean over the states.
   * - internal energy
     - VDD times the charge drawn from ``VPWR`` from time zero to the stop time, less leakage over that window, less C_load x VDD² for a rising output. Leakage is taken as the current before the input edge until the input's 50 % point, and as the current at the stop time from then on.
   * - energy table
     - the internal energy of the table's state at each grid point, written as ``rise_power`` and ``fall_power`` in ``internal_power`` per related pin, in pF x V² (pJ)

The load's whole C_load x VDD² is taken from the rising edge, so the sum of rise and fall energy equals the kit's split between internal and switching energy. That sum is what the sign-off compares.

Liberty file
------------

``liberty.py`` writes one library per corner. The header holds the units, thresholds and derate of the kit header, one ``operating_conditions`` group for the corner, a ``voltage_map`` for each supply pin, and one delay and one energy template for each grid shape. Each cell holds its area, its leakage, its four supply pins, each input pin with its capacitances, and the output pin with its function, ``max_capacitance`` and ``max_transition``. Each input pin has one ``timing`` group (``related_pin``, ``timing_sense``, ``timing_type : combinational``, ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``) and one ``internal_power`` group. ``index_1`` is the input slew and ``index_2`` the total output capacitance.

Cache
-----

The cache key is the SHA-256 of the deck text in which each ``.include``, ``.inc`` and ``.lib`` line is replaced by the SHA-256 of the file that it reaches, itself expanded the same way, recursively. The ``.lib`` section name is kept. The run folder's ``.spiceinit`` and the version line of ``ngspice -v`` follow. A new model file, an edited netlist or a new simulator therefore changes every key that depends on it. A missing file or an include loop raises an error.

Results are stored as ``build/cache/XX/KEY.json``, written to a temporary file and renamed, so a worker never reads half a result. Each entry also keeps the run's CPU time, wall time, transient count and time-step count for ``ulv-netdelay bench``. File digests are remembered per path, modification time and size within one process, so an edit that keeps both the size and the modification time is not seen until the next process. A coarse file system clock can cause this (``tests/test_cache.py`` marks the case as an expected failure). Deleting ``build/cache/`` forces every deck to run again.

Command-line steps
------------------

.. list-table:: Steps
   :header-rows: 1
   :widths: 50 50

   * - command
     - does
   * - ``ulv-netdelay extract [--out DIR] [CELL ...]``
     - extracts the six cells, or those named, into ``build/cells/`` or ``DIR``
   * - ``ulv-netdelay characterise [--corner NAME] [CELL ...]``
     - writes ``build/lib/ulv_netdelay_CORNER.lib`` and ``build/lib/CORNER.json`` for ``inv_2`` and ``nand3_1``, or the cells named
   * - ``ulv-netdelay bench [--corner NAME] [CELL ...]``
     - characterises one corner from an empty cache under ``build/bench/``, one cell after another, and writes ``build/bench/bench.json``
   * - ``ulv-netdelay run``
     - every built step with the default configuration (at present ``extract`` and ``characterise``)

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

Sign-off
--------

The sign-off is the machine's ``signoff`` command, run as ``signoff run signoff/ulv_netdelay.toml`` from the project's root. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in ``signoff/pending``.

``signoff/ulv_netdelay.toml`` includes the locked ``signoff/ulv_netdelay.limits.toml`` (kind ``models``, kit ``sky130hd``), names each corner with its library, lists the cells, points ``netlist`` at ``tests/cases/cells/{cell}.spice``, and declares a ``[[rebuilt]]`` entry that compares the committed netlists with those in ``build/cells/``. The sign-off therefore simulates the same netlists that the characterisation used.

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
     - Each delay and slew table lies within 5 % or 2 ps of ngspice at a grid point and between points, by the library's thresholds and a straight ramp. Pin capacitance, leakage and rise plus fall energy lie within a factor of 1.35.
   * - reference
     - The median error of delays and slews against the kit's tables of the same corner is at most 10 % (extracted netlists).
   * - rebuilt
     - The committed netlists equal those extracted again.

These limits are the specification's and are never widened. The project's tighter bound for pin capacitance, leakage and energy is not set yet. A cell, arc or corner that misses an accuracy gate is left out of the written library and listed in ``signoff/pending`` with its measured error, and an accuracy gate itself is never listed as pending. Rows whose key starts with ``build:`` name parts that are not built yet.

.. list-table:: Sign-off result
   :header-rows: 1
   :widths: 20 24 28 28

   * - corner
     - cells
     - kit median (limit)
     - last line
   * - ``tt_025C_1v80``
     - ``inv_2``, ``nand3_1``
     - 8.7 % (10 %)
     - SIGNOFF PASS

The result is from ``signoff run signoff/ulv_netdelay.toml`` on the library that ``ulv-netdelay run`` writes.

Results
=======

The figures below come from the runs named with each table, on the eight-core development machine unless a
table says otherwise. The libraries were written by ``ulv-netdelay run`` at commit ``d89370b``, the first whose
enable tables hold the settled start and whose every table value comes from a run with a time step set
for its own output edge (see the design, Three-state cell and Decks and runs). That moved the fan-out-of-one
slew, and with it every slew index and grid, at every corner, so figures from earlier commits that are quoted
below name their own commit. The two derived supplies take the input waveform of a loaded ``inv_2`` chain in
place of a straight ramp (see the design, Input waveform) from commit ``bb9a45e``, so figures at 0.82 V and
0.49 V that name an earlier commit were made with straight ramps. Generated tables for the supplies and the nets
are in ``supplies.rst`` and ``nets.rst``.

Libraries
---------

Each cell has its own load index, from 0.5 fF to the load at which its slowest output edge reaches the
corner's maximum transition at the middle slew. That load is written as the output's ``max_capacitance``.

.. list-table:: Corner index and maximum load (``ulv-netdelay run``, commit ``d89370b``)
   :header-rows: 1

   * - corner
     - slews (ns)
     - inv_2 (fF)
     - nand3_1 (fF)
     - a222oi_1 (fF)
     - mux2i_2 (fF)
     - ebufn_4 (fF)
     - buf_8 (fF)
   * - ``tt_025C_1v80``
     - 0.01208 to 1.5
     - 283.5
     - 138.7
     - 41.9
     - 135.8
     - 273.2
     - 1134.1
   * - ``ss_n40C_1v28``
     - 0.023 to 6.42
     - 192.0
     - 93.3
     - 21.1
     - 76.5
     - 155.3
     - 767.4
   * - ``tt_025C_0v82``
     - 0.1866 to 79.04
     - 145.3
     - 70.2
     - 17.1
     - 60.1
     - 128.0
     - 580.4
   * - ``tt_025C_0v49``
     - 98.32 to 2.49e+04
     - 159.3
     - 77.1
     - 18.4
     - 65.6
     - 143.7
     - 636.3

.. list-table:: Grid after refinement, points run, runs repeated with their own edge's step, and between-point checks past 2 % and 1 ps (``ulv-netdelay run``, commit ``d89370b``)
   :header-rows: 1

   * - cell
     - ``tt_025C_1v80``
     - ``ss_n40C_1v28``
     - ``tt_025C_0v82``
     - ``tt_025C_0v49``
   * - inv_2
     - 13 x 18, 1034, 9, 0
     - 15 x 14, 884, 8, 0
     - 13 x 11, 582, 8, 0
     - 13 x 11, 582, 8, 0
   * - nand3_1
     - 11 x 11, 1494, 0, 0
     - 14 x 12, 2184, 9, 0
     - 13 x 10, 1764, 19, 0
     - 13 x 9, 1650, 0, 0
   * - a222oi_1
     - 13 x 10, 4332, 0, 0
     - 11 x 12, 4032, 378, 0
     - 11 x 8, 3348, 378, 0
     - 11 x 7, 4430, 71, 0
   * - mux2i_2
     - 14 x 10, 2576, 2, 0
     - 11 x 13, 2248, 43, 0
     - 12 x 8, 1832, 43, 0
     - 13 x 9, 2224, 38, 0
   * - ebufn_4
     - 9 x 10, 764, 24, 0
     - 10 x 7, 616, 24, 0
     - 11 x 9, 884, 24, 0
     - 15 x 9, 1272, 24, 0
   * - buf_8
     - 10 x 8, 356, 18, 0
     - 10 x 9, 396, 16, 0
     - 9 x 8, 338, 15, 0
     - 11 x 9, 454, 15, 0

No between-point check misses the project's 2 % and 1 ps target after refinement at any corner. The repeated runs are those whose first step was longer than a tenth of their own output slew (see the design, Decks and runs). The misses of the last runs are listed in ``misses.rst``.

The ``ebufn_4`` disabled-output capacitance at ``tt_025C_1v80`` is 9.73 fF with ``A`` high and 8.81 fF with
``A`` low, and the larger is written. At ``tt_025C_0v49`` the two states give 6.67 fF and 7.19 fF.

Sign-off
--------

.. list-table:: Sign-off on the build of commit ``a56fbc6`` (``signoff run signoff/ulv_netdelay.toml``, SIGNOFF OPEN)
   :header-rows: 1

   * - check
     - result
   * - reference
     - kit median at ``tt_025C_1v80`` 6.79 % over 8276 entries, within 10 % (``ebufn_4`` furthest at 9.66 %)
   * - arcs
     - 472 of 472 items passed at the three signed corners, each simulated with the library's own driver waveform. Pin capacitance is declared as differing and is not compared (see the design, Sign-off).
   * - logic, rebuilt
     - 18 of 18 and 56 of 56 items passed
   * - liberty
     - 66 of 67 items passed, the one open item being ``ss_n40C_1v28``, which has no library. The check notes the ``TE_B`` enable arcs of ``ebufn_4`` as arcs that the 0.82 V and 0.49 V libraries leave out.
   * - faults
     - 8 of 8 caught
   * - open
     - ``ss_n40C_1v28``, listed in ``signoff/pending`` (see ``misses.rst``)

Enable arcs
~~~~~~~~~~~

An enable table holds the cell enabled from its settled high-impedance state, and every enable point also runs
from a disable just before the edge, the release start (see the design, Three-state cell). ``ulv-netdelay check
direct`` on the build of commit ``a56fbc6`` ran both starts at three points of every enable table, each run again
at a quarter of the step that its own edge sets. It judged the settled start against the 1.8 V library and ran
the 0.82 V and 0.49 V points against the stored tables, which those libraries leave out. The settled start lies
within 0.23 % of the table at every point. The table below gives the release start's error against the table,
which is stated and not judged.

.. list-table:: Release start against the enable table of ``ebufn_4``, delay and slew error in % (``ulv-netdelay check direct``, build of commit ``a56fbc6``)
   :header-rows: 1

   * - corner
     - ``Z``
     - first slew, 0.5 fF
     - last slew, 0.5 fF
     - last slew, between the first two loads
   * - ``tt_025C_1v80``
     - rise
     - +6.42, +1.55
     - +9.21, -11.29
     - +8.56, -10.75
   * - ``tt_025C_1v80``
     - fall
     - +4.02, -2.61
     - +2.40, -7.19
     - +2.36, -6.89
   * - ``tt_025C_0v82``
     - rise
     - +10.42, +0.31
     - +4.29, -20.25
     - +4.06, -19.39
   * - ``tt_025C_0v82``
     - fall
     - +5.23, -0.83
     - +1.22, -8.90
     - +1.20, -8.67
   * - ``tt_025C_0v49``
     - rise
     - +3.58, +0.05
     - +2.07, -8.84
     - +1.93, -8.35
   * - ``tt_025C_0v49``
     - fall
     - +1.51, -0.72
     - +0.36, -7.68
     - +0.35, -7.22

A settled cell is slower to start, because it must first charge the node between the ``TE_B``-gated and the
``A``-gated transistors of its output stack, but its edge is then steeper. The sign-off's arcs check on the same
build passed every enable item of the 1.8 V library. Run on libraries that carried the arc at all three
corners, it put the enable slew at the largest input slews 8.0 % and 6.5 % longer than the table at 0.82 V
(fall at 61.43 ns and 0.5 fF, rise at 47.75 ns and 8.0 fF) and 15.2 % and 8.7 % longer at 0.49 V (rise at
13.99 us and 0.5 fF, fall at 19.77 us and 3.3 fF), so those two libraries leave the ``TE_B`` enable arcs out
under ``arcs:`` rows with these figures. ``ebufn_4`` keeps its ``A`` arcs and its disable arcs in all three
libraries.

Disable arcs
~~~~~~~~~~~~

``ulv-netdelay check disable`` on the same build compared each disable table at the largest slew of its corner
with ``Z`` released against a resistor to the opposite rail. The holding-current definition and the pulled
release agree within the 20 % limit on both edges at every corner.

.. list-table:: Disable delay at the largest slew, table against the pulled release (``ulv-netdelay check disable``, CI build of commit ``d89370b``)
   :header-rows: 1

   * - corner
     - slew
     - ``cell_rise`` (from 0)
     - ``cell_fall`` (from 1)
   * - ``tt_025C_1v80``
     - 1.5 ns
     - 79.35 ps against 85.62 ps (-7.3 %)
     - -373.9 ps against -378.8 ps (+1.3 %)
   * - ``tt_025C_0v82``
     - 79.04 ns
     - 21.69 ns against 20.61 ns (+5.2 %)
     - -60.07 ns against -70.64 ns (+15.0 %)
   * - ``tt_025C_0v49``
     - 24.90 us
     - 5.224 us against 4.437 us (+17.8 %)
     - -19.11 us against -22.16 us (+13.8 %)

The rising edge at 0.49 V comes closest to the limit. There the pull-down holds ``Z`` at 49 mV, about two
thermal voltages, where the driver's current is no longer proportional to its drain voltage, so the two
definitions part further than at the higher supplies. Against the kit's own disable tables at the nominal
corner, ``kitarcs`` gives medians of 26.4 % for ``cell_rise`` and 213.9 % for ``cell_fall`` (not judged, CI build of commit ``d89370b``).

Items closest to the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~

``ulv-netdelay study closest`` on the sign-off of the CI build of commit ``e221035`` names these three items, and
``ulv-netdelay study states`` ran every side state of each at the item's own point on the same build.

.. list-table:: The three sign-off items closest to the limit
   :header-rows: 1

   * - item
     - point
     - sign-off's states
     - slowest state of the project
   * - ``a222oi_1`` C2 to Y rise delay, ``tt_025C_1v80``, +4.60 %
     - grid point, 1004 ps, 9.571 fF
     - 4 of 9, 623.9 to 765 ps
     - ``A1&!A2&B1&!B2&C1``, 800.6 ps, table 800.2 ps
   * - ``a222oi_1`` C2 to Y rise delay, ``tt_025C_0v49``, +4.45 %
     - between points, 3.208 us, 7.82 fF
     - 4 of 9, 11.10 to 13.10 us
     - ``A1&!A2&B1&!B2&C1``, 13.69 us, table 13.68 us
   * - ``a222oi_1`` A2 to Y rise delay, ``tt_025C_0v49``, +4.14 %
     - between points, 5.088 us, 4.287 fF
     - 4 of 9, 12.06 to 13.46 us
     - ``A1&B1&!B2&C1&!C2``, 14.04 us, table 14.02 us

The cause is the same for all three. The sign-off samples four of the nine side states of a wide cell, and here
its sample leaves out the project's slowest state, so the table, which holds that state, lies above every state
that the sign-off ran. The project's runs hold states whose figures meet the ends of the sign-off's ranges
(624.0 ps and 764.9 ps against 623.9 ps and 765 ps, 11.10 us and 13.10 us against 11.1 us and 13.1 us, 12.07 us
and 13.46 us against 12.06 us and 13.46 us), so the two decks measure the same states alike. The table is right to hold the slowest state, which is the bound
that a library without ``when`` conditions must give, and no target was changed.

Error histograms
----------------

``ulv-netdelay report`` draws one histogram of the errors of each kind at each signed corner from the last
runs: the sign-off's arcs items, the kit reference entries, the playback of the driver models at the pin and
at the sinks, OpenSTA's arrival at every sink (``check stages``), the reduced nets (``check reduced``), and the
sigma and mean gaps of the Monte Carlo sample of ``check sigma``. The adder's paths are not drawn yet. A missing
or garbled input stops the step with its file. Every figure past its limit, and every part left out, is listed in
``misses.rst``, which the same step writes.

.. histograms: begin, generated by ulv-netdelay report

The figures below are the error histograms of the last runs at ``tt_025C_1v80``, or at the corner that a title names where the nominal corner has no figure of that kind, drawn by ``ulv-netdelay report`` at a56fbc6 with uncommitted changes, which writes those of every corner to ``build/report/histograms/``. Each dashed line is a limit, and every figure past a limit is listed in ``misses.rst``.

.. figure:: histograms/signoff.png

   Sign-off arcs items at tt_025C_1v80, table against ngspice, from ``signoff run signoff/ulv_netdelay.toml``, read from ``build/signoff/ulv_netdelay/report.json``.

.. figure:: histograms/reference.png

   Kit reference at tt_025C_1v80, own table against the kit's, from ``signoff run signoff/ulv_netdelay.toml``, read from ``build/signoff/ulv_netdelay/models/reference.tt_025C_1v80.csv``.

.. figure:: histograms/playback.png

   Driver models played back at tt_025C_0v49, from ``ulv-netdelay check playback`` at a56fbc6.

.. figure:: histograms/stages.png

   OpenSTA's arrival at every sink at tt_025C_1v80, from ``ulv-netdelay check stages`` at a56fbc6.

.. figure:: histograms/reduced.png

   Reduced nets at the pin and the sinks at tt_025C_1v80, from ``ulv-netdelay check reduced`` at a56fbc6.

.. figure:: histograms/montecarlo.png

   Monte Carlo of the check sigma sample at tt_025C_1v80, against the full net, from ``ulv-netdelay check sigma`` (``montecarlo --sample``) at a56fbc6.

.. histograms: end

Kit corner
----------

With its library of the main job at commit ``d89370b`` in place, the sign-off's kit median at ``ss_n40C_1v28``
is 14.27 % over the six cells (``buf_8`` furthest at 19.7 %), against the 10 % limit, so the corner is left out. ``ulv-netdelay study
kit-corner`` runs ngspice directly at the kit's own grid points (rows and columns 0, 3 and 6 of its 7 x 7
grid) and compares with the kit's tables.

.. list-table:: Median error of direct runs against the kit's tables (``ulv-netdelay study kit-corner``)
   :header-rows: 1

   * - corner and edge
     - delay
     - slew
   * - ``ss_n40C_1v28`` fall
     - -16.8 %
     - -12.2 %
   * - ``ss_n40C_1v28`` rise
     - +7.6 %
     - +12.9 %
   * - ``tt_025C_1v80`` fall
     - +2.4 %
     - +3.3 %
   * - ``tt_025C_1v80`` rise
     - +6.6 %
     - +5.4 %

At the kit's nominal corner both edges of the models run a few percent slow against the tables. At
``ss_n40C_1v28`` the edges part in sign: falling edges run 15 to 26 % fast (``inv_2`` -25.9 %, ``nand3_1``
-23.8 %, ``mux2i_2`` -20.0 % in delay) and most rising edges slow (``inv_2`` +17.7 %, ``a222oi_1`` +14.5 %). The
split is widest at the fast input slews (falling delay -20.4 % at the lowest kit slew against -16.0 % at the
highest). The models' ss devices at -40 C keep 36 % of the nominal ``nfet_01v8`` on current (171 uA against
477 uA) but only 11 % of the ``pfet_01v8_hvt`` current (14.6 uA against 134 uA), so the kit's tables at that
corner evidently came from devices whose n and p corners moved less apart. ``buf_8`` and ``mux2i_2`` are fast on
both edges at ss, which the on-current ratio alone does not explain.

RC extraction
-------------

The signed libraries are characterised from Magic's C-only extraction of the cells. ``ulv-netdelay study
extraction`` extracts the cells again with Magic's resistance extraction (``layout/extract_cell_rc.tcl``, which
runs ``extresist all`` after ``extract all`` and ``ext2sim`` and writes the netlist with ``ext2spice extresist
on``). It characterises every signed corner from those netlists in a build of its own
(``build/study/extraction/build``) and compares the two extractions' tables at every corner and their kit
medians at ``tt_025C_1v80``. The figures below come from ``ulv-netdelay study extraction`` at commit
``a141b98``.

Magic 8.3 adds every coupling capacitor of a net to the substrate capacitance of the net's resistor nodes, and
keeps the coupling capacitor as well wherever a node still carries the net's name. An internal net that Magic
renames loses its coupling capacitors and its own substrate capacitance. Magic's RC netlist of ``inv_2``
therefore holds 3.408 fF against 1.852 fF in the C-only netlist. The study keeps Magic's devices and resistors
and takes the capacitance from the C-only netlist of the same run. Each net's capacitance to the substrate is
spread over the net's nodes in proportion to the capacitance that Magic gives each node, and each coupling
capacitor joins the node that carries the net's name, or the node of the largest capacitance where Magic renamed
the net. The study's netlists hold the C-only capacitance, so the tables below show what the resistance inside
the cells changes.

.. list-table:: Cell netlists, C-only and RC (``ulv-netdelay study extraction``, commit ``a141b98``)
   :header-rows: 1

   * - cell
     - resistors
     - nodes
     - C-only (fF)
     - Magic's RC (fF)
     - study's RC (fF)
   * - inv_2
     - 27
     - 6 to 30
     - 1.852
     - 3.408
     - 1.852
   * - nand3_1
     - 29
     - 10 to 39
     - 2.649
     - 5.302
     - 2.649
   * - a222oi_1
     - 68
     - 16 to 81
     - 4.709
     - 8.785
     - 4.709
   * - mux2i_2
     - 124
     - 13 to 128
     - 6.727
     - 11.634
     - 6.727
   * - ebufn_4
     - 161
     - 11 to 156
     - 8.545
     - 13.864
     - 8.545
   * - buf_8
     - 216
     - 7 to 194
     - 7.010
     - 12.059
     - 7.010

The RC tables are read at every grid point of the C-only tables with the library lookup, bilinear inside the RC
grid and linear outside it, as OpenSTA reads a table. The two grids differ because each extraction sets its own
slew index, maximum load and refinement. A difference is given as a percentage of the C-only value, and the
largest is the one of the largest magnitude, with its sign. The CPU time is the ngspice CPU time of each cell's
characterisation. It counts only the decks run afresh, so a characterisation that found its decks in the cache
shows less.

.. list-table:: RC against C-only at ``tt_025C_1v80`` (``ulv-netdelay study extraction``, commit ``a141b98``)
   :header-rows: 1

   * - cell
     - grid points (outside the RC grid)
     - delay median
     - delay largest
     - slew median
     - slew largest
     - CPU C-only (s)
     - CPU RC (s)
   * - inv_2
     - 234 (30)
     - +5.25 %
     - +219.53 %
     - +4.07 %
     - +10.93 %
     - 0
     - 26
   * - nand3_1
     - 121 (21)
     - +5.51 %
     - +9.32 %
     - +8.02 %
     - +11.59 %
     - 0
     - 55
   * - a222oi_1
     - 130 (22)
     - +5.40 %
     - +14.66 %
     - +9.53 %
     - +18.42 %
     - 0
     - 249
   * - mux2i_2
     - 140 (23)
     - +16.94 %
     - +32.76 %
     - +31.99 %
     - +46.49 %
     - 0
     - 237
   * - ebufn_4
     - 90 (18)
     - +12.36 %
     - +341.94 %
     - +28.32 %
     - +40.96 %
     - 0
     - 236
   * - buf_8
     - 80 (17)
     - +10.66 %
     - +18.63 %
     - +21.11 %
     - +31.36 %
     - 0
     - 95

.. list-table:: RC against C-only at ``tt_025C_0v82`` (``ulv-netdelay study extraction``, commit ``a141b98``)
   :header-rows: 1

   * - cell
     - grid points (outside the RC grid)
     - delay median
     - delay largest
     - slew median
     - slew largest
     - CPU C-only (s)
     - CPU RC (s)
   * - inv_2
     - 650 (74)
     - +0.23 %
     - +2.43 %
     - +0.30 %
     - +3.67 %
     - 0
     - 64
   * - nand3_1
     - 210 (41)
     - +0.22 %
     - +1.33 %
     - +0.37 %
     - +2.30 %
     - 0
     - 64
   * - a222oi_1
     - 108 (28)
     - +0.28 %
     - +2.05 %
     - +0.36 %
     - +2.22 %
     - 0
     - 250
   * - mux2i_2
     - 238 (43)
     - +0.55 %
     - +5.11 %
     - +0.92 %
     - +6.94 %
     - 0
     - 572
   * - ebufn_4
     - 140 (32)
     - +0.33 %
     - -51.14 %
     - +0.91 %
     - +5.97 %
     - 0
     - 415
   * - buf_8
     - 88 (25)
     - +0.36 %
     - +2.51 %
     - +1.01 %
     - +5.15 %
     - 0
     - 111

.. list-table:: RC against C-only at ``tt_025C_0v49`` (``ulv-netdelay study extraction``, commit ``a141b98``)
   :header-rows: 1

   * - cell
     - grid points (outside the RC grid)
     - delay median
     - delay largest
     - slew median
     - slew largest
     - CPU C-only (s)
     - CPU RC (s)
   * - inv_2
     - 552 (68)
     - -0.00 %
     - +0.45 %
     - +0.00 %
     - +0.96 %
     - 0
     - 47
   * - nand3_1
     - 168 (36)
     - -0.00 %
     - -0.54 %
     - +0.01 %
     - +1.63 %
     - 0
     - 52
   * - a222oi_1
     - 140 (32)
     - -0.00 %
     - +0.57 %
     - -0.00 %
     - -1.02 %
     - 0
     - 403
   * - mux2i_2
     - 195 (39)
     - -0.00 %
     - -0.90 %
     - +0.00 %
     - +1.82 %
     - 0
     - 370
   * - ebufn_4
     - 120 (30)
     - -0.03 %
     - -3.10 %
     - +0.01 %
     - +2.08 %
     - 0
     - 336
   * - buf_8
     - 90 (26)
     - -0.02 %
     - -0.87 %
     - +0.02 %
     - -1.70 %
     - 0
     - 102

The kit median is the sign-off's ``reference`` check, run on a configuration of the study's own that holds
``tt_025C_1v80`` alone and includes the locked limits file (``signoff run
build/study/extraction/reference_rc.toml --only reference --out build/study/extraction/signoff/rc``, and the
same with ``build/study/extraction/reference_c_only.toml``).

.. list-table:: Kit median at ``tt_025C_1v80`` (``ulv-netdelay study extraction``, commit ``a141b98``)
   :header-rows: 1

   * - extraction
     - kit median
     - furthest cell
   * - C-only
     - 6.79 %
     - ``nand3_1`` at 9.24 %
   * - RC
     - 12.81 %
     - ``ebufn_4`` at 19.70 %

The RC extraction would replace the C-only one only if every cell extracted, its kit median at ``tt_025C_1v80``
were the lower and no corner's tables moved by more than 5 %. The signed libraries keep the C-only extraction,
because the RC kit median (12.81 %) is not below the C-only one (6.79 %) and the tables move by up to +341.94 %
(ebufn_4 delay at ``tt_025C_1v80``), past 5 %.

Nets
----

Totals, pi models, Elmore and D2M delays of the fifteen nets are in ``nets.rst``. The uniform long trunk
reduces to the textbook pi (``met2_2000_fo1``: 26.0 fF, 1160 ohm, 130.0 fF, that is 0.48 R and 0.833 C at the far
end). Its Elmore delay with an ``inv_2`` pin at the sink is 199.8 ps, equal to R (C / 2 + Cpin) from the
totals.

.. list-table:: Driving-point delay of the pi against the full net, ``buf_8`` into ``met2_2000_fo1`` and ``met2_2000_fo3`` (``ulv-netdelay check drivingpoint`` on the CI build of commit ``d89370b``)
   :header-rows: 1

   * - corner
     - input edge
     - full net
     - pi
     - error
   * - ``tt_025C_1v80``
     - rise
     - 156.21 ps, 156.20 ps
     - 153.73 ps, 154.62 ps
     - -1.58 %, -1.01 %
   * - ``tt_025C_1v80``
     - fall
     - 172.33 ps, 172.31 ps
     - 173.50 ps, 174.92 ps
     - +0.68 %, +1.52 %
   * - ``tt_025C_0v82``
     - rise
     - 19162.4 ps, 21764.5 ps
     - 19162.4 ps, 21764.6 ps
     - 0.00 %, 0.00 %
   * - ``tt_025C_0v82``
     - fall
     - 13877.9 ps, 14094.4 ps
     - 13877.8 ps, 14094.4 ps
     - 0.00 %, 0.00 %
   * - ``tt_025C_0v49``
     - rise
     - 6.14848 us, 6.90091 us
     - 6.14848 us, 6.90091 us
     - 0.00 %, 0.00 %
   * - ``tt_025C_0v49``
     - fall
     - 4.61507 us, 4.72017 us
     - 4.61507 us, 4.72017 us
     - 0.00 %, 0.00 %

Over all 180 stages of the check the worst error was -2.36 % (``inv_2``, input rising, ``met1_2000_fo3`` at
``tt_025C_1v80``). At the two low supplies the driver's own resistance is so large that the pi and the full net
give the same driver-pin delay to within one unit of the sixth printed digit, which is the first sign that
wiring stops mattering there. The wire share (below) answers that question stage by stage.

Stage timing
------------

``ulv-netdelay check stages`` timed every net with ``inv_2`` and with ``buf_8`` as the driver, from the detailed
and the reduced SPEF file and the library of each signed corner, at the index's first and middle slews and on both
input edges, and compared OpenSTA's arrival at each of the 1584 sinks with the direct ngspice run of the same
stage. The run was ``ulv-netdelay check stages`` on the CI build of commit ``d89370b``, and ``--calculator arnoldi``
and ``--calculator dmp_ceff_two_pole`` repeated the OpenSTA half on that build against the same direct runs, whose
decks were all in its cache. With the default calculator every sink lay within 10 %. The worst was +5.40 %
(``inv_2`` into ``met2_20_fo1`` at ``tt_025C_1v80``, fan-out-of-one slew, input falling, reduced file), and no
sink came within one point of the limit. For every stage, the error of its worst sink from the reduced file lay
within 1.14 points of the one from the detailed file. ``arnoldi`` put 32 sinks past 10 %, all of them ``inv_2``
into the 2000 um nets at ``tt_025C_1v80`` with the input rising (worst +21.75 %, ``inv_2`` into ``met1_2000_fo3``
at ``tt_025C_1v80``, fan-out-of-one slew, input rising, reduced file). ``dmp_ceff_two_pole`` put 21 past it, all
of them ``buf_8`` into the 2000 um fan-out-3 nets at ``tt_025C_1v80`` with the input rising (worst -11.54 %,
``buf_8`` into ``met1_2000_fo3`` at ``tt_025C_1v80``, fan-out-of-one slew, input rising, detailed file), so the
check stays with the default calculator.

.. list-table:: Worst sink error of OpenSTA against the direct runs, in %, over both drivers, both slews and every sink (``ulv-netdelay check stages`` on the CI build of commit ``d89370b``, with ``--calculator arnoldi`` and ``--calculator dmp_ceff_two_pole`` for the reference calculators)
   :header-rows: 1

   * - net
     - corner
     - detailed, input rise
     - detailed, input fall
     - reduced, input rise
     - reduced, input fall
     - ``arnoldi``, detailed
     - ``dmp_ceff_two_pole``, detailed
   * - ``met1_20_fo1``
     - ``tt_025C_1v80``
     - +1.5
     - +5.3
     - +1.5
     - +5.3
     - +5.3
     - +5.3
   * - ``met1_20_fo1``
     - ``tt_025C_0v82``
     - +0.8
     - +0.7
     - +0.8
     - +0.7
     - +0.8
     - +0.8
   * - ``met1_20_fo1``
     - ``tt_025C_0v49``
     - +0.5
     - +0.4
     - +0.5
     - +0.4
     - +0.5
     - +0.5
   * - ``met1_20_fo3``
     - ``tt_025C_1v80``
     - +2.3
     - +3.3
     - +2.3
     - +3.3
     - +3.3
     - +3.3
   * - ``met1_20_fo3``
     - ``tt_025C_0v82``
     - +1.2
     - +0.6
     - +1.2
     - +0.6
     - +1.2
     - +1.2
   * - ``met1_20_fo3``
     - ``tt_025C_0v49``
     - +0.7
     - -0.3
     - +0.7
     - -0.3
     - +0.7
     - +0.7
   * - ``met1_200_fo1``
     - ``tt_025C_1v80``
     - +0.7
     - +1.0
     - +0.7
     - +1.0
     - +1.1
     - +1.0
   * - ``met1_200_fo1``
     - ``tt_025C_0v82``
     - -0.5
     - -0.2
     - -0.5
     - -0.2
     - -0.5
     - -0.5
   * - ``met1_200_fo1``
     - ``tt_025C_0v49``
     - -0.3
     - -0.2
     - -0.3
     - -0.2
     - -0.3
     - -0.3
   * - ``met1_200_fo3``
     - ``tt_025C_1v80``
     - +1.5
     - +0.5
     - +1.6
     - +0.5
     - +2.3
     - +1.7
   * - ``met1_200_fo3``
     - ``tt_025C_0v82``
     - +0.5
     - -0.6
     - +0.5
     - -0.6
     - -0.6
     - -0.6
   * - ``met1_200_fo3``
     - ``tt_025C_0v49``
     - -0.4
     - -0.8
     - -0.4
     - -0.8
     - -0.8
     - -0.8
   * - ``met1_2000_fo1``
     - ``tt_025C_1v80``
     - -4.9
     - -2.8
     - -4.0
     - -2.3
     - +19.4
     - -8.0
   * - ``met1_2000_fo1``
     - ``tt_025C_0v82``
     - -0.2
     - -0.3
     - +0.2
     - -0.3
     - -0.7
     - -0.3
   * - ``met1_2000_fo1``
     - ``tt_025C_0v49``
     - -0.1
     - -0.1
     - -0.1
     - -0.1
     - -0.1
     - -0.1
   * - ``met1_2000_fo3``
     - ``tt_025C_1v80``
     - -5.4
     - -4.9
     - -4.8
     - -4.6
     - +21.7
     - -11.5
   * - ``met1_2000_fo3``
     - ``tt_025C_0v82``
     - -0.3
     - -0.2
     - -0.2
     - -0.2
     - -0.8
     - -0.2
   * - ``met1_2000_fo3``
     - ``tt_025C_0v49``
     - -0.2
     - -0.3
     - -0.2
     - -0.3
     - -0.3
     - -0.3
   * - ``met2_20_fo1``
     - ``tt_025C_1v80``
     - +1.5
     - +5.4
     - +1.5
     - +5.4
     - +5.4
     - +5.4
   * - ``met2_20_fo1``
     - ``tt_025C_0v82``
     - +0.8
     - +0.7
     - +0.8
     - +0.7
     - +0.8
     - +0.8
   * - ``met2_20_fo1``
     - ``tt_025C_0v49``
     - +0.5
     - +0.4
     - +0.5
     - +0.4
     - +0.5
     - +0.5
   * - ``met2_20_fo3``
     - ``tt_025C_1v80``
     - +2.3
     - +3.4
     - +2.3
     - +3.4
     - +3.4
     - +3.4
   * - ``met2_20_fo3``
     - ``tt_025C_0v82``
     - +1.3
     - +0.6
     - +1.3
     - +0.6
     - +1.3
     - +1.3
   * - ``met2_20_fo3``
     - ``tt_025C_0v49``
     - +0.8
     - -0.3
     - +0.8
     - -0.3
     - +0.8
     - +0.8
   * - ``met2_200_fo1``
     - ``tt_025C_1v80``
     - +0.7
     - +1.1
     - +0.7
     - +1.1
     - +1.1
     - +1.1
   * - ``met2_200_fo1``
     - ``tt_025C_0v82``
     - -0.5
     - -0.1
     - -0.5
     - -0.1
     - -0.5
     - -0.5
   * - ``met2_200_fo1``
     - ``tt_025C_0v49``
     - -0.3
     - -0.1
     - -0.3
     - -0.1
     - -0.3
     - -0.3
   * - ``met2_200_fo3``
     - ``tt_025C_1v80``
     - +1.6
     - +0.6
     - +1.6
     - +0.6
     - +2.1
     - +1.7
   * - ``met2_200_fo3``
     - ``tt_025C_0v82``
     - +0.5
     - -0.6
     - +0.5
     - -0.6
     - -0.6
     - -0.6
   * - ``met2_200_fo3``
     - ``tt_025C_0v49``
     - -0.4
     - -0.7
     - -0.4
     - -0.7
     - -0.7
     - -0.7
   * - ``met2_2000_fo1``
     - ``tt_025C_1v80``
     - -4.9
     - -2.8
     - -4.0
     - -2.4
     - +19.3
     - -7.8
   * - ``met2_2000_fo1``
     - ``tt_025C_0v82``
     - +0.2
     - -0.5
     - +0.2
     - -0.5
     - -0.6
     - -0.5
   * - ``met2_2000_fo1``
     - ``tt_025C_0v49``
     - -0.1
     - -0.1
     - -0.1
     - -0.1
     - -0.1
     - -0.1
   * - ``met2_2000_fo3``
     - ``tt_025C_1v80``
     - -5.3
     - -4.9
     - -4.8
     - -4.7
     - +21.6
     - -11.4
   * - ``met2_2000_fo3``
     - ``tt_025C_0v82``
     - -0.3
     - -0.2
     - -0.2
     - -0.2
     - -0.8
     - -0.2
   * - ``met2_2000_fo3``
     - ``tt_025C_0v49``
     - -0.1
     - -0.3
     - -0.1
     - -0.3
     - -0.3
     - -0.3
   * - ``met2_300_fo2``
     - ``tt_025C_1v80``
     - +1.0
     - +0.4
     - +1.1
     - +0.4
     - +4.6
     - +1.3
   * - ``met2_300_fo2``
     - ``tt_025C_0v82``
     - -0.4
     - -0.6
     - -0.4
     - -0.6
     - -0.6
     - -0.6
   * - ``met2_300_fo2``
     - ``tt_025C_0v49``
     - -0.4
     - -0.8
     - -0.4
     - -0.8
     - -0.8
     - -0.8
   * - ``met1_500_fo5``
     - ``tt_025C_1v80``
     - -1.3
     - -2.3
     - -1.3
     - -2.3
     - +8.6
     - -2.2
   * - ``met1_500_fo5``
     - ``tt_025C_0v82``
     - +0.4
     - -0.7
     - +0.4
     - -0.7
     - -0.7
     - -0.7
   * - ``met1_500_fo5``
     - ``tt_025C_0v49``
     - -0.3
     - -0.5
     - -0.3
     - -0.5
     - -0.5
     - -0.5
   * - ``met1_400_near``
     - ``tt_025C_1v80``
     - +1.5
     - +0.5
     - +1.6
     - +0.6
     - +4.0
     - +1.5
   * - ``met1_400_near``
     - ``tt_025C_0v82``
     - -0.3
     - -0.6
     - -0.3
     - -0.6
     - -0.5
     - -0.6
   * - ``met1_400_near``
     - ``tt_025C_0v49``
     - -0.4
     - -0.8
     - -0.4
     - -0.8
     - -0.8
     - -0.8

Before commit ``cd426f0`` the same check, with the library's pin capacitance taken as the whole charge of the input edge, put the sinks of
the 20 um fan-out-3 nets driven by ``inv_2`` at the fan-out-of-one slew up to 13.9 % late at ``tt_025C_1v80``,
15.0 % at ``tt_025C_0v82`` and 15.4 % at ``tt_025C_0v49``, with 42 sinks past the limit. With the library
capacitance placed as a capacitor at each sink in place of the receivers, the direct run agreed with OpenSTA
within 1 % (40.12 ps against 40.13 ps for ``met2_20_fo3`` at ``tt_025C_1v80``), which located the error in the
capacitance that stood for the receivers.

Adder paths
-----------

``ulv-netdelay check paths`` maps the adder onto each signed library, times it in OpenSTA and simulates its
first sensitised path with the whole adder at transistor level. On the CI build of commit ``d89370b`` (two cores,
``run --signed --no-sweep`` and then ``check all``) it passed at all three supplies, with OpenSTA 7.3 % to 7.9 %
short of ngspice. Every path starts at ``b[0]`` and ends at ``sum[3]`` through 14 gates, and eight of the 256
levels of the other inputs sensitise it.

.. list-table:: The adder's first sensitised path (``ulv-netdelay check paths`` on the CI build of commit ``d89370b``)
   :header-rows: 1

   * - corner
     - path
     - vector
     - OpenSTA
     - ngspice
     - difference
     - gap to the worst path
     - false paths passed over
     - sensitising vectors
   * - ``tt_025C_1v80``
     - b[0] rise to sum[3] rise
     - ``a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1``
     - 1.113 ns
     - 1.209 ns
     - -7.92 %
     - 0.17 %
     - 1
     - 8
   * - ``tt_025C_0v82``
     - b[0] fall to sum[3] fall
     - ``a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1``
     - 75.43 ns
     - 81.90 ns
     - -7.90 %
     - 0.60 %
     - 1
     - 8
   * - ``tt_025C_0v49``
     - b[0] fall to sum[3] fall
     - ``a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1``
     - 25.51 us
     - 27.53 us
     - -7.32 %
     - 0.00 %
     - 0
     - 8

With straight input ramps at every corner (libraries of commit ``c9ae187``) the same path came out 7.91 %,
13.73 % and 14.46 % short at 1.8, 0.82 and 0.49 V. The input waveform of the two derived supplies (see the
design, Input waveform) took the low supplies to 7.93 % and 7.32 %, and the nominal corner, which keeps the
kit's straight ramp, is unchanged. The remaining error has not been parted by stage since the change.

Driver models
-------------

``ulv-netdelay drivers`` fitted every arc at every held-out slew (twelve a corner) and played it back into the
nets of its cell's range against direct runs with a real ``inv_2`` at every sink, in the main job at commit
``d89370b`` (``ULV_JOBS=6``, six cores). An arc is kept when every figure lies within 5 % or 2 ps. Each left-out
arc stands in ``signoff/pending`` with its worst figure and, for its worst sink, the part of the error that the
driver model makes (the model into the full net with real receivers, against the direct run) and the part that
the receivers' pin capacitors make. The ``TE_B`` enable arcs, carried by the 1.8 V library alone, were played
back from the settled start that their tables hold by the same step held to those two arcs, with the code of
commit ``5a29f92``. The fall misses by +26.93 % (pin slew, 21.2 ps, ``met1_2000_fo3``) and the rise by +9.32 %
(sink slew, 34.34 ps, ``met1_2000_fo3``), in both cases the driver's share, and both are listed.

.. list-table:: Playback of the full sweep (``ulv-netdelay drivers``, main job at commit ``d89370b``)
   :header-rows: 1

   * - corner
     - arcs kept
     - arcs left out
     - worst kept figure
     - worst figure of a left-out arc
     - the worst sink of a left-out arc, parted
   * - ``tt_025C_1v80``
     - 0
     - 32, and the 2 ``TE_B`` enable arcs above
     - none kept
     - +34.72 % (``buf_8`` rise, pin slew, 15.37 ps, ``met1_2000_fo3``)
     - ``nand3_1`` A fall, ``met2_20_fo3``: -20.98 %, driver +5.39 %, receivers -26.37 %
   * - ``tt_025C_0v82``
     - 2 (``buf_8`` A fall, ``ebufn_4`` A fall)
     - 30
     - +3.66 % (``buf_8`` fall, sink slew, 21.32 ns, ``met2_20_fo3``)
     - -20.10 % (``nand3_1`` A rise, pin slew, 1.90 ns, ``met2_20_fo3``)
     - the same point: driver +4.98 %, receivers -25.08 %
   * - ``tt_025C_0v49``
     - 17
     - 15
     - -4.67 % (``buf_8`` rise, sink slew, 129.7 ns, ``met1_500_fo5``)
     - -21.23 % (``nand3_1`` A rise, pin slew, 820.3 ns, ``met2_20_fo3``)
     - the same point: driver +6.63 %, receivers -27.82 %

The largest errors are not on the long nets but on the short fan-out-3 net ``met2_20_fo3``, where three real
receivers load a driver through almost no wire. There the receivers' pin capacitors, which the model's linear
deck uses in place of the cells, account for -25 % to -28 % of the slew at every supply, while the driver model
alone stays within +7 %. A receiver's input charge moves with its own output, so no fixed capacitor
reproduces it at every point. Into the 2 mm nets at 1.8 V the single ramp behind ``Rd`` still puts the pin slew
up to 35 % long (``buf_8``, ``inv_2``, ``ebufn_4``). ``ebufn_4`` A rise at 0.49 V, back in that library with its
``A`` arcs, misses by -12.74 % (pin slew, 471.6 ns, ``met2_20_fo3``) and is listed.

``ulv-netdelay check playback`` ran its fixed set on the CI build of commit ``d89370b`` and passed, with 1020
figures and the worst -4.67 % (``buf_8`` rise at 129.7 ns into ``met1_500_fo5`` at ``tt_025C_0v49``). That build
still played ``ebufn_4`` A rise at 0.49 V, which passed on the fixed set's nets and slews and missed only in the
full sweep.

Wire share
----------

``ulv-netdelay wireshare`` ran every stage of the design (every net, ``inv_2`` and ``buf_8``, both input edges)
at the first, middle and last slew of each index, in the main job (the step ran in the job's continuation at
commit ``0459049``, on the libraries of ``d89370b``).
``wireshare.rst`` gives, for every layer, driver and supply, the length below which the wire share stays under
5 %, where the wire takes half the delay, and where its resistance adds 5 %. At the middle slew the wire can be
ignored only on the shortest trunks: below 20 um for ``inv_2`` at every supply (20 to 22 um with the input
rising at 0.82 V), and up to 50 to 92 um (1.8 V), 31 to 191 um (0.82 V) and 46 to 164 um (0.49 V) for
``buf_8``, whose large input stage makes its own delay long. The wire's resistance adds 5 % from 440 um to 748 um
at 1.8 V at the middle slew, earliest for ``buf_8`` with a rising input on met1, and never within 2 mm at the two
low supplies, where the wire counts through its capacitance alone. ``resistive_share.png`` plots both shares
against length, and the model columns of ``wireshare.rst`` give the driver models' shares beside the direct ones
where a model exists.

Cost
----

``ulv-netdelay bench`` characterised every cell at the three signed corners from an empty cache, one cell after
another, with two workers on two cores (``ULV_JOBS=2 taskset -c 2,3 ulv-netdelay bench --corner tt_025C_1v80
--corner tt_025C_0v82 --corner tt_025C_0v49``). It was run at commit ``fa07f6e``, before the deck changes of
the second review's finding R19, and at commit ``78d0806``, after them. Every cell kept its grid and its count
of points run at every corner, and the whole bench went from 3030 s to 2149 s of ngspice CPU time, from 19.3
to 10.6 million time steps, and from 2756 s to 1471 s of wall time. The parse share is the CPU time of a deck
that only reads the models and the cell and solves one operating point (0.36 s for ``a222oi_1``), times the
number of decks, over the cell's ngspice CPU time.

.. list-table:: ngspice CPU time per point run, in ms, before and after (``ulv-netdelay bench``, commits ``fa07f6e`` and ``78d0806``)
   :header-rows: 1

   * - cell
     - ``tt_025C_1v80``
     - ``tt_025C_0v82``
     - ``tt_025C_0v49``
     - points run (all three)
   * - inv_2
     - 28.4 to 26.2
     - 24.7 to 17.6
     - 24.5 to 18.4
     - 5502
   * - nand3_1
     - 42.0 to 26.1
     - 29.8 to 23.4
     - 35.4 to 22.6
     - 6060
   * - a222oi_1
     - 73.6 to 56.4
     - 105.6 to 59.5
     - 61.4 to 39.5
     - 13830
   * - mux2i_2
     - 83.6 to 59.9
     - 114.8 to 74.8
     - 62.4 to 57.2
     - 10800
   * - ebufn_4
     - 131.1 to 90.2
     - 200.8 to 141.7
     - 127.5 to 95.2
     - 2936
   * - buf_8
     - 119.7 to 117.7
     - 173.6 to 136.9
     - 125.8 to 111.9
     - 1248

.. list-table:: Time steps a transient before and after, and the share of model parsing after (``ulv-netdelay bench``, commits ``fa07f6e`` and ``78d0806``)
   :header-rows: 1

   * - cell
     - ``tt_025C_1v80``
     - ``tt_025C_0v82``
     - ``tt_025C_0v49``
   * - inv_2
     - 312 to 260 steps, parse 30 %
     - 571 to 212 steps, parse 22 %
     - 367 to 190 steps, parse 23 %
   * - nand3_1
     - 358 to 189 steps, parse 17 %
     - 458 to 205 steps, parse 18 %
     - 370 to 186 steps, parse 20 %
   * - a222oi_1
     - 371 to 232 steps, parse 5 %
     - 680 to 308 steps, parse 6 %
     - 427 to 242 steps, parse 8 %
   * - mux2i_2
     - 314 to 228 steps, parse 7 %
     - 488 to 276 steps, parse 5 %
     - 424 to 220 steps, parse 4 %
   * - ebufn_4
     - 405 to 299 steps, parse 22 %
     - 660 to 405 steps, parse 22 %
     - 462 to 344 steps, parse 14 %
   * - buf_8
     - 436 to 388 steps, parse 13 %
     - 755 to 485 steps, parse 15 %
     - 533 to 375 steps, parse 21 %

Most of the saving comes from fast input ramps into large loads, which used to take a twentieth of the ramp as
their step for the whole output edge (up to 8600 steps a transient at ``tt_025C_0v82``). The time per step rose
from 157 us to 203 us over the whole bench. ``buf_8`` gained least. Slow ramps into small loads still take the output's step across the whole ramp
(see Decks and runs in the design). ``inv_2`` keeps a parse share of 22 % to 30 %, because its points are cheap
and the refinement steps run one after another.

The table values did not move beyond the runner's own step error. The full tables of ``nand3_1`` and
``ebufn_4`` at ``tt_025C_1v80`` from the two layouts agree within 0.10 % and 0.30 % in delay, 0.13 % and
0.20 % in slew, and 1.2 % and 1.4 % in internal energy, and their pin capacitances within 0.4 %. For
comparison, a step eight times finer moved the old layout's delays and slews of ``a222oi_1`` by up to 0.28 %.
``tests/test_timestep.py`` keeps this as a test at the grid corners of both cells.

.. list-table:: CI on two cores (``.ci/run`` in a fresh clone with an empty HOME, ``taskset -c 0,1``)
   :header-rows: 1

   * - part
     - commit ``fa07f6e``
     - commit ``0b243bb``
     - commit ``cd426f0``
     - commit ``eaf602e``
   * - install and unit tests
     - 1 min 44 s
     - 1 min 27 s
     - 1 min 45 s
     - unit tests 1 min 25 s (pytest's own count), the install not timed apart
   * - characterisation
     - 36 min 5 s (four corners)
     - 17 min 35 s (the three signed corners)
     - 16 min 47 s (the three signed corners)
     - 10 min 33 s (the three signed corners side by side, the slowest corner's own count)
   * - nets, reduction and own checks
     - 1 min 25 s
     - 1 min 8 s
     - 3 min 43 s, of which ``capacitance`` 48 s and ``stages`` 1 min 30 s
     - not timed apart; the wire-share sample took 56 s
   * - sign-off
     - 4 min 43 s, of which the faults 240 s
     - 5 min 10 s, of which the faults 268 s
     - 5 min 2 s, of which the six faults 259 s
     - the six faults 171 s
   * - total
     - 44 min 6 s
     - 25 min 26 s
     - 27 min 25 s
     - 21 min 18 s

The main job, ``ulv-netdelay run`` at all four corners, took 25 min 5 s on two cores (``taskset -c 4,5``,
commit ``0b243bb``, install included). At commit ``eaf602e``, with the full driver sweep and the whole wire
share added, it took 19 min 27 s on six cores (``ULV_JOBS=6``, ``taskset -c 2-7``, install included), while CI
ran on the other two; its wire share took 168 s of that. It was not timed on two cores at that commit.

Design review
=============

The design review of the plan found the faults below. Each was shown with a failing case before it was kept. The table gives the fix that the design now holds, and the test or run that covers it. Where the cover is not built yet, the step that will build it is named, and that step stands in ``signoff/pending`` until it lands.

.. list-table:: Findings
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - For ``buf_8`` and ``inv_2`` into the long met2 net at 1.8 V, the driver-pin delay plus D2M comes out 7 % to 16 % short of the direct sink delay, because D2M assumes a step and the shielded pin ramps slowly.
     - Sinks are played back with the fitted Thevenin source driving the full linear RC net in ngspice. D2M and Elmore are reported and gate nothing.
     - Not built yet: playback.
   * - R2
     - high
     - Taking Rd as the slope of output slew against load (4.45 kOhm for the ``inv_2`` rise) gives a step slew longer than the table's, so no ramp can fit.
     - Rd is that slope divided by ln((1 - l) / (1 - u)), with the slew thresholds l and u and the derate read from the kit header.
     - Not built yet: driver models.
   * - R3
     - high
     - A model header of ``.include`` lines alone leaves ``MC_MM_SWITCH`` undefined, and setting it once for every section turns ``tt_mm`` into ``tt``, so the sigma gate would pass on zero against zero.
     - The header is every line of the section, parameters included, with include paths made absolute (``kit.py``).
     - Unit tests in ``tests/test_mismatch.py``: two seeds give different ``inv_2`` delays with ``tt_mm`` and equal delays with ``tt``.
   * - R4
     - high
     - A pi SPEF that already holds the receiving pins is loaded twice by OpenSTA (the short met1 fan-out-3 net read as 29.7 fF against 16.3 fF), and one file per net cannot hold a pi that changes with the supply.
     - Both SPEF files hold the wire alone. The per-supply pi with the pin capacitances exists only inside the driver model.
     - Not built yet: nets and SPEF.
   * - R5
     - none
     - The near-threshold and subthreshold corners would meet the kit reference check with no kit corner behind them.
     - No change, because a probe at 0.45 V showed that the sign-off reports the reference check there as not applicable.
     - Not built yet: derived corners, whose first sign-off run must show N/A with its reason.
   * - R6
     - high
     - One process per transient (8,704 a corner at about 0.6 s each) puts four corners at about 170 minutes on two cores.
     - One ngspice process per arc and side state loops over the grid, with breakpoints and a slew-based maximum step. Side states are screened at five grid points, and the budget comes from measurement.
     - One deck per table and the screening in ``characterise.py``, timed by ``ulv-netdelay bench``.
   * - R7
     - high
     - Playing back every table at every unseen slew into every net at every corner costs about 230 minutes of CPU time.
     - CI runs a fixed, named playback set whole, with the direct runs of one slew in one deck. The full sweep runs in ``ulv-netdelay run``.
     - Not built yet: playback.
   * - R8
     - medium
     - The pi model's error at the pin (-2.1 %) plus up to 5 % of interpolation between grid points leaves nothing of the 5 % playback bound for the driver model.
     - Each index is refined until every value between points lies within 2 % or 1 ps of ngspice.
     - The between-point refinement at 2 % or 1 ps in ``characterise.py``, and the sign-off's arcs check between points.
   * - R9
     - medium
     - Characterising all of ``a222oi_1`` again for a planted fault (70 minutes of CPU time) and running playback for the pi swap overrun the sign-off budget.
     - The rebuilt-netlist fault builds ``a222oi_1`` at the nominal corner only, and the pi swap is caught by ``drivingpoint``.
     - Not built yet: planted faults.
   * - R10
     - high
     - The near-threshold supply from the named devices (about 0.82 V) lies about 70 mV below the threshold of the hd pull-ups (``pfet_01v8_hvt``), so rising edges run subthreshold.
     - The supplies still follow the named devices. The hvt threshold and each device's margin at each supply are reported beside every near-threshold figure.
     - Not built yet: supplies (``doc/supplies.rst`` from its run).
   * - R11
     - high
     - The six cells hold no 2-input gate, and ``abc -liberty`` aborts or refuses to map ``adder4`` onto them.
     - Yosys maps with ``abc -g NAND``, and a techmap replaces the gates with ``nand3_1`` (``C`` tied high) and ``inv_2``.
     - Not built yet: adder.
   * - R12
     - high
     - A cache key without the included netlists serves clean results to the planted ``a222oi_1`` fault with a rebuild, so the fault passes unseen.
     - The key covers the deck with every reached file expanded, the run folder's ``.spiceinit`` and the ngspice version line.
     - Unit test in ``tests/test_cache.py``: editing an included netlist changes the cache key. Later the rebuilt ``a222oi_1`` fault (not built yet: planted faults).
   * - R13
     - medium
     - The disabled ``Z`` capacitance of ``ebufn_4`` at 0.49 V spans 2.20 to 3.38 fF with the state of ``A`` and the ramp, beyond the sign-off's factor of 1.35.
     - ``Z`` is measured with ``A`` low and high at the corner's middle slew. The larger is written and both are reported.
     - Not built yet: ``ebufn_4``.
   * - R14
     - high
     - Magic 8.3 ``extresist`` turns a drawn met2 wire into one capacitor with no resistor, crashes on ports, and gives a flattened stage one resistor for 200 um.
     - Nets are drawn as metal-resistor-layer segments of at most 20 um joined by plain links, and ``ext2spice resistor tee on`` writes a distributed T ladder.
     - Not built yet: nets.

Cases from the second review
----------------------------

Five further cases were found by reading the plan. No simulation was run for them, so each gives a rule rather than a measured error.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 5 35 12 48

   * - number
     - case
     - status
     - rule
   * - 1
     - No check compares OpenSTA's delay through a SPEF file with SPICE, so resistances in ohms under a kOhm header would pass every row.
     - not built yet
     - ``paths`` also times each net's Verilog with its SPEF in OpenSTA, and compares each sink's delay with the direct ngspice run on the full net within 10 %. Listed in ``signoff/pending``.
   * - 2
     - The timed-path gate applied at 1.8 V only.
     - not built yet
     - The 10 % limit applies at all three supplies. A corner that misses is left out and listed.
   * - 3
     - Playback was gated at two slews only.
     - not built yet
     - ``ulv-netdelay run`` applies the same 5 % or 2 ps limit to every point that the fit did not see, fails on a miss, and leaves out and lists the arc. The fixed set stays as CI's sample.
   * - 4
     - One load index, ended by the weakest cell, leaves most of the range of ``buf_8`` outside its table.
     - fixed
     - Each cell has its own load index, which ends where its slowest output edge reaches the maximum transition. That load is written as the output pin's ``max_capacitance``.
   * - 5
     - The pi-model SPEF gives wrong sink delays (a far-node Elmore delay of 0.40 RC against 0.50 RC for a uniform line) and cannot tell three sinks apart.
     - not built yet
     - The reduced file is written as ``*R_NET``, with the pi model for the driver and each sink's own Elmore delay in its ``*LOADS`` section.

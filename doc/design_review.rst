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
     - ``ulv-netdelay drivers`` plays every arc back at every sink of every net in its range at the signed corners, and ``check playback`` runs the fixed set in CI. ``tests/test_driver.py`` checks the source's charge on a pi against a second integration.
   * - R2
     - high
     - Taking Rd as the slope of output slew against load (4.45 kOhm for the ``inv_2`` rise) gives a step slew longer than the table's, so no ramp can fit.
     - Rd is that slope divided by ln((1 - l) / (1 - u)), with the slew thresholds l and u and the derate read from the kit header.
     - ``tests/test_driver.py`` returns the resistance of a linear stand-in's table, and misses it without the log factor.
   * - R3
     - high
     - A model header of ``.include`` lines alone leaves ``MC_MM_SWITCH`` undefined, and setting it once for every section turns ``tt_mm`` into ``tt``, so the sigma gate would pass on zero against zero.
     - The header is every line of the section, parameters included, with include paths made absolute (``kit.py``).
     - Unit tests in ``tests/test_mismatch.py``: two seeds give different ``inv_2`` delays with ``tt_mm`` and equal delays with ``tt``.
   * - R4
     - high
     - A pi SPEF that already holds the receiving pins is loaded twice by OpenSTA (the short met1 fan-out-3 net read as 29.7 fF against 16.3 fF), and one file per net cannot hold a pi that changes with the supply.
     - Both SPEF files hold the wire alone, and OpenSTA adds the Liberty pins to them. The reduced file is a star ``*D_NET`` whose sink resistors are sized with the ``inv_2`` pin capacitance of one corner, so it is written for each signed corner.
     - ``spef.py`` writes both files as ``*D_NET`` nets of the wire alone. ``tests/test_spef.py`` compares OpenSTA's load on a net with the wire plus the Liberty pins, and the driver's pi on each output edge with the same total.
   * - R5
     - none
     - The near-threshold and subthreshold corners would meet the kit reference check with no kit corner behind them.
     - No change, because a probe at 0.45 V showed that the sign-off reports the reference check there as not applicable.
     - The first sign-off run with the derived corners printed "corner tt_025C_0v82 was not compared: the kit ships none of its cells at tt, 0.82 V, 25 C", and the same at 0.49 V.
   * - R6
     - high
     - One process per transient (8,704 a corner at about 0.6 s each) puts four corners at about 170 minutes on two cores.
     - One ngspice process per pin and input edge loops over its side states and the grid, with breakpoints and a slew-based maximum step. Side states are screened at five grid points, and the budget comes from measurement.
     - The side states and edges of one cell share a deck in each step, each point drops its plot, and side states are screened at five grid points (``characterise.py``). ``ulv-netdelay bench`` times the characterisation from an empty cache.
   * - R7
     - high
     - Playing back every table at every unseen slew into every net at every corner costs about 230 minutes of CPU time.
     - CI runs a fixed, named playback set whole, with the direct runs of one slew in one deck. The full sweep runs in ``ulv-netdelay run``.
     - ``check playback`` in CI on the set that ``tests/test_playback.py`` names, and ``ulv-netdelay drivers`` in the main job.
   * - R8
     - medium
     - The pi model's error at the pin (-2.1 %) plus up to 5 % of interpolation between grid points leaves nothing of the 5 % playback bound for the driver model.
     - Each index is refined until every value between points lies within 2 % or 1 ps of ngspice.
     - The between-point refinement at 2 % or 1 ps in ``characterise.py``, and the sign-off's arcs check between points.
   * - R9
     - medium
     - Characterising all of ``a222oi_1`` again for a planted fault (70 minutes of CPU time) and running playback for the pi swap overrun the sign-off budget.
     - The rebuilt-netlist fault builds ``a222oi_1`` at the nominal corner only, and the pi swap is caught by ``drivingpoint``.
     - The ``a222oi_rebuilt`` fault characterises ``a222oi_1`` at ``tt_025C_1v80`` only, and the ``pi_swapped`` fault is caught by ``drivingpoint``.
   * - R10
     - high
     - The near-threshold supply from the named devices (about 0.82 V) lies about 70 mV below the threshold of the hd pull-ups (``pfet_01v8_hvt``), so rising edges run subthreshold.
     - The supplies still follow the named devices. The hvt threshold and each device's margin at each supply are reported beside every near-threshold figure.
     - ``doc/supplies.rst``, written by ``ulv-netdelay report`` from the run of ``ulv-netdelay supplies``, gives ``pfet_01v8_hvt`` 77 mV below its threshold at 0.82 V.
   * - R11
     - high
     - The six cells hold no 2-input gate, and ``abc -liberty`` aborts or refuses to map ``adder4`` onto them.
     - Yosys maps with ``abc -g NAND``, and a techmap replaces the gates with ``nand3_1`` (``C`` tied high) and ``inv_2``.
     - ``ulv-netdelay adder`` at every signed corner, and ``tests/test_adder.py``, which maps the adder onto a library of the two cells and checks its sums.
   * - R12
     - high
     - A cache key without the included netlists serves clean results to the planted ``a222oi_1`` fault with a rebuild, so the fault passes unseen.
     - The key covers the deck with every reached file expanded, the run folder's ``.spiceinit`` and the ngspice version line.
     - In ``tests/test_cache.py`` an edit of an included netlist changes the key, also when the old modification time is restored. The ``a222oi_rebuilt`` fault is caught by ``kitarcs``.
   * - R13
     - medium
     - The disabled ``Z`` capacitance of ``ebufn_4`` at 0.49 V spans 2.20 to 3.38 fF with the state of ``A`` and the ramp, beyond the sign-off's factor of 1.35.
     - ``Z`` is measured with the driver disabled at every state of ``A``, at the corner's middle slew. The larger is written, and each state's value is kept in ``build/lib/CORNER.json``.
     - ``ebufn_4`` at every corner. ``tests/test_liberty.py`` picks the larger value given in both orders.
   * - R14
     - high
     - Magic 8.3 ``extresist`` turns a drawn met2 wire into one capacitor with no resistor, crashes on ports, and gives a flattened stage one resistor for 200 um.
     - Nets are drawn as metal-resistor-layer segments of at most 20 um joined by plain links, and ``ext2spice resistor tee on`` writes a distributed T ladder.
     - The nets of ``layout/nets.py``. ``tests/test_nets.py`` requires the total R within 2 % of the kit model and the total C within 2 % of the plain-drawn trunk, which it meets at -0.05 %.
   * - R15
     - high
     - The adder mapped with ``abc -g NAND`` has a false worst path, from ``b[0]`` falling through a gate whose side input is the path's own earlier node, sensitised by none of the 256 vectors, so a gate that takes the worst path alone cannot run.
     - OpenSTA's paths are taken in order of arrival up to the first that some vector sensitises, which is compared at its own arrival, with its gap to the worst path reported. An empty list fails.
     - ``ulv-netdelay check paths`` at every signed supply. ``tests/test_paths.py`` finds the second path and its vector on a netlist whose worst path is false, and fails on an empty list.

Second round on the later steps
-------------------------------

A second round took the steps of the plan that were not built yet, and the ones that had changed, across the whole design. Each finding is entered here by the change that covers it.

.. list-table:: Findings of the second round
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R16
     - high
     - OpenSTA 3.1 keeps the pi of an ``*R_NET`` for rising outputs only, because its SPEF reader saves the one reduced parasitic under the rise transition. ``inv_2`` falling into ``met2_200_fo1`` arrived at 31.7 ps against about 61 ps, and 8 of the 12 reduced files missed 10 % at every corner.
     - The reduced file is a small ``*D_NET``: C1 at the driver, the pi resistance to a star node that holds C2, and one resistor from the star to each sink, sized so that the sink's Elmore delay with the corner's pin capacitance equals the full net's. It is written for each signed corner, and a resistor that would come out negative is a miss of the reduction for that net, never clipped.
     - ``ulv-netdelay check stages`` on both input edges at every sink of every net, with both SPEF files, at the three signed corners (every sink within 10 %, worst +5.40 %). ``tests/test_spef.py`` reads a star back through OpenSTA and checks each sink's arrival on each output edge against its Elmore delay, and ``tests/test_rcnet.py`` checks the star's resistors and a case that must miss.
   * - R17
     - medium
     - Playback of the ``three_state_disable`` arcs of ``ebufn_4``: their table has no load axis, so no drive resistance can be read from it, and a released output drives no net, so the direct run's measurement would fail and stop CI.
     - Disable arcs get no driver model and no playback, and the playback check names them with the reason. Enable arcs are played back with the net held at the opposite rail until the edge, by ``.ic`` in the direct run and by the source's own start level in the model.
     - ``tests/test_driver.py`` builds a three-state library and finds no disable arc among the arcs that get drivers. ``ulv-netdelay check playback`` prints the disable arcs as not played back, with the reason.
   * - R18
     - medium
     - Held-out slews at the geometric midpoints of the index are the very points that the refinement simulates and accepts, so the slew axis would not be held out at all.
     - The held-out slews lie at 0.3 and 0.7 of each interval of the corner's slew index in log scale. The refinement probes geometric midpoints and halves again from there, so it never reaches them.
     - ``tests/test_driver.py`` refines a seven-point index four times over and finds every held-out slew more than 0.1 % away from every index slew and probe.
   * - R19
     - medium
     - The CI budget. The characterisation took 5060 s of one-thread ngspice CPU, which needs at least 42 minutes on two cores, and the three signed corners held 77 % of the points run. The characterisation alone would take at least 32 minutes, and CI at least 54 with the later steps still to come.
     - CI runs ``ulv-netdelay run --signed``, so the corner that ``signoff/pending`` leaves out is not characterised there. A fast input ramp into a slow output edge takes the output's own step, with breakpoints that keep the step fine across the ramp. The input capacitance of a cell is one deck, whose runs stop twice the slowest arc after the edge instead of at a fixed drive-resistance estimate. A long step is dealt out over decks of at most 200 points, so the last deck of a step does not leave a core idle. No point and no target changed.
     - ``ulv-netdelay bench`` on the three signed corners (``ULV_JOBS=2 taskset -c 2,3``) took 3030 s of ngspice CPU and 19.3 million time steps at commit ``fa07f6e``, and 2149 s and 10.6 million at commit ``78d0806``, with the same grids and points for every cell. CI (``.ci/run`` in a fresh clone with an empty HOME, ``taskset -c 0,1``) took 44 min 6 s at ``fa07f6e``, of which 36 min 5 s were characterisation, and 25 min 26 s at ``0b243bb``, of which 17 min 35 s were characterisation. ``tests/test_timestep.py`` holds the new layout's delays and slews of ``nand3_1`` and ``ebufn_4`` within 0.5 % of the old layout's, and their energies within 2 %.

Cases from the second review
----------------------------

Five further cases were found by reading the plan, and each was first given as a rule. The three that are built have since been shown by a simulation or a calculation, and the other two are listed in ``signoff/pending`` under ``build:check:paths`` and ``build:check:playback``.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 5 30 12 53

   * - number
     - case
     - status
     - rule and cover
   * - 1
     - No check compares OpenSTA's delay through a SPEF file with SPICE, so resistances in ohms under a kOhm header would pass every row.
     - fixed
     - ``stages`` times each net's Verilog with each SPEF file in OpenSTA, and compares each sink's arrival with the direct ngspice run on the full net and real receivers within 10 %. The planted fault ``spef_resistance_ohms`` writes the resistances in ohms under the kOhm header, and ``stages`` must fail on it.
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
     - Each cell has its own load index, which ends where its slowest output edge reaches the maximum transition. That load is written as the output pin's ``max_capacitance``. At ``tt_025C_1v80`` the load that brings the slowest edge to 1.5 ns is 1116 fF for ``buf_8`` against 139 fF for ``nand3_1`` (``Characteriser.max_capacitance``).
   * - 5
     - The pi-model SPEF gives wrong sink delays (a far-node Elmore delay of 0.40 RC against 0.50 RC for a uniform line) and cannot tell three sinks apart.
     - fixed
     - The calculation holds. The pi of a uniform line has a resistance of 0.48 and a far capacitor of 0.833 of the totals, which puts the far node's Elmore delay at 0.40 RC against 0.50 RC. The reduced file is a star ``*D_NET``, the pi of the wire with one resistor from its far node to each sink, sized so that each sink keeps its own Elmore delay with the pins in place. ``tests/test_spef.py`` reads a three-sink star back through OpenSTA and finds three different sink delays on each output edge, each within 5 % of its Elmore delay.

Findings of the third round
---------------------------

.. list-table:: Findings of the third round
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R20
     - high
     - The reduced net played back at its sinks: ``inv_2`` into ``met2_2000_fo3`` at 1.8 V, rising sink, 997.5 ps against 938.4 ps on the full net in a Monte Carlo probe (6.3 %, 59 ps against a 46.9 ps limit), because each star resistor matched the Elmore delay alone. Sizing each star branch from two moments still left 15 of 1152 sink figures past 5 % on the 2 mm nets at 1.8 V, because the star reaches each pin through 4.7 to 6.6 times the real path resistance and the receiver's nonlinear charge then moves the sink.
     - The reduced file keeps the tree's skeleton: the driver, every branch point and every sink stay nodes, and each unbranched run becomes three equal sections with its capacitance spread so that its first moment is kept. Every path resistance and sink Elmore delay is exact, and the second moment's error is recorded per net. The reduced net is played back at the pin and at every sink against the full net, both driven by the cell and loaded by real receivers.
     - ``tests/test_rcnet.py``: the skeleton of a hand-made unbalanced tree keeps every path resistance and Elmore delay, a two-section ladder's moments by hand. ``ulv-netdelay check reduced`` at every signed corner, and ``check sigma``.
   * - R21
     - high
     - A bracketed solve of the effective capacitance on a load without resistance: the wire share's lumped load puts the root exactly on the bracket's upper end, and the pins alone give a bracket of zero width, so the sign of the balance there is rounding and the solve stops.
     - A load without resistance takes its total capacitance. Otherwise the bracket runs from the near to the total capacitance, widened by the 0.1 % tolerance.
     - ``tests/test_driver.py``: a lumped load and a pi without resistance give the total capacitance exactly. The model wire share of every net in ``ulv-netdelay run``.
   * - R22
     - high
     - Playback loads were named nets. At 1.8 V nothing from 89 fF to 136 fF was played for ``mux2i_2`` (max_capacitance 135.8 fF), where its falling arcs had missed by 8.6 % on a net the project never drew. CI played ``mux2i_2`` and ``nand3_1`` only up to 33 fF, and ``a222oi_1`` had no playback point at 0.82 V or 0.49 V, without a word.
     - For each cell and corner, the set takes from the nets at hand the largest load within max_capacitance and the one nearest the middle of its range. Trunks of 1500 um join the length sweep. An arc with no playback point fails the check.
     - ``ulv-netdelay check playback`` lists the chosen nets of each cell and corner. ``tests/test_playback.py``: the pick on unequal loads in both orders, a load just past max_capacitance, and a cell whose range holds no net, which fails.
   * - R23
     - medium
     - The direct playback runs put pin capacitors at the sinks, while the stage timing check and the wire share use real receivers. On a 300 um net that the project never drew, ``inv_2`` rising at 0.49 V was -4.87 % against real receivers and -2.75 % against pin capacitors, so the stand-in hid two of the five points of the limit.
     - The direct runs carry a real ``inv_2`` at every sink. The model's sinks carry the receiver capacitance of the output edge, which ``check capacitance`` shows reproduces a real receiver. Each arc's worst sink error is parted into the driver's share and the receivers' by a second model run into real receivers.
     - ``ulv-netdelay check playback`` against real receivers, and the parted errors that ``ulv-netdelay drivers`` prints and writes to ``build/drivers/CORNER.json``.
   * - R24
     - high
     - A Monte Carlo deck holds K independent copies of a stage, and each copy's draw is set by its place in the deck under the deck's seed. A sample that has not settled, run again alone with a longer window, takes another draw, so the slowest samples would be replaced by typical ones and the 45 % sigma at 0.49 V would come out low.
     - A deck in which any copy has not settled runs again whole, with the same seed and K and a window four times longer, at most four times, and a deck that still fails fails its stage, naming the deck and its seed. K is 5 at 1.8 V and 2 at the low supplies, where longer windows are likelier.
     - ``tests/test_montecarlo.py``: a deck of three copies run again with a four times longer window repeats every copy's delay within 0.2 %, while the copies differ from one another, and a deck whose copy has not settled runs again whole with the longer window. ``ulv-netdelay check sigma`` and the full set in ``ulv-netdelay run``.
   * - R25
     - high
     - ``Rd`` taken from the slope of one load interval jumps at each table load (1417 ohm to 1508 ohm for ``inv_2`` falling at 58.10 fF, 3641 ohm to 3776 ohm rising at 98.55 fF), so the charge balance steps across zero and has no root, and a bracketed solve lands on the step.
     - ``Rd`` is interpolated between the middles of the load intervals, continuous in load, and a true root then exists.
     - ``tests/test_driver.py``: ``inv_2`` falling at 106.5 ps into the loaded ``met1_2000_fo3`` pi (33.99 fF, 1398 ohm, 172.35 fF) of the committed library sample fits with a charge residual below 0.1 % and the effective capacitance between the near and the total, where the fixed-point pass never settles; ``Rd`` is continuous across every table load; the 20 um and 200 um nets play as before within 0.5 % or 0.5 ps.
   * - R26
     - high
     - A second effective capacitance for the edge's tail comes out above the total capacitance while the real tails are faster, so the ramp cannot bend. No Thevenin form (a single bracketed Ceff, a second Ceff, the slew at a second Ceff, two loads, a resistance changing at 50 %) brought the eight nominal arcs of ``inv_2``, ``ebufn_4`` and ``buf_8`` into the 2 mm nets within 5 %, and OpenSTA's ``dmp_ceff_elmore`` missed the same pins by up to +14 % in delay.
     - The second Ceff is dropped. The eight arcs stay out of the Thevenin models, listed with their errors against real receivers, until the current-source model is built.
     - The ``drivers:`` rows of ``signoff/pending`` with their errors, measured by ``ulv-netdelay drivers``.
   * - R27
     - high
     - ``ebufn_4`` enable tables came from a disable just before the edge; from a settled disabled cell the enable ran up to 9.5 % slower.
     - Both starts are run, and the table holds the settled start (R30).
     - ``check direct``.
   * - R28
     - high
     - Screening points ran before any estimate; at 0.82 V a 169 ps step made ``inv_2``'s grid-corner fall slew 9.8 % long.
     - A run whose step exceeds a tenth of its own edge runs again.
     - ``check direct``.
   * - R29
     - low
     - ``doc/montecarlo.rst`` gave the 0.49 V mean gaps as the reduction's; they come from the deck's 1 TOhm node shunts.
     - The document says so at that supply.
     - ``tests/test_report.py``.
   * - R30
     - high
     - Enable arcs were left out because no table held both starts, though the settled start defines the arc.
     - Tables hold the settled start, release figures are printed; left out only where the sign-off misses.
     - ``check direct``.

Design review
=============

Three sets of findings were made against the plan in architecture.md.
Findings 1 to 7 come from the review recorded with the plan, one round by
three readers before design work. R2-1 to R2-3 come from a second reading of
the plan (issue 7) in which nothing was simulated, and R3-1 and R3-2 from the
review of the changed bias chain recorded with the plan. R3-3 is that
review's third case, the decoupling of the bias nets, which it gives without
a number. R4-1 to R4-5 come from the review of the schematic oscillator
recorded with the plan. A test or run marked planned does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - 1
     - high
     - A ladder of res_xhigh_po (body tc1 −2.47e-3/K) puts the clock near
       26 MHz at tt, 3.3 V, 125 C and near 16 MHz at 3.0 V, −40 C with the
       27 C code held. ngspice drops that coefficient, so every simulation
       passes while silicon drifts.
     - The ladder is res_high_po, and xhigh_po is not used where the
       frequency depends on it. The hand model carries the kit's
       coefficients.
     - The ladder bench ``benches/ladder.py`` prints R at −40, 27 and
       125 C beside the hand value, and its ratio row fails the fault
       ``ladder_xhigh_po``, a ladder in xhigh_po that ngspice keeps flat
       (both exist). ``tests/test_model.py`` holds the hand model's clock
       at −40 and 125 C to a closed form and its ladder ratio to the bench's
       1.091, and fails when the coefficients are dropped (exists). The
       spread bench on the schematic at all five corners, −40 to 125 C and
       3.0 to 3.6 V with each corner's code, reads 18.69 to 20.82 MHz
       against 17 to 23 MHz (exists, doc/design.rst, Schematic sign-off).
   * - 2
     - high
     - A budget of N·C·VDD·f alone misses the crowbar current of each starved
       stage. With it the worst case (ff, 3.6 V, 125 C) is 39 to 41 µA
       against 40 µA, and the first-order model reads about 1.3 times fast.
     - The budget carries the crowbar term and the stage capacitance is
       planned at 8 fF. The hand model prints both forms, and B and the
       centre code are set from ngspice.
     - ``make gate`` on the schematic (exists) took 31.2 µA at ff, 3.6 V,
       125 C with the centre code, and ``make model`` shows the first-order
       form 9 to 11% fast and the stretched form 21% slow against ngspice
       (doc/design.rst, commit 0f64acf). The current row on the schematic,
       with each corner's code, reads at most 28.45 µA at ff, 85 C, 3.6 V
       (exists). The current row on the extracted netlist is planned.
   * - 3
     - high
     - Halving a 0.75 µm starving NMOS for the fault gives 0.375 µm, which
       the g5v0d10v5 models do not bin. ngspice stops, and a crash is no
       catch.
     - Every starving NMOS is at least two fingers of at least 0.42 µm, and
       the fault patch drops one finger in the generator.
     - check_finger in primitives/mos.py refuses a finger under 0.42 µm, and
       tests/test_primitives.py checks the refusal and the two fingers of the
       starving NMOS (both exist). The fault half_starving_nmos failing
       spec:freq_trimmed is planned.
   * - 4
     - high
     - Runs of 1 µs started from ``en`` leave 5 to 13 output periods once the
       reference has settled, and a count n/T over that window is off by up
       to 1/n against the 0.5% count rows.
     - Frequency runs start from a settled operating point, released by an
       ``.ic`` on a top-cell label, and skip and measure fixed numbers of
       periods. The post script takes (n − 1)/(t_last − t_first) from
       interpolated crossings.
     - The tune, spread, search and trim decks start from a settled
       operating point and stop at a fixed count of rising edges, skip two
       periods and measure five (exist). ``tests/test_crossings.py`` checks
       the post script on synthetic waveforms just past and inside 0.5%, at
       twice and half the clock, on rising against falling edges, and with
       missing or garbled files (exists). The count rows are met on the
       schematic on every frequency bench, at most 0.0006% over 600
       windows.
   * - 5
     - medium
     - Crossing runs such as ss devices with low resistors have no
       corner_id. Borrowing the ss code gives about 27 MHz, a miss made by
       the table and not by the design.
     - The trim table has a row for every corner that any configuration
       declares, crossings included from corner_id 5. A missing row fails
       the run, and there is no default code.
     - ``oscillator/trim_table.py`` writes the table from the search bench
       at every corner of every configuration that holds the oscillator,
       and ``tests/test_trim_table.py`` checks the failure for a corner
       without a row, a corner without a corner_id, one corner_id for two
       corners and a crossings configuration from corner_id 5 (exist).
       tune and spread stop with an error for a corner without a row,
       checked on a behavioural stand-in (exists). A ``[[rebuilt]]`` entry
       holds the committed table to a fresh search (exists). The crossing
       runs outside CI are planned.
   * - 6
     - medium
     - A fully-on nfet_g5v0d10v5 switch gets negative thermal noise in the
       kit, so .noise reads low or nan and the trnoise sources sized from it
       make the jitter and phase-noise rows optimistic.
     - Trim switches go on the PMOS side where the bank allows. The noise
       bench fails on a negative or nan contribution and compares its
       trnoise sizes with a hand figure for 4kT/R and the mirrors.
     - The trim bank's switches are PMOS, with active-low trim inputs
       (exists). The noise bench self-check and its hand comparison for the
       stretch rows are planned.
   * - 7
     - medium
     - The 2-core CI budget closes only at about 4.4 s per µs of extracted
       transient, and the table search, startup, noise and fault builds
       were not counted.
     - Settled-start runs keep each run near 1 µs and the total near 700 µs.
       Every line is in the budget and the 2-core column gates.
     - On the schematic one µs of transient costs 6.6 s at the benches'
       0.3 ns step, and the oscillator's sign-off, 460 µs of transient in
       165 runs, took 7 min 33 s on 8 cores, and the whole of ``.ci/run``
       39 min 9 s on two (doc/design.rst, Run times, commit 529c877). Each
       run stops at a count of clock edges, and the trim bench steps the
       code inside one transient (exist). Cost per µs on the first extracted
       netlist is planned.
   * - R2-1
     - high
     - The plan's primitives table calls resistor_ladder an xhigh_po
       serpentine, against its own signal-path rule. A ladder built that way
       reads flat in ngspice and every row passes, while in silicon R falls
       by about a fifth at 125 C and the clock lands near 26 MHz against
       the 23 MHz limit.
     - The project's resistor_ladder is a high_po serpentine, and its row in
       ``signoff/pending`` says so until it is drawn. primitives/spice.py
       already accepts res_high_po and no xhigh_po device. The ladder bench
       is to fail when the device is not high_po or R departs from the hand
       value.
     - benches/ladder_tc.py (exists, prints only) gives for segments of
       0.35 by 50 µm at tt a high_po of 49.28, 50.71 and 53.78 kΩ at −40,
       27 and 125 C against hand values of 49.24, 50.71 and 53.86 kΩ, and
       an xhigh_po of 368.57, 368.58 and 368.54 kΩ against 434.04, 368.58
       and 288.92 kΩ (``python3 benches/ladder_tc.py``, ngspice-45, on
       c43acba). The failing ladder bench is planned.
   * - R2-2
     - medium
     - The bank sinks Ibias into the PMOS diode, and a PMOS copy feeds the
       NMOS diode on ``nbias``. A pump on ``nbias`` in the PLL release sees
       the diode's 1/gm of some tens of kΩ, so the loop cannot integrate,
       and ``pbias`` still follows the trim current, so only the falling
       ramps respond.
     - ``nbias`` is generated first and ``pbias`` is derived from it through
       an NMOS mirror into the PMOS diode. A switch or metal option
       disconnects the ``nbias`` diode and the trim current for the PLL.
     - The schematic generator's ``--pll`` option puts the bank's output and
       the ``nbias`` diode on a net of their own, and
       ``tests/test_schematic.py`` checks that nothing else leaves
       ``nbias`` (exists). A bias-core bench that drives ``nbias`` from a
       source with the diode disconnected and checks that ``pbias`` follows
       and both ramps speed up is planned.
   * - R2-3
     - high
     - With ``en`` low the bias collapses. If S1 is the held stage, S5 can
       stop part-way through its ramp and drift on leakage, and the
       unstarved restoring inverter then conducts from supply to ground for
       as long as the clock is off. Every current row runs with ``en`` high.
     - S5, whose output is the restoring inverter's input, is the stage held
       at a rail while ``en`` is low.
     - In the schematic S5 is the stage with the enable pull, checked by
       ``tests/test_schematic.py`` (exists). The disabled-current bench
       (``benches/disabled.sp``), entered from a running ring by ``en``
       falling, with the stretch rows ``disabled_current`` (at most 100 nA)
       and ``disabled_s5`` (at least 99% of vdd) at ff and ss at the four
       supply and temperature extremes. It read at most 15.1 nA (ff, 125 C,
       3.6 V) with S5 at vdd (exists, doc/design.rst, Bias chain and
       enable, commit 90056c7). The rows bind once the layout exists.
   * - R3-1
     - high
     - The ``en`` switch was a PMOS between the ladder's bottom and VSS. With
       its gate at 0 V it works as a source follower and holds the ladder's
       bottom near 1.4 V, so a second threshold sits in the reference
       current and the supply alone moves the clock by about ±20%.
     - The switch is a wide PMOS between ``pref`` and the top of the
       ladder, its gate on the inverted enable. Its width is part of the
       design (4.2/0.5 µm dropped 6 to 29 mV over the corners).
     - The bias core's rows ``ladder_switch`` and ``ladder_switch_pvt``
       hold the change of the ``nbias`` current, when a 0 V source shorts
       the switch, within 2% on the core's RC-extracted netlist at every
       corner, at 27 C and 3.3 V and at the four extremes (exist,
       doc/design.rst, Bias core). The switch is now five fingers of
       0.84/0.5 µm, the same width in all. Before the bias core was laid
       out, ``benches/ladder_switch.sp`` on the oscillator's schematic read
       drops of 8.2 mV at ss and 10.6 mV at sf, −40 C, 3.0 V and currents
       within −0.18 to −0.58% of the branch without the switch, and −5.9%
       at sf, −40 C, 3.0 V with a 0.42/0.5 µm switch in a copy of the
       design file (commit 90056c7). That bench has been removed.
   * - R3-2
     - medium
     - With ``en`` low and ``nbias`` held by the PLL's loop filter, S5's
       starving NMOS fights the enable pull. At ``nbias`` = vdd the old pull
       stage drew 67 µA and S5 fell to 0.59 V.
     - The pull stage has a series NMOS on ``en`` in each pull-down branch,
       so nothing can pull S5 down while ``en`` is low. ``en`` also opens
       the ``pbias`` diode's feed and pulls ``pbias`` to vdd in the bias
       core.
     - The stage bench's rows ``stage_held_forced`` (S5 at 100% of vdd with
       ``nbias`` at vdd) and ``stage_held_forced_current`` (15 to 115 pA),
       and the fault ``series_enable_removed``, which fails
       ``stage_held_forced`` (all exist). The schematic's ``en`` switch in
       the ``pbias`` feed and its ``pbias`` pull are checked by
       ``tests/test_schematic.py`` (exists). The disabled-current bench
       holds ``nbias`` of one copy at its running value and pumps another's
       to vdd after ``en`` falls, with ``en`` timed so that S5's pull-down
       is on. The stretch rows ``disabled_current_held`` and
       ``disabled_current_pumped`` (at most 100 nA) and ``disabled_s5_held``
       and ``disabled_s5_pumped`` (at least 99% of vdd) read at most 14.9
       and 12.3 nA with S5 at vdd. With the series NMOS removed by the
       fault's patch, the same bench read 6.6 µA held and 66.9 µA pumped
       with S5 at 0.62 V at tt, 27 C, 3.3 V, and was far past those rows'
       limits at ff, 125 C, 3.6 V and ss, −40 C, 3.0 V (exists, doc/design.rst, Bias
       chain and enable, commit 90056c7). The rows bind once the layout
       exists. The bias core's rows ``disabled_current`` and
       ``disabled_current_pvt`` hold the core's own supply current with
       ``en`` low under 10 nA on its extracted netlist (exist).
   * - R3-3
     - medium (the review gives none)
     - Each stage's edges kick ``nbias`` and ``pbias`` through the starving
       devices' gate overlap. In the stage bench two stages on one pair of
       diodes fell 27% faster than one, so undecoupled shared bias nets
       move the clock with every edge. Too much decoupling instead slows
       start-up.
     - Both nets are decoupled to their own rails by MOS capacitors, about
       0.25 pF a net, sized by running the ring with it and with twice as
       much, and bounded from above by the start-up row.
     - ``benches/decoupling.sp`` with the stretch rows ``decoupling`` (tt)
       and ``decoupling_fast`` (ff, −40 C, 3.6 V), each within ±1%, read
       +0.005% and −0.008%. ``benches/startup.sp`` and the locked stretch
       row ``startup`` read 0.30 to 0.47 µs against 2 µs, and a study with
       four times the decoupling read 1.66 µs at the worst point (exist,
       doc/design.rst, Bias chain and enable, commit 90056c7).
   * - R4-1
     - high
     - The centre code was set on a netlist with no layout capacitance. The
       schematic's devices carry W and L only, and it has no wiring. With
       the project's stand-alone extracted stage, pull stage and stage
       capacitor in place of the schematic's, the search at 27 C, 3.3 V
       picked code 15 at tt, ss, sf and fs and still read 17.41, 15.40,
       17.38 and 17.53 MHz against 19 to 21 MHz, and code 8 at tt read
       13.51 MHz. Each stage node gained about 4 fF of wiring on its 9 fF.
       Re-centring with 17 ladder segments took the current at ff, 3.6 V,
       125 C to 35.2 µA before any routing between cells.
     - The design is centred on the netlist that the rows judge, the
       extracted layout. The design file's sizes are set from runs on it,
       and the current budget is planned with about 13 fF a stage node.
       Current is bought back in the bias branches and by short stage
       nodes, not by easing a row.
     - The top cell's sign-off on its RC-extracted netlist with every row,
       and the worst current and each stage node's wiring from that
       netlist in doc/design.rst (planned, with the top layout). ``make
       model`` already reads each stage node of the ring with the
       extracted cells, 13.36 to 17.53 fF with 4.34 to 5.38 fF of wiring,
       and runs the gate bench on it, code 8 at tt, 27 C, 3.3 V reading
       13.53 MHz (exists, doc/design.rst, Hand model).
   * - R4-2
     - high
     - The trim bank's step from code 7 to 8 under mismatch. A DC deck of
       the bank's current step, 300 samples at tt, gave σ = 0.370 of a unit
       with the 0.42/4.0 µm units, and 4 of 300 samples of the trim bench
       missed the trim rows at that step. The 30 samples in CI passed on
       their seeds, with 0.1 points of margin at each end.
     - The bank's units are 0.42/8.0 µm, which raises their overdrive from
       about 0.19 to 0.28 V at the same current and shrinks their
       threshold mismatch by √2. The bank's core grew from 871 to
       1655 µm². The ladder went to 48 segments of 0.35 × 23.3 µm to
       re-centre the reference current, and the trim table was searched
       again.
     - ``make bank-study`` runs the bias core's DC bench on 300 mismatch
       samples at tt, 27 C, 3.3 V with the units at 8.0 and at 4.0 µm, with
       the Pelgrom estimate from the kit's mismatch parameter beside each
       sigma. At 8.0 µm the step from 7 to 8 had σ = 0.174 of a unit
       (estimate 0.183) and no sample outside 0.5 to 8%, and at 4.0 µm
       σ = 0.327 (estimate 0.369) and 2 samples outside (exists,
       doc/design.rst, Bias core). The bias core's rows
       ``steps`` and ``steps_pvt`` hold every step within 0.5 to 8% of the
       code-8 current on its extracted netlist, and the oscillator's
       ``trim_monotonic_mc`` and ``trim_step_mc`` hold 30 samples of the
       trim bench (exist). The 300-sample run of the trim bench, ``make
       mc``, was stopped after 161 samples on the new bank, none of them
       outside the rows, so that run is still to be made in full
       (doc/design.rst, Monte Carlo).
   * - R4-3
     - medium
     - The zero-crossing count took its window from the .meas lines' own
       t_first and t_last, so it checked their arithmetic and not their
       placement. Re-windowing a trim run's raw file by four edges moved
       the 7-to-8 step from 4.08% to 2.77%, and by seven edges made code k
       read code k + 1, while count_error stayed at 1e-14%.
     - Each bench writes the code that it means to measure beside each
       window, and the trim pins into the raw file. The post script cuts
       each plot into segments at the pins' transitions, reads each
       segment's code from the pins, and fails a window that is not inside
       one segment of its own code with exactly two of the segment's
       rising edges before it.
     - ``tests/test_crossings.py`` on a synthetic trim run of codes 6, 7
       and 8, with windows moved four edges later, four earlier, one
       earlier and by one whole code, and one starting an edge late inside
       its segment, all of which fail, the correct
       windows, which pass, pins that change just before and just after the
       last edge, a window labelled with the wrong code and a raw file
       without a trim pin (exist). The trim bench at tt on the schematic at
       the five supply and temperature points placed all 80 windows, and
       each one moved by one, four or eight edges failed, where the raw
       file held the edges (doc/design.rst, Zero-crossing count). The count
       rows run on every frequency bench in CI (exist).
   * - R4-4
     - medium
     - The hand model was compared with ngspice only at tt, 27 C, 3.3 V,
       and it added 2 fF of junctions and wiring that the schematic lacks.
       At code 8 it drifted +3.5% across the extremes where ngspice
       drifted −2.9%, read the current 23% low at ff, 3.6 V, 125 C, and
       read 59% fast against the ring with extracted cells.
     - The model takes each stage node's capacitance from the netlist that
       it is compared with (gates, overlaps, the MOS capacitor, junctions
       from the drawn areas and the wiring), at the point's supply, and
       ``make model`` prints it beside ngspice at the centre and the four
       supply and temperature extremes, on the schematic and on the ring
       with extracted cells.
     - ``make model`` at the five points (exists). Against the ring with
       extracted cells the first-order form reads −2.2 to +6.5% over codes
       0, 8 and 15, and +0.6% at code 8 at the centre. Its drift of code 8
       from the centre moves the same way as ngspice's at three extremes,
       and at 3.0 V, −40 C it reads −2.6% against +0.2%. The supply
       current still reads 13 to 27% low. The reasons are in doc/design.rst
       (Hand model). ``tests/test_model.py`` holds the chain to a closed form at
       3.6 V, 125 C, and ``tests/test_netlist.py`` holds the node reader to
       a small ring worked from the card's coefficients (exist). The model
       uses tt fits only, so ff is not compared.
   * - R4-5
     - medium
     - The trim table search hard-codes the schematic. Once a layout
       exists, tt keeps code 8, which the ring with extracted cells runs at
       13.51 MHz, and the rebuilt check compares two schematic searches, so
       it stays green.
     - The table is searched on the netlist that the sign-off judges and
       records a digest of it, so that the rebuilt check fails when the
       netlist changes.
     - The rebuilt entry with a changed netlist, which must fail, and the
       table searched again on the extracted netlist (planned, with the top
       layout).

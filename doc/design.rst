Design notes
============

The oscillator is a five-stage current-starved ring of thick-oxide devices
with a PMOS MOS capacitor on each stage, a trimmed bias and a divide-by-two
output. This document follows the design as it is built. The primitive
library is complete and signed off stand-alone. The bias half of the
oscillator is laid out as one cell, the bias core, signed off on its own
extracted netlist. The oscillator exists as a schematic netlist assembled
from the primitives and the bias core's subcircuit, sized with a hand model
and held to every row of the specification on the schematic by its sign-off
benches. With the project's laid-out stage, pull stage and stage capacitor
in place of the schematic's, the ring runs about a third slow (13.53 MHz at
code 8, tt, 27 C, 3.3 V, from ``make model`` at d91dee5, see Hand model),
and the frequency rows fail until it is re-centred on the extracted netlist
(review R4-1). Its layout and everything else still open are listed in
``signoff/pending``.

Primitives
----------

Each cell is a Python generator that writes its Magic Tcl and its SPICE
subcircuit from the same parameters. The shared pieces are the rule table
(``primitives/rules.py``, every number named by its rule in the kit's Magic
tech file), the Magic writer (``primitives/magic.py``, which refuses any
coordinate off the 5 nm grid), the SPICE writer (``primitives/spice.py``,
which refuses ``m=``) and the MOS row drawer (``primitives/mos.py``).

The row drawer paints one diffusion strip with a gate between each pair of
neighbouring source and drain regions. A multi-finger device and a series
stack are both rows. Every region gets a contact column in li and every gate a
poly contact on one side, each with an mcon for a metal1 stub. The drawer
refuses a finger under 0.42 µm, the narrowest width that the g5v0d10v5 models
bin, and a gate under the 0.5 µm of poly.13.

Every transistor cell except the MOS capacitor is a stack of such rows
(``primitives/rows.py``). Each row sends its gate contacts into the channel on
its gate side and its sources and drains into the channel on the other side,
and a metal1 stub runs from every terminal to its net's metal2 track in that
channel. Where a stub from the row below and one from the row above would meet
in one column, the lower row's net takes the lower track, and nets whose spans
leave 0.51 µm between them share a track. A net with tracks in more than one
channel is joined by a vertical metal3 wire. The rows are spaced by the
diffusion, poly and well rules or by the tracks that their channel needs,
whichever is larger. The PMOS rows share one n-well, and a PMOS row can carry
an n-well tap strip that is joined by li to its sources on the bulk net. The
strip is contacted along its whole length, since Magic's LU.3 wants every
P-diffusion within 15 µm of an n-tap contact, and in a row of long gates the
sources on the bulk net stand further apart than that.

Columns of one net that meet their track less than 0.46 µm apart (a via pad
and met2.2) share one via1, drawn across all of them, which Magic cuts into an
array of squares when it writes GDS. Drawn one to a column, such vias broke
via.2 when they stood 0.26 to 0.32 µm apart, as in starved inverters whose
inverter and starving lengths put the NMOS and PMOS out columns that close.
Every generator that draws rows goes through this code.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Ports
     - Parameters
   * - ``starved_inverter``
     - in, out, pbias, nbias, (en), vdd, vss
     - finger widths ``wn`` and ``wp``, inverter length, starving lengths,
       ``enable_pull``
   * - ``mos_capacitor``
     - gate, and vdd or vss
     - finger width and length, fingers, well connection
   * - ``inverter``
     - in, out, vdd, vss
     - ``wn``, ``wp``, length, fingers
   * - ``flip_flop``
     - d, clk, clear, q, qb, vdd, vss
     - ``wn``, ``wp``, length, keeper length
   * - ``current_mirror``
     - in, out1 to outN, and vss (NMOS) or vdd (PMOS)
     - kind, unit width and length, ratio list
   * - ``trim_bank``
     - pref, out, trim0_n to trim3_n, vdd
     - unit width and length, base units B, reference units, switch width
       and length, units per row
   * - ``source_pair``
     - up, down, pbias, nbias, vdd, vss
     - finger width and length, units
   * - ``resistor_ladder``
     - top, bottom, vss
     - segment width and length, segments
   * - ``guard_ring``
     - vss (PTAP) or vdd (NTAP), and vdd of the deep n-well ring
     - ring kind, deep n-well option

The starved inverter is two rows. The NMOS row reads
vss, nbias, nmid, in, out, in, nmid, nbias, vss, which gives the starving NMOS
and the inverter NMOS two fingers each, and the PMOS row mirrors it above its
n-well tap strip. With ``enable_pull`` the PMOS row carries one more finger, a
PMOS from out to vdd with its gate on ``en``, which holds the output at vdd
while the ring is stopped (review R2-3). The NMOS row then carries a series
NMOS on ``en`` in each pull-down branch, so that the starving NMOS cannot pull
against it when the PLL's pump holds ``nbias`` high (review R3-2). The MOS
capacitor is a PMOS row whose sources and drains are joined by li to the
n-well tap below it.

The inverter serves as the restoring stage after S5 and as the clock buffer.
The flip-flop is a transmission-gate master-slave D flip-flop (the thesis,
section 4.2). Each latch is a NOR with ``clear``, a feedback inverter and a
transmission gate, and a local inverter makes the complementary clock. The
master is transparent while ``clk`` is low, and ``clear`` forces q low and qb
high whatever the clock does. Its 22 devices sit in three strips per row, the
master, the clock inverter and the slave from left to right, with each NMOS
gate below its PMOS partner and neighbouring devices sharing their diffusion.
The four transmission gates stand beside the clock inverter, so that ``clk``
and its inverse, which switch at the ring's rate, stay short. The two
feedback inverters that hold the latches, the master's and the qb inverter,
take a length of their own, so that they fight less when a transmission gate
overwrites them (see Flip-flop bench).

The current mirror is one strip of unit fingers with a dummy at each end, all
on the rail. The first entry of the ratio list is the diode-connected input
and the rest are the outputs. The units are laid out symmetrically, so that
the input and each output share a centroid, and an odd count shares its drain
with a filler finger whose gate is on the rail. The trim bank is one array of
PMOS units folded into rows. It holds the reference diode (drain and gate on
``pref``), the B base units and the switched groups of 1, 2, 4 and 8 units,
placed point-symmetrically, with a top row of one PMOS switch per group
between the group's drains and ``out``. The switches are PMOS (finding 6), so
the trim inputs are active-low, and ``out`` carries (B + code) · I_unit.

The source pair is the charge pump's current source for the PLL release, an
NMOS sink (source vss, gate ``nbias``, drain ``down``) below a PMOS source
(source vdd, gate ``pbias``, drain ``up``), with a dummy finger at each end of
both rows, so that up and down see the same surroundings. The resistor ladder
is a serpentine of sky130_fd_pr__res_high_po segments, each drawn straight with
a poly-resistor contact at each end and joined to the next at alternate ends
by li. It is never xhigh_po (finding 1).

The guard ring is a tap ring with li, mcon and metal1 all round. The NTAP
ring sits in its own n-well. The deep n-well option adds an n-well ring over
the deep n-well's edge with its own NTAP ring to vdd, 2 µm (nwell.8) from any
n-well inside, so the PTAP ring inside taps an isolated p-well. Magic's GDS
output grows the HVI marker 0.185 µm past thick-oxide diffusion and closes
gaps under 0.69 µm. Where a PTAP ring's HVI merged with the core's on one side
and not on the next, the corner left a sliver that KLayout's hvi.2a flagged,
so the ring is then moved out to clear the core's HVI by hvi.5 on every side.

A core's vss (vdd in an NTAP ring) is tied to the ring by a run of its port's
layer from the ring's side to the port's track, at the track's height. The
generator refuses a core in which that run would cross another shape of the
layer or come closer to it than met1.2 or met2.2, since the run would join
that net to the ring. An order of the flip-flop tried while redrawing it put
``master_back`` on the vss track's level, nearer the ring, and LVS found the
two joined before the check was added. So the flip-flop's vss comes first.

Stand-alone instances
---------------------

Each instance in ``primitives/instances.toml`` is a core placed inside its own
guard ring, with the ports labelled again in the top cell. A core's vss (or
vdd in an NTAP ring) is run sideways onto the ring's metal. Each cell is
signed off at the sizes that the oscillator is expected to use and at both
ends of its generator's range (see Generator ranges). Four more starved
inverters put the out columns of the NMOS and PMOS rows close together on one
track. The instances are signed off by ``signoff run signoff/primitives.toml``,
which ran DRC in Magic and in the KLayout deck, LVS with device sizes and
extraction, the rows below on the extracted netlists at tt, ss at 3.0 V and
125 C and ff at 3.6 V and −40 C, and the five faults. It ended in SIGNOFF PASS
on a clean clone of commit 73baaab, and the areas and wiring capacitances
below are that run's figures. Against the run at commit 0f64acf the areas of
the instances that both runs share agree to 0.1 µm², and their wiring grew by
up to 0.7 fF (3.1 fF in the trim bank) with the li along each n-well tap.
The three flip-flop rows are from the run at commit 795d71a, after the
flip-flop was redrawn (see Flip-flop bench).

.. list-table:: Instances
   :header-rows: 1

   * - Instance
     - Core
     - Ring
     - Area (µm²)
     - Wiring (fF)
   * - starved_inverter
     - stage, W 0.42 µm, L 0.5 µm, starving L 1.0 µm
     - PTAP
     - 51.1
     - 7.9
   * - starved_inverter_dnw
     - the same stage
     - PTAP in a deep n-well
     - 115.9
     - 32.0
   * - starved_inverter_pull
     - the same stage with the enable pull and series NMOS
     - PTAP
     - 68.9
     - 12.0
   * - mos_capacitor_vdd
     - 2 × 0.84/1.0 µm, well at vdd
     - NTAP, n-well filled
     - 27.7
     - 5.3
   * - mos_capacitor_vss
     - 2 × 0.84/1.0 µm, well at vss
     - PTAP
     - 25.2
     - 1.1
   * - inverter_restoring
     - 0.42/0.42 µm, L 1.0 µm, one finger
     - PTAP
     - 23.2
     - 2.5
   * - inverter_buffer
     - 0.84/1.68 µm, L 0.5 µm, two fingers
     - PTAP
     - 32.6
     - 4.5
   * - inverter_smallest
     - 0.42/0.42 µm, L 0.5 µm, one finger
     - PTAP
     - 20.5
     - 2.3
   * - flip_flop
     - 0.42 µm both, L 0.5 µm, keepers L 1.0 µm
     - PTAP
     - 106.8
     - 27.1
   * - flip_flop_smallest
     - 0.42 µm both, L 0.5 µm
     - PTAP
     - 99.7
     - 25.7
   * - source_pair
     - 2 units of 0.84/2.0 µm each side
     - PTAP in a deep n-well
     - 177.4
     - 44.5
   * - source_pair_small
     - 1 unit of 0.42/0.5 µm each side
     - PTAP in a deep n-well
     - 97.9
     - 24.0
   * - resistor_ladder
     - 24 segments of 0.35 × 49.5 µm
     - PTAP
     - 868.0
     - 14.7
   * - resistor_ladder_small
     - 1 segment of 0.35 × 0.51 µm
     - PTAP
     - 18.5
     - 1.5
   * - current_mirror_n
     - NMOS 0.42/1.0 µm, ratios [2, 2]
     - PTAP
     - 47.1
     - 3.3
   * - current_mirror_p
     - PMOS 0.42/1.0 µm, ratios [2, 2]
     - NTAP
     - 52.6
     - 11.3
   * - current_mirror_n_small
     - NMOS 0.42/0.5 µm, ratios [1, 1]
     - PTAP
     - 34.7
     - 2.1
   * - current_mirror_p_small
     - PMOS 0.42/0.5 µm, ratios [1, 1]
     - NTAP
     - 38.4
     - 8.0
   * - current_mirror_n_odd
     - NMOS 0.42/0.5 µm, ratios [3, 1, 2, 5]
     - PTAP
     - 78.7
     - 10.3
   * - current_mirror_n_diode
     - NMOS 0.42/2.0 µm, the diode alone
     - PTAP
     - 52.9
     - 1.5
   * - current_mirror_p_diode
     - PMOS 0.42/2.0 µm, the diode alone
     - NTAP
     - 59.4
     - 10.3
   * - trim_bank
     - 0.42/4.0 µm units, reference 32, B 16, switches 0.84/0.5 µm
     - NTAP
     - 1018.0
     - 246.4
   * - trim_bank_small
     - 0.42/0.5 µm units, reference 1, B 1, switches 0.42/0.5 µm
     - NTAP
     - 113.3
     - 34.9
   * - starved_inverter_case_a
     - stage with the pull, NMOS 1.31 µm, PMOS 1.915 µm, L 1.15 µm, starving NMOS 3.715 µm, PMOS 0.5 µm
     - PTAP
     - 159.2
     - 19.2
   * - starved_inverter_case_b
     - stage, NMOS 1.325 µm, PMOS 1.62 µm, L 0.68 µm, starving NMOS 1.605 µm, PMOS 1.92 µm (out columns 0.315 µm apart)
     - PTAP
     - 85.9
     - 12.0
   * - starved_inverter_gap_029
     - case A with the starving NMOS at 2.44 µm (out columns 0.29 µm apart)
     - PTAP
     - 136.2
     - 18.4
   * - starved_inverter_gap_040
     - case A with the starving NMOS at 2.33 µm (out columns 0.40 µm apart)
     - PTAP
     - 134.2
     - 18.3
   * - starved_inverter_smallest
     - stage, W 0.42 µm, L 0.5 µm, starving L 0.5 µm
     - PTAP
     - 44.8
     - 7.0
   * - starved_inverter_largest
     - stage with the pull, W 5 µm, L 8 µm, starving L 8 µm
     - PTAP in a deep n-well
     - 1098.8
     - 292.0
   * - mos_capacitor_smallest
     - 1 × 0.42/0.5 µm, well at vss
     - PTAP
     - 15.6
     - 0.3
   * - mos_capacitor_largest
     - 8 × 5/8 µm, well at vdd
     - NTAP, n-well filled
     - 616.8
     - 105.0
   * - inverter_largest
     - 5/5 µm, L 8 µm, eight fingers
     - PTAP
     - 1002.4
     - 121.0
   * - flip_flop_largest
     - 5 µm both, L 8 µm
     - PTAP
     - 1568.7
     - 197.6
   * - source_pair_largest
     - 8 units of 5/8 µm each side
     - PTAP in a deep n-well
     - 1703.1
     - 432.8
   * - resistor_ladder_largest
     - 48 segments of 5.73 × 100 µm
     - PTAP
     - 30641.4
     - 147.9
   * - resistor_ladder_069
     - 3 segments of 0.69 × 5 µm
     - PTAP
     - 55.1
     - 3.0
   * - resistor_ladder_141
     - 3 segments of 1.41 × 5 µm
     - PTAP
     - 80.4
     - 3.9
   * - resistor_ladder_285
     - 3 segments of 2.85 × 5 µm
     - PTAP
     - 131.0
     - 5.7
   * - current_mirror_n_largest
     - NMOS 5/8 µm, ratios [8, 8, 8, 8]
     - PTAP
     - 2482.9
     - 237.8
   * - current_mirror_p_largest
     - PMOS 5/8 µm, ratios [8, 8, 8, 8]
     - NTAP
     - 2662.2
     - 569.3
   * - trim_bank_largest
     - 5/8 µm units, reference 64, B 64, switches 5/2 µm, 16 units a row
     - NTAP
     - 10128.6
     - 1824.2
   * - trim_bank_narrow
     - 0.42/0.6 µm units, reference 1, B 1, switches 5/2 µm, 2 units a row
     - PTAP
     - 371.9
     - 66.5

The trim bank alone is 1018 µm² against the 800 µm² that the budget gives the
mirrors and the bank together. Its area is set by the channels between its
rows more than by its 106 µm² of unit gate. It grew from 806 µm² when the
reference went from 16 to 32 units, which halves the bank's current for the
same reference current (see Oscillator schematic). In the oscillator the cores
share rings, so the stand-alone areas are an upper bound.

Generator ranges
----------------

Each generator draws the sizes in the table below and refuses any other with
a message that names the size and the limit. A size in µm must also lie on
the 5 nm grid, since a width drawn snapped would not match its netlist. The
lower limits are those of the rules and the models (a 0.42 µm finger, a
0.5 µm gate, a 0.51 µm ladder segment), and the upper limits cover the
oscillator's sizes with room for the PLL release. The limits are ``RANGES``
and ``OPTIONS`` in each generator's module, and a test holds
``primitives/instances.toml`` to an instance at each end of each range and
at each option.

.. list-table:: Generator ranges
   :header-rows: 1

   * - Generator
     - Sizes
     - Options
   * - ``starved_inverter``
     - ``wn`` and ``wp`` 0.42 to 5 µm, inverter and starving lengths 0.5 to
       8 µm
     - ``enable_pull``
   * - ``mos_capacitor``
     - width 0.42 to 5 µm, length 0.5 to 8 µm, 1 to 8 fingers
     - well at vdd or vss
   * - ``inverter``
     - ``wn`` and ``wp`` 0.42 to 5 µm, length 0.5 to 8 µm, 1 to 8 fingers
     -
   * - ``flip_flop``
     - ``wn`` and ``wp`` 0.42 to 5 µm, length and keeper length 0.5 to 8 µm
     -
   * - ``source_pair``
     - width 0.42 to 5 µm, length 0.5 to 8 µm, 1 to 8 units
     -
   * - ``current_mirror``
     - width 0.42 to 5 µm, length 0.5 to 8 µm, 1 to 8 units in each entry,
       up to 3 outputs
     - NMOS or PMOS
   * - ``trim_bank``
     - unit width 0.42 to 5 µm and length 0.5 to 8 µm, B and reference units
       1 to 64, switch width 0.42 to 5 µm and length 0.5 to 2 µm, an even
       2 to 16 units a row
     -
   * - ``resistor_ladder``
     - segment length 0.51 to 100 µm, 1 to 48 segments
     - width of one of the kit's cells, 0.35, 0.69, 1.41, 2.85 or 5.73 µm
   * - ``guard_ring``
     -
     - PTAP, PTAP in a deep n-well, NTAP

Some sizes inside these ranges cannot be drawn, and the generators refuse
them too. A trim bank whose gate columns would meet the source and drain
columns of the row below cannot be routed. With two units a row that happens
under 0.6 µm, and the message asks for a longer unit or another count a row.
The switch length stops at 2 µm because a longer switch widens the switch row
so far past a narrow unit array that its diffusion stands over 15 µm from the
units' n-tap (LU.3). The rings refuse what they would short. An NTAP ring
fills its inside with n-well, so it takes no core with NMOS devices. An NTAP
ring or a deep n-well joins every n-well inside to vdd, so neither takes a
MOS capacitor with its well on vss, and the deep n-well ring ties vdd across
the p-well ring on metal2, so it takes no core whose vdd is on metal1.

The starved inverter showed the same-net via collision first. A sweep of the
gap between its out columns from 0.20 to 0.50 µm in 10 nm steps, with and
without the pull (62 instances added to a copy of ``instances.toml`` and run
through ``signoff run signoff/primitives.toml --only drc,lvs``), failed via.2
in Magic and KLayout from 0.27 to 0.31 µm in both kinds at commit 8f6cc9b.
Case A of the random draw that found the fault, and the gap of 0.40 µm, were
already clean there, because a metal1 bridge added at commit ad2b0ea closed
the met1.2 notch between such pads. At commit 73baaab all 62 were clean.

``make sample`` draws 40 instances at random over these ranges
(``primitives/sample.py``, seed ``SAMPLE_SEED``), builds them and runs DRC
and LVS on them. It is a score and not a gate. Seeds 1 to 10 at commit
73baaab gave 400 instances, all clean in DRC and LVS, and 26 draws that the
generators refused, 25 MOS capacitors in rings that join their well to vdd
or tie vdd on metal2, and one trim bank that could not be routed.

Stage bench
-----------

``benches/stage.sp`` biases each stage from its own pair of diodes, the same
size as the starving devices, fed by 2 µA, and loads it with 8 fF. A hand
estimate puts the load near 10 fF with the cell's own junctions and wiring,
so a transition of half the supply takes about 10 fF × 1.65 V / 2 µA, or
8 ns. The extracted stage takes 7.7 ns at tt, which puts the load near
9.3 fF.

.. list-table:: Stage delays on the extracted netlists, ns
   :header-rows: 1

   * - Corner
     - Fall
     - Rise
     - Fall, with pull
     - Rise, with pull
   * - tt, 3.3 V, 27 C
     - 7.66
     - 7.47
     - 7.19
     - 8.40
   * - ss, 3.0 V, 125 C
     - 6.96
     - 6.86
     - 6.52
     - 7.71
   * - ff, 3.6 V, −40 C
     - 8.38
     - 8.08
     - 7.94
     - 9.07

The delay follows C · VDD / 2I, so with the current held it grows with the
supply, and the ff corner at 3.6 V is the slowest of the three. The pull
stage rises later because the pull PMOS's drain loads its output. These
figures come from ``signoff run signoff/primitives.toml`` at commit 4ea7ef0.
The stage drawn on the row stack replaced a hand-placed one at that commit.
The hand-placed stage fell in 7.11 ns at tt with about 11 fF of wiring in
all, and the row stack's takes 7.66 ns with 7.6 fF. The total fell while the
delay grew by 8%, so more of the remaining capacitance sits on the switching
nodes. We have not split it by net.

Two stages that share one pair of bias diodes fall in 6.90 ns at tt against
7.66 ns (figure ``fall_shared_ns``), 10% faster, because each edge kicks the
high-impedance bias nodes through the starving devices' gate overlap. The
hand-placed stage showed 27%. The five stages of the ring share ``pbias`` and
``nbias`` in the same way, so the bias core of the oscillator needs
decoupling on both nets, and its benches must load the bias from the real
diodes, not from ideal sources.

A stopped stage with the enable pull, its starving devices off and its input
at half the supply, holds its output at 100% of vdd (row ``stage_held``). The
plain stage stopped the same way (figure ``held_plain_pct``) is left at 42% of
vdd at tt and 44% at ff, 3.6 V, −40 C, which is the static crowbar hazard of
review R2-3. At ss and 125 C leakage pulls it down to 0.7%. With ``nbias``
forced to vdd, as the PLL's pump may leave it, the pull stage still holds
100% of vdd (row ``stage_held_forced``) and draws 15 pA at tt, 115 pA at ss
and 125 C and 13 pA at ff and −40 C (row ``stage_held_forced_current``). The
fault ``series_enable_removed`` takes the series NMOS out, and the stage then
falls to between 62% and 76% of vdd. The comparison figures are printed by the
stage bench without a row, from ``signoff sim signoff/primitives.toml stage``
at commit 4ea7ef0.

Flip-flop bench
---------------

``benches/flip_flop.sp`` clocks the flip-flop, with qb fed to d, through the
restoring inverter from a source with 8 ns ramps, as slow as a starved
stage's (below). q drives the buffer, which drives 70 fF. The deck runs twice.
At 50 MHz in, with clear held high for the first 60 ns while the clock runs,
it gives the divide ratio, the two duty cycles and the level of q under
clear. At the ring's 40 MHz it gives the average current of the flip-flop's
own supply over four output periods, that charge for one output period, and
the charge that flows into the clock pin on two rising edges, which the
restoring inverter supplies. The charge row takes the sum of the two charges.
Every row holds at tt, ss and ff, each at 3.0, 3.3 and 3.6 V and at −40, 27
and 125 C, 27 points in all.

.. list-table:: Flip-flop bench on the extracted netlists, 27 points
   :header-rows: 1

   * - Figure
     - Layout at 16b4f86
     - Layout at 795d71a
     - Limit
   * - Output period over input period
     - 2.000
     - 2.000
     - 1.999 to 2.001
   * - Duty cycle of q, %
     - 49.85 to 49.97
     - 49.05 to 49.58
     - 45 to 55
   * - Duty cycle at the buffer's output, %
     - 50.08 to 50.21
     - 50.54 to 51.38
     - 45 to 55
   * - q while clear is high, % of vdd
     - 0.99 to 1.32
     - 0.66 to 0.81
     - at most 5
   * - Flip-flop's supply at 40 MHz in, µA
     - 6.07 to 10.98
     - 4.03 to 6.68
     - at most 7.0
   * - Charge of an output period, fC
     - 380.3 to 642.3
     - 252.7 to 396.5
     - at most 440

Both current figures are greatest at ff, 125 C and 3.6 V. The right column
comes from ``signoff run signoff/primitives.toml`` at commit 795d71a, which
ended in SIGNOFF PASS. The left column is ``signoff sim
signoff/primitives.toml flip_flop`` on the tree of commit 16b4f86 with the
bench and rows of 795d71a copied in, and it misses both charge rows at 21 of
the 27 points.

A toggle flip-flop divides by exactly two whatever its delays, and its duty
cycle differs from 50% only by the difference of its rising and falling
clock-to-q delays over the output period, so 40 ps of skew in 40 ns would
read 0.1%. The narrower PMOS makes q's rising delay longer than its falling
one, and the duty cycle of q moved by up to 0.8 points below 50%.

The clock ramps follow S5. The tune bench prints S5's 10 to 90% rise and fall
times, and ``signoff sim signoff/oscillator.toml tune --schematic --at
vdd=3.0,3.6 --at temp=-40,125`` at commit 121b464 gave 4.1 to 6.3 ns over
the five corners at their trim codes. The slowest was a fall at fs, 125 C and
3.0 V, 6.27 ns. A linear ramp of 8 ns has a 10 to 90% time of 6.4 ns, so the
bench's ramps are no faster than any S5 edge of the schematic. The extracted
ring will be re-centred to the same frequency, which keeps its stage delays
and so roughly its edges, and the tune bench prints them there as well.

Current limits
~~~~~~~~~~~~~~

The two charge rows are the divider's share of the block's current plan. The
extracted block is planned at 34 µA at its worst point (ff, 125 C, 3.6 V), and
the planning sketch in the architecture's Budgets put the ring, the buffer,
the restoring inverter and the bias branches at 23.7 µA there. That leaves
10.3 µA, of which we keep 3 µA for the wiring that the top cell adds between
cells, about 20 fF switching at 40 MHz and 3.6 V. The remaining 7.3 µA holds
with the clock at the top of the trimmed spread, 21 MHz, so at 20 MHz out the
row is 7.0 µA. The charge row is that current over the 50 ns output period,
350 fC, plus the 93 fC that the layout at 16b4f86 draws through its clock pin
at the same point, which the sketch counted in the restoring inverter's
current. So the clock pin may not take more than it did when the plan was
drawn.

Layout for low charge
~~~~~~~~~~~~~~~~~~~~~

The stand-alone cell at 16b4f86 extracted 37.7 fF of wiring in 153.1 µm². Its
two strips a row put the clock inverter at the left end and, in the PMOS row,
the master's transmission gates at the right end, so ``clk`` and ``clkb``,
which switch at the ring's 40 MHz, ran across the whole cell on tracks above
and below the rows. The redrawn cell stands the master, the clock inverter
and the slave left to right, three strips a row, with each NMOS gate below its
PMOS partner, and puts the four transmission gates beside the clock inverter.
The PMOS fell from 0.84 to 0.42 µm, the narrowest finger that the models bin,
which halves their gate charge and cuts their junctions. The NMOS, the PMOS
and the 0.5 µm length are now at their least.

Beyond the charge of the nets, the clock inverter draws crowbar current on
the restoring inverter's slow edge, and each latch has a fight. At every clock
edge a transmission gate overwrites a node that a feedback inverter holds
through the other gate, and under a slow edge both gates conduct for a while.
The clock inverter is already at its least size, so only the fight is left to
cut. The two
keepers, the master's feedback inverter and the qb inverter that holds the
slave, therefore take their own length, ``keeper_length``. It was chosen with
``signoff sim signoff/primitives.toml flip_flop`` at ff, 125 C, 3.6 V and at
tt, 27 C, 3.3 V, on the tree of commit 795d71a with the flip_flop instance's
``keeper_length`` set to each value in turn.

.. list-table:: Flip-flop's supply against the keepers' length, µA
   :header-rows: 1

   * - keeper_length (µm)
     - ff, 125 C, 3.6 V
     - tt, 27 C, 3.3 V
   * - 0.5
     - 7.012
     - 5.114
   * - 0.75
     - 6.762
     - 5.037
   * - 1.0
     - 6.682
     - 5.054
   * - 1.5
     - 6.783
     - 5.186
   * - 2.0
     - 6.977
     - 5.355

With every length at 0.5 µm the cell misses the 7.0 µA row at the worst
point under the 8 ns ramps, and a longer keeper adds gate charge on master
and q faster than it saves in the fight, so the keepers are 1.0 µm. The cell
extracts 27.1 fF of wiring in 106.8 µm². flip_flop_smallest keeps every length
at 0.5 µm and extracts 25.7 fF in 99.7 µm².

``make divider-charge`` extracts the flip-flop and the buffer, runs the bench
at tt, 27 C and 3.3 V, and sums C·V·f over the nets that the flip-flop's own
supply charges (``benches/divider_charge.py``). Each net's gates, overlaps and
junctions come from the tt model card through the stage-node reader of
``oscillator/netlist.py``, and its wiring from the extracted capacitors, each
coupling capacitor counted in full on both its nets. clkb switches at 40 MHz,
the other nets at 20 MHz, and q's load is the buffer's input. The clock pin's
charge is twice the clk net's capacitance times 3.3 V. A net of the extracted
cell that none of its lists names fails the script, so a redrawn cell cannot
drop a switching net from the sum unseen.

.. list-table:: Capacitance of each net at tt, 3.3 V, extracted flip_flop, fF
   :header-rows: 1

   * - Net
     - Switches at
     - Wiring at 16b4f86
     - Wiring at 795d71a
     - Total at 16b4f86
     - Total at 795d71a
   * - clkb
     - 40 MHz
     - 8.20
     - 4.99
     - 13.16
     - 8.37
   * - master_in
     - 20 MHz
     - 6.27
     - 3.22
     - 9.46
     - 5.40
   * - master
     - 20 MHz
     - 6.72
     - 5.05
     - 10.21
     - 8.95
   * - master_back
     - 20 MHz
     - 2.69
     - 0.76
     - 3.79
     - 1.53
   * - master_series
     - 20 MHz
     - 0.33
     - 0.27
     - 1.02
     - 0.64
   * - slave_in
     - 20 MHz
     - 6.24
     - 3.24
     - 9.43
     - 5.43
   * - slave_series
     - 20 MHz
     - 0.37
     - 0.37
     - 1.06
     - 0.74
   * - q
     - 20 MHz
     - 5.36
     - 3.36
     - 8.36
     - 6.69
   * - qb and d
     - 20 MHz
     - 4.54
     - 1.48
     - 6.44
     - 2.83
   * - buffer input on q
     - 20 MHz
     - 2.14
     - 2.14
     - 10.48
     - 10.48
   * - clk (clock pin)
     - 40 MHz
     - 7.65
     - 5.15
     - 13.90
     - 9.37

.. list-table:: Bench beside the sum at tt, 27 C, 3.3 V
   :header-rows: 1

   * - Figure
     - Bench at 16b4f86
     - Sum at 16b4f86
     - Bench at 795d71a
     - Sum at 795d71a
   * - Flip-flop's supply, µA
     - 7.972
     - 5.714
     - 5.054
     - 3.922
   * - Clock pin charge of an output period, fC
     - 84.90
     - 91.73
     - 56.68
     - 61.86
   * - Charge of an output period, fC
     - 483.5
     - 377.4
     - 309.4
     - 258.0

The right columns are ``make divider-charge`` at commit 795d71a, and the left
ones the same script on the tree of 16b4f86 with the bench, rows and script of
795d71a copied in. The sum leaves out the crowbar current of the clock
inverter and the fight in the latches, and the bench reads 1.40 and 1.29 times
the sum's supply current in the two layouts. The script fails when a figure
falls outside 0.75 to 1.45 times its sum, which a factor of 2 either way, or
clkb counted at 20 MHz, does, and ``make test`` runs it.

At tt the flip-flop's own supply fell by 37%, from 7.97 to 5.05 µA, and the
charge of an output period by 36%, from 484 to 309 fC. At the worst point
the supply fell from 10.98 to 6.68 µA.

Where charge could still be saved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every device but the keepers is at its least width and length, so what
remains is wiring, the fight under slow clock edges and the buffer. The
buffer's input is the largest single load at 10.5 fF, and the buffer is sized
for its 70 fF load, not for the flip-flop. clkb still carries 5.0 fF of wiring
at 40 MHz, and clk 5.2 fF. The row router gives each net that has gates in
both rows a metal2 track above and below the cell and a metal3 joiner between
them, so a gate shared by an NMOS and a PMOS costs about a cell's height of
wire. A drawing whose poly runs straight from the NMOS to the PMOS of each
column, as standard cells do, would remove most of that, but it is outside
what the row router draws. A faster clock edge would cut the fight and the
clock inverter's crowbar, but the edge is the restoring inverter's, which
this change leaves as it was. In the top cell, placing the flip-flop's clk pin
next to the restoring inverter's output and its d pin next to qb keeps the
wiring between cells short.

Mirrors and trim bank
---------------------

``benches/mirror.sp`` checks the mirrors and the bank at dc in the order of the
bias chain. 2 µA goes into the ``nbias`` diode (current_mirror_n's input),
whose output feeds the ``pbias`` diode (current_mirror_p's input), and the
PMOS mirror's output is held at half the supply. Three banks, each fed 2.11 µA
at ``pref`` and loaded by the oscillator's ``nbias`` diode
(current_mirror_n_diode), run at codes 0, 8 and 15.

.. list-table:: Mirror and bank figures on the extracted netlists
   :header-rows: 1

   * - Figure
     - tt
     - ss, 3.0 V, 125 C
     - ff, 3.6 V, −40 C
     - Limit
   * - NMOS mirror, output over input
     - 1.067
     - 1.052
     - 1.085
     - 0.95 to 1.12
   * - PMOS mirror, output over input
     - 1.030
     - 1.025
     - 1.038
     - 0.95 to 1.08
   * - Bank at code 0 against 16/32, %
     - +2.71
     - +2.39
     - +3.47
     - ±5
   * - Bank at code 8 against 24/32, %
     - +2.41
     - +2.10
     - +3.11
     - ±5
   * - Bank at code 15 against 31/32, %
     - +2.31
     - +1.94
     - +2.99
     - ±5

The NMOS mirror reads about 7% high because its output sits at the ``pbias``
diode's 1.23 V against its own 0.97 V, and the bank reads about 2% high
because its output sits about 1 V further from its rail than the reference
diode. That common offset cancels between codes. Counting units, code 8 over
code 0 is 24/16 = 1.500, and the bench gives 1.496 at tt. Code 15 over code 0
is 31/16 = 1.9375, and the bench gives 1.930, the difference being the drop
across the larger groups' switches. The mirror figures come from
``signoff run signoff/primitives.toml`` at commit 4ea7ef0 and the bank
figures from the same command at commit 0f64acf, and the ratios from that
run's printout.

Source pair
-----------

``benches/source_pair.sp`` biases each pair from one PMOS and one NMOS diode of
the cell's unit size, each fed with 1 µA, and holds up and down at half the
supply. By the mirror ratio each side carries 2.000 µA. The output
conductance of one unit (1.51 %/V NMOS and 4.03 %/V PMOS, from a one-device
ngspice deck) with the outputs at 1.65 V against the diodes' 1.009 and
1.275 V raises this to 2.019 µA down and 2.030 µA up in the first-order estimate, a mismatch of
0.53%, where the bench gives 2.026 µA, 2.035 µA and 0.45% at tt.

.. list-table:: Source pair on the extracted netlists
   :header-rows: 1

   * - Figure
     - tt
     - ss, 3.0 V, 125 C
     - ff, 3.6 V, −40 C
     - Limit
   * - up, µA
     - 2.035
     - 2.028
     - 2.047
     - 1.8 to 2.2
   * - down, µA
     - 2.026
     - 2.018
     - 2.036
     - 1.8 to 2.2
   * - up over down minus one, %
     - 0.45
     - 0.50
     - 0.52
     - ±2

Under device mismatch (30 samples at tt, the bench's diodes included) the
three-sigma spread of up over down is 32%, against the stretch row's 10%. The
pair is matched only in its systematic part, and the PLL release must size
its area. The small instance draws cleanly but is no current source, since
its 0.5 µm NMOS carries 38% more than its diode at tt. These figures come from
``signoff run signoff/primitives.toml`` at commit 4ea7ef0.

Resistor ladder
---------------

The ladder instance is 24 sky130_fd_pr__res_high_po segments of
0.35 × 49.5 µm, about 1.2 MΩ, which Magic extracts as the kit's
res_high_po_0p35. The ladder bench (``benches/ladder.py``, run by signoff as a
command at each corner) steps the temperature through −40, 27 and 125 C in one
ngspice run on the extracted netlist and prints the resistance beside a hand
value from the model card's equations, with the corner's sheet resistance,
head factor, poly CD and the body coefficients tc1 = 0.514e-3 and
tc2 = 0.122e-5 read from the kit's model files.

.. list-table:: Ladder on the extracted netlist, kΩ
   :header-rows: 1

   * - Corner
     - −40 C
     - 27 C
     - 125 C
     - R(125 C)/R(−40 C)
   * - tt
     - 1171.2
     - 1205.1
     - 1278.1
     - 1.091
   * - ss (resistors high)
     - 1289.9
     - 1327.2
     - 1407.6
     - 1.091
   * - ff (resistors low)
     - 1033.3
     - 1063.2
     - 1127.6
     - 1.091

The largest departure from the hand value is 0.0004%. Because the hand value
uses the card's own equations, that row shows only that ngspice applied the
card. The ratio row (1.06 to 1.12) is the one that catches a flat resistor.
The fault ``ladder_xhigh_po`` draws and netlists the ladder in xhigh_po,
which ngspice keeps flat, and the bench then reads 8755.1, 8755.2 and
8754.3 kΩ at tt, a ratio of 1.000, and fails the ratio row. LVS does not
compare resistor lengths, so the segment sizes are checked against the Tcl
by ``tests/test_ladder.py``. The switch of review R3-1 is not in this bench,
since the stand-alone ladder has none. It is checked on the oscillator's
schematic by its own bench (Bias chain and enable). These figures come from
``signoff run signoff/primitives.toml`` at commit 0f64acf.

MOS capacitor C–V
-----------------

The MOS capacitor is two sky130_fd_pr__pfet_g5v0d10v5 fingers of W = 0.84 µm
and L = 1.0 µm. The gate is one plate, and source, drain and n-well are tied
to the well net, which is either vdd or vss. The gate sits on a stage node
that swings from 0 to VDD, so we want the well connection whose C changes
least over that swing.

With the well at vss the device is in accumulation over most of the swing.
At tt, C stays within 10% of its peak of 5.09 fF from 0.55 V up to 3.3 V and
drops to 2.42 fF only at the bottom rail, where the gate is at the well's
potential. With the well at vdd the device is inverted at the bottom of the
swing and passes through depletion near the top. Its C falls to 2.13 fF at
2.95 V and is within 10% of its peak only from 0 to 1.95 V. The well at vss
keeps C flattest in all three corners, with a flatness (max − min)/mean over
0 to 3.3 V of 0.56 to 0.58 against 0.70 to 0.73 for the well at vdd. Neither
connection is flat, because both fall to about half of their peak where Vgs
is near zero.

.. list-table:: C over the gate swing at 27 C, in fF
   :header-rows: 1

   * - Corner
     - Well
     - C at 0 V
     - C at 1.65 V
     - C at 3.3 V
     - Min, 0 to 3.3 V
     - Max, 0 to 3.3 V
     - Flatness
   * - tt
     - vdd
     - 5.069
     - 4.883
     - 2.423
     - 2.130
     - 5.069
     - 0.711
   * - tt
     - vss
     - 2.423
     - 4.955
     - 5.088
     - 2.423
     - 5.088
     - 0.569
   * - ss
     - vdd
     - 5.039
     - 4.830
     - 2.460
     - 2.091
     - 5.039
     - 0.725
   * - ss
     - vss
     - 2.460
     - 4.932
     - 5.064
     - 2.460
     - 5.064
     - 0.555
   * - ff
     - vdd
     - 5.102
     - 4.934
     - 2.399
     - 2.169
     - 5.102
     - 0.698
   * - ff
     - vss
     - 2.399
     - 4.979
     - 5.114
     - 2.399
     - 5.114
     - 0.581

As a check on the bench, the plate alone is C_ox·W·L·n. The kit gives
toxe = 1.175e-8 m and epsrox = 3.9 for every bin of the device in
``sky130A/libs.tech/combined/continuous/models_fet.spice``, so C_ox is
2.94 fF/µm² and the plate of 1.68 µm² is 4.94 fF. We compare it with the
point of strong inversion at the well at vdd and the gate at 0 V
(Vgs = −3.3 V against a threshold near −1 V), where tt gives 5.07 fF, 2.7%
above the plate. The gate overlap and fringe capacitance add to the plate,
and the model's C–V channel is shorter than drawn by twice dlc, so the two
nearly cancel.

C is taken from a small-signal AC analysis at 1 MHz at each gate voltage
from 0 to 3.6 V in 50 mV steps, as −Im(I)/(2πf·Vac). The numbers were made
by ``python3 benches/cv.py`` (``make cv``) at commit c43acba, with a clean
tree. The driver writes each run to its own folder
under ``build/cv/`` and the summary to ``build/cv/summary.txt`` and
``build/cv/summary.csv``.

Oscillator schematic
--------------------

The oscillator's netlist is written by ``python3 -m oscillator.schematic``
(``make schematic``) into ``build/spice/ring_oscillator.spice``. The sizes of
every block sit in ``oscillator/design.toml``, which the hand model reads too,
and each block is the subcircuit of a primitive's generator, instantiated as
many times as the design file asks. The bias half is one instance of the
bias core's subcircuit (see Bias core), written from the same objects as
the bias core's layout.

.. list-table:: Ports of ring_oscillator
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground and substrate
   * - en
     - input, CMOS levels of vdd
     - high runs the oscillator
   * - trim0 to trim3
     - input, CMOS levels of vdd
     - trim code, trim3 the MSB, active high
   * - clk
     - output
     - divided clock

A high from 1.8 V logic needs a level shifter to vdd. A 1.8 V high on ``en``
leaves the ring stopped, and 1.8 V highs on the trim pins leave their
inverters conducting, which fails the current row at code 15.

In normal operation the reference diode (the bank's 32 reference units) takes
its current through the ``en`` switch and the ladder. The bank mirrors
(16 + code)/32 of it into the ``nbias`` diode, one 0.42/2.0 µm NMOS. The
stages' starving NMOS are two fingers of 0.42/1.0 µm, four times the diode's
W/L, so each stage's pull-down carries about four times the bank's current.
One more 0.42/2.0 µm NMOS on ``nbias`` feeds the ``pbias`` diode, a
0.42/2.0 µm PMOS, and the stages' starving PMOS copy it four times over. The
diodes are thus weaker than the devices they feed, and the bias branches carry
a quarter of the stage current each. The trim pins are inverted by four small
inverters, since the bank's switches conduct on a low gate. The ring's fifth
stage feeds the restoring inverter, the flip-flop divides by two with qb fed
back to d, and the buffer drives ``clk``.

With ``en`` low, an inverter gives ``en_n`` high, which opens the PMOS switch
between ``pref`` and the ladder and clears the divider. ``en`` itself opens
the NMOS switch in the ``pbias`` feed, turns on the PMOS that pulls ``pbias``
to vdd, and holds S5 at vdd through its enable pull and its series NMOS. The
bench ``benches/enable.sp`` takes ``en`` low at 400 ns from a running ring and
reads the levels 1 µs later, with the supply current averaged over the last
100 ns.

.. list-table:: en falling from a running ring, schematic, code 8
   :header-rows: 1

   * - Point
     - S5 (% of vdd)
     - q (% of vdd)
     - ``pbias`` (% of vdd)
     - ``nbias`` (V)
     - Supply (nA)
   * - tt, 3.3 V, 27 C
     - 100.0
     - 0.0
     - 100.0
     - 0.750
     - 5.95
   * - ff, 3.6 V, 125 C
     - 100.0
     - 0.0
     - 100.0
     - 0.577
     - 19.3
   * - ss, 3.0 V, −40 C
     - 100.0
     - 0.0
     - 100.0
     - 0.877
     - 4.90

``nbias`` is still discharging through its diode 1 µs after ``en`` fell, so
the currents are an upper bound on the settled state. The figures come from
``make gate`` at commit 2fbaf63. The disabled-current bench with ``nbias``
held at its running value and pumped to vdd, which review R3-2 asks for, is
described under Bias chain and enable.

``--pll`` writes ``ring_oscillator_pll.spice``, in which the bank's output and
the ``nbias`` diode sit on a net of their own, so that a charge pump can
drive ``nbias`` alone (review R2-2). In the layout that option is a metal
choice.

.. list-table:: Blocks of the schematic
   :header-rows: 1

   * - Block
     - Cell
     - Size
   * - enable and trim inverters
     - inverter
     - 0.42/0.42 µm, L 0.5 µm
   * - reference diode and trim bank
     - bias_core, the trim bank's rows
     - 0.42/8.0 µm units, reference 32, B 16, switches 0.84/0.5 µm
   * - ``en`` switch
     - bias_core, PMOS
     - five fingers of 0.84/0.5 µm between ``pref`` and the ladder
   * - ladder
     - bias_core, resistor_ladder
     - 48 segments of 0.35 × 23.3 µm, 1.159 MΩ at tt from the model card's equations
   * - ``nbias`` diode and the ``pbias`` feed
     - bias_core, NMOS
     - 0.42/2.0 µm each, side by side with dummies, feed switch 0.84/0.5 µm
   * - ``pbias`` diode and pull
     - bias_core, PMOS
     - 0.42/2.0 µm with dummies, pull 0.42/0.5 µm
   * - decoupling of ``nbias`` and ``pbias``
     - bias_core, mos_capacitor, one on each net
     - 4 fingers of 4.2/5.0 µm each, about 0.25 pF a net, well at vss and at vdd
   * - S1 to S4, S5
     - starved_inverter, S5 with the enable pull
     - 0.42/0.42 µm, L 0.5 µm, starving L 1.0 µm
   * - stage loads
     - mos_capacitor
     - 2 × 0.84/1.0 µm, well at vss
   * - restoring inverter
     - inverter
     - 0.42/0.42 µm, L 1.0 µm
   * - divider
     - flip_flop
     - NMOS and PMOS 0.42 µm, L 0.5 µm, keepers L 1.0 µm
   * - buffer
     - inverter
     - 0.84/1.68 µm, L 0.5 µm, two fingers

The sizes were reached in four steps on the schematic at tt, 27 C, 3.3 V and
code 8, each a working tree on top of commit 5cdd692 with only the design file
changed, run with ``signoff sim signoff/gate.toml gate --schematic``. With the
diodes one 0.42/1.0 µm unit each and a reference of 16 units, the clock was
19.67 MHz and the supply current 26.4 µA, and at ff, 3.6 V and 125 C it took
37.1 µA, too close to the 40 µA limit once wiring is added. Weaker diodes of
0.42/2.0 µm with a reference of 32 units kept the stage current and halved
the bank and feed currents, which gave 23.29 MHz and 26.2 µA. Centring that
with a reference of 38 units gave 19.83 MHz and 23.1 µA (31.9 µA at ff,
3.6 V, 125 C), but the bank grew to 1126 µm² in a strip of 29 × 39 µm. We
kept the reference at 32 units and lengthened the ladder from 20 to 24
segments instead. That gives the same centre for about the same area and
less current.

The bank's units then went from 0.42/4.0 to 0.42/8.0 µm for their mismatch
(review R4-2, see Bias core). The longer units need about 80 mV more V_SG at
the reference (1.160 against 1.080 V by the hand model), which took its
reference current from 1.842 to 1.771 µA. With the ladder of 27 segments of
44.0 µm that was tried on the way, the search picked codes 9, 12, 6, 9 and 9
at tt, ss, ff, sf and fs. The ladder was then reshaped for the bias core's
floorplan and shortened to match, 48 segments of 23.3 µm (1.159 MΩ at tt
from the model card's equations, against 1.208 MΩ), which gives back
1.842 µA, and the search picks codes 8, 11, 5, 8 and 8 (Trim table). That is
the design in the table above.

Last, the divider's PMOS went from 0.84 to 0.42 µm and its keepers to
L = 1.0 µm when the flip-flop was redrawn for its switching charge (see
Flip-flop bench). The divider is outside the ring, and ``make trim-table`` on
the trees of commits 011fc0f and 795d71a picked the same codes. The schematic figures of this section were taken
before that change.

Hand model
----------

``oscillator/model.py`` is the hand model of the bias chain and the
frequency, and ``make model`` prints it beside ngspice. The reference
current solves I_ref = (VDD − V_SG,ref)/R with the ladder's R from the model
card's equations and the kit's body coefficients (the function that the
ladder bench uses), and V_SG,ref from the square-law current equation (the
thesis, equation 2.7). The bank takes (B + code)/32 of I_ref, and each mirror
is worked by square law, the copy at the diode's gate voltage with its own
threshold and µC_ox. The stage current is the harmonic mean of the pull-up
and pull-down currents, which gives the same period as the two edges'
currents.

The stage capacitance comes from the netlist that the model is compared
with, at the supply of each point, with the coefficients of the tt cards in
the kit's model files (``oscillator/netlist.py``, review R4-4). The reader
flattens ``ring_oscillator``, joins the nets that a resistor joins, and adds
up on each of the stage nodes s1 to s5 the gates on it at
C_ox·W·(L − 2·DLC), the gate overlaps at (CGSO + CGSL)·W an edge of those
devices and of the devices whose drain or source is on it, the MOS
capacitor at 0.92 of its plate C_ox·W·L (its mean over the swing in the C–V
study), the drain and source junctions from the card's area, sidewall and
gate-edge coefficients averaged by charge over a reverse bias of 0 to VDD,
and every explicit capacitor. An overlap or capacitor whose far end is
another stage node or the restoring inverter's output counts twice, since
that end swings the other way. The stage takes the mean of the five nodes,
because the period is the sum of the stage delays. The reader fails on a
line it cannot read, a device that it does not know on a stage node, a
missing stage node or subcircuit, and a body that is not on a supply.

The first-order form is f_ring = I/(N·C·VDD) (the 16 nm study,
Introduction, and the thesis, equation 4.7), and the stretched form is
T = N·C·(2·VDD − ΣVT − 0.4 V)/I. Both halve f_ring for the output
explicitly. The supply current adds the three bias branches, the ring's
N·C·f·(3·VDD − 2·ΣVT − 0.8 V) and the output path at 12 fF switching at the
ring frequency and 85 fF at the output frequency.

The square-law constants of each device length come from
``python3 -m oscillator.model fit``, which sweeps one 0.42 µm diode of each
length at tt and fits √I against V_GS between 0.3 and 10 µA per square at
−40, 27 and 125 C.

.. list-table:: Square-law fits at tt, 27 C
   :header-rows: 1

   * - Device
     - V_T (V)
     - µC_ox (µA/V²)
     - dV_T/dT (mV/K)
     - µ exponent
   * - NMOS L 1.0 µm
     - 0.737
     - 90.2
     - −1.40
     - −1.71
   * - NMOS L 2.0 µm
     - 0.742
     - 83.4
     - −1.41
     - −1.59
   * - PMOS L 1.0 µm
     - 0.865
     - 36.9
     - −1.95
     - −1.18
   * - PMOS L 2.0 µm
     - 0.888
     - 32.7
     - −2.01
     - −1.20
   * - PMOS L 4.0 µm
     - 0.891
     - 30.8
     - −1.94
     - −1.24
   * - PMOS L 8.0 µm
     - 0.892
     - 29.3
     - −1.76
     - −1.26

``make model`` prints the model beside the gate bench in ngspice at tt, at
27 C and 3.3 V and at the four supply and temperature extremes, codes 0, 8
and 15, first on the schematic and then on the ring with extracted cells.
That netlist is the schematic with the project's stand-alone extracted
``starved_inverter``, ``starved_inverter_pull`` and ``mos_capacitor_vss``
in place of its stage, pull stage and stage capacitor (``signoff extract``,
then ``python3 -m oscillator.netlist``), the swap of review R4-1. It stands
for the layout's wiring until the top cell is drawn, and the top cell's
extracted netlist replaces it then. The figures below come from ``make
model`` on the working tree committed as d91dee5.

.. list-table:: Stage nodes at tt, 3.3 V (fF)
   :header-rows: 1

   * - Netlist, node
     - Gates
     - Overlaps
     - MOS capacitor
     - Junctions
     - Wiring
     - Total
   * - schematic, s1 to s4
     - 1.93
     - 2.20
     - 4.54
     - 0.11
     - 0
     - 8.79
   * - schematic, s5
     - 4.14
     - 2.95
     - 4.54
     - 0.15
     - 0
     - 11.79
   * - extracted cells, s1 to s3
     - 1.93
     - 2.20
     - 4.54
     - 0.34
     - 4.34
     - 13.36
   * - extracted cells, s4
     - 1.93
     - 2.20
     - 4.54
     - 0.34
     - 4.61
     - 13.63
   * - extracted cells, s5
     - 4.14
     - 2.95
     - 4.54
     - 0.53
     - 5.38
     - 17.53

The means are 9.39 fF on the schematic and 14.25 fF with the extracted
cells. s5 also drives the restoring inverter and carries the pull stage's
enable PMOS. The schematic's devices have no drain or source area, so its
junctions are the gate-edge sidewalls alone. The supply moves the mean by
under 0.1%.

.. list-table:: Hand model beside ngspice at code 8, tt (MHz, and the model's disagreement)
   :header-rows: 1

   * - VDD, T
     - Schematic, first order
     - Schematic, ngspice
     - Extracted cells, first order
     - Extracted cells, ngspice
     - Supply current, schematic
   * - 3.3 V, 27 C
     - 20.66 (+4.4%)
     - 19.79
     - 13.61 (+0.6%)
     - 13.53
     - −19.9%
   * - 3.0 V, −40 C
     - 20.13 (+1.5%)
     - 19.82
     - 13.26 (−2.2%)
     - 13.56
     - −14.3%
   * - 3.0 V, 125 C
     - 19.25 (+3.9%)
     - 18.53
     - 12.68 (+0.6%)
     - 12.60
     - −20.0%
   * - 3.6 V, −40 C
     - 21.96 (+6.2%)
     - 20.68
     - 14.47 (+2.1%)
     - 14.17
     - −21.0%
   * - 3.6 V, 125 C
     - 20.52 (+8.5%)
     - 18.91
     - 13.52 (+4.9%)
     - 12.89
     - −24.1%

Over codes 0, 8 and 15 at the five points the first-order form reads +1.5
to +10.0% against the schematic and −2.2 to +6.5% against the ring with
extracted cells. The stretched form reads 19 to 30% slow on the schematic
and 22 to 32% slow with the extracted cells, and the supply current 13 to
27% low on both. The code-8 clock drifts from the centre by −6.8 to +6.3%
in the first-order form, against −6.4 to +4.5% in ngspice on the schematic
and −6.9 to +4.7% with the extracted cells. Three extremes move the same way
as in ngspice. At 3.0 V, −40 C the model falls by 2.6% where ngspice rises
by 0.2% on both netlists. The model tracks the code, code 15 over code 0 being
1.89 to 1.92 in the model against 1.89 to 1.97 in ngspice.

Before the capacitance was read from the netlist the model took 9.01 fF,
with 2 fF of junctions and wiring that the schematic does not have and no
overlaps, and against the ring with extracted cells it read 59% fast (review
R4-4). What remains has three parts. First, the bank current. The bias
core's DC bench on its extracted netlist (``signoff sim
signoff/bias_core.toml bias --corner tt --at temp=-40,27,125 --at
vdd=3.0,3.3,3.6``, same working tree) reads the code-8 ``nbias`` current
1.94 to 4.08% above the model at these points, 3.04% at the centre, from
the bank units' output conductance, which the model leaves out. Alone, that
would make the first-order form read slow by as much. Second, the mirror
from ``nbias`` into the starving devices and the charge that a stage moves
each swing take the remainder, from about −0.3% (extracted cells, 3.0 V,
−40 C) to about 12.4% (schematic, 3.6 V, 125 C), and about 7.6% on the
schematic and 3.6% with the extracted cells at the centre. The model counts each gate at C_ox over
the whole swing and no crowbar charge, and it takes the stage current from
the starving devices in saturation at the diode's gate voltage. We expect
these to account for it, since each grows with the supply, but no run here
separates them. Third, the supply current reads 13 to 27% low, most at
3.6 V, 125 C. Its ring term is the planning formula's, with the crowbar as
a fixed cut of the swing, and the output path has no short-circuit current,
so the error grows with the supply. The stretched form is kept because the
plan's budget was drawn with it. It now reads further from ngspice than the
first-order form at every point.

``python3 -m oscillator.model size`` works the sizes from the targets. At
d91dee5 it gives 24 ladder segments of 0.35/49.5 µm for 1.75 µA, B = 16 for a 4.3%
step at the centre code, a diode of 0.42/2.0 µm for a stage-to-diode ratio
of four, and 6.19 µA of stage current for the schematic's 9.39 fF at 20 MHz
by the first-order form. That asks for 27.1 reference units, each at
0.290 V of overdrive with the bank's 0.42/8.0 µm units. The design file's
sizes were later set from ngspice runs on the schematic (Bias core), and
runs on the top cell's extracted netlist will set them next.

The model's tests (``tests/test_model.py``) check one hand-computed case
(5 µA, 10 fF, 3.3 V: 30.30 MHz ring, 15.15 MHz out), the whole chain against
a closed-form solution at −40, 27 and 125 C and at the extreme of 3.6 V,
125 C (2.064 µA of reference, 6.931 µA of stage current and 20.52 MHz with
the schematic's 9.383 fF at 3.6 V), the ladder's ratio of 1.091 between 125
and −40 C as the ladder bench read it, that the output is half the ring,
and the sign and centre of the printed disagreement and drift.
``tests/test_netlist.py`` holds the reader to s1 of a small ring
(``tests/cases/model/ring.spice``) worked from the card's coefficients
term by term, with one capacitor to ground, one to the next stage node and
a resistor in the node, the restoring inverter's share on s5, the charge
average against a numerical integral, the schematic's mean of 9.39 fF, and
each failure above.

Schematic gate
--------------

``make gate`` runs ``benches/gate.sp`` on the schematic through
``signoff sim signoff/gate.toml gate --schematic``. It starts from a settled
operating point with ``en`` high and the ring released by an ``.ic`` on S1,
skips two output periods, measures eight, and prints the output frequency,
the mean supply current over those periods and the duty cycle, with 70 fF on
``clk``. No row is judged by that configuration.

.. list-table:: Schematic gate, output in MHz, supply in µA
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - Code
     - Output
     - Supply current
     - Duty (%)
   * - ff
     - 3.6 V, 125 C
     - 8
     - 21.72
     - 31.17
     - 50.41
   * - ss
     - 3.0 V, −40 C
     - 8
     - 17.00
     - 15.57
     - 50.46
   * - tt
     - 3.3 V, 27 C
     - 0 / 15
     - 13.11 / 25.29
     - 16.28 / 27.50
     - 50.31 / 50.43
   * - ss
     - 3.3 V, 27 C
     - 0 / 15
     - 11.60 / 22.45
     - 13.80 / 23.62
     - 50.33 / 50.55
   * - ff
     - 3.3 V, 27 C
     - 0 / 15
     - 15.21 / 29.15
     - 19.65 / 33.32
     - 50.30 / 50.51
   * - sf
     - 3.3 V, 27 C
     - 0 / 15
     - 13.27 / 25.22
     - 16.32 / 27.73
     - 50.29 / 50.36
   * - fs
     - 3.3 V, 27 C
     - 0 / 15
     - 13.10 / 25.48
     - 16.37 / 27.76
     - 50.34 / 50.53

The current holds with 8.8 µA to spare at ff, 3.6 V and 125 C with the centre
code, and the ff corner will run nearer code 5, where it draws less. At every
corner the codes reach from below 19 MHz to above 21 MHz, so each corner can
be trimmed into the frequency row. The slowest, ss, spans 11.60 to 22.45 MHz
and the fastest, ff, 15.21 to 29.15 MHz. Nothing was resized after this run.
The figures come from ``make gate`` at commit 0f64acf.

The decoupling of ``nbias`` and ``pbias`` was checked as the architecture
asks, by running the ring with it and with twice as much (four capacitors a
net, written by ``python3 -m oscillator.schematic --design`` from a copy of
the design file and run with ``signoff sim signoff/gate.toml gate
-D netlist=...``). At tt, 27 C and 3.3 V the clock went from 19.641 to
19.640 MHz, and at ff, 3.6 V and −40 C from 23.382 to 23.377 MHz, both at
code 8 and both far under the 1% that would call for more. These runs
were made at commit 0f64acf. The decoupling bench and the start-up bench,
which bounds the decoupling from above, are described under Bias chain and
enable.

One run of 1.6 µs of transient at a 0.2 ns maximum step took 22 to 31 s on
this machine, of which 5.4 s loaded the netlist and 16 s went to the
transient, about 10 s per µs. These are two runs of the code-8 deck that
``make model`` wrote at commit 0f64acf, each run alone with ``ngspice -b``,
the second with ``rusage all`` added. That is twice the 4.4 s per µs that finding 7
of the review plans for, and about 8 s of each µs goes to the device loads,
so the trim bank's 100 devices weigh on every run.

Oscillator benches
------------------

The rows of the specification are measured by four decks in ``benches/``,
each run by ``signoff run signoff/oscillator.toml`` on one thread in its own
folder. Every deck starts from a settled operating point with ``en`` high and
the ring released by an ``.ic`` on S1, with 70 fF on ``clk``.

.. list-table:: Oscillator benches
   :header-rows: 1

   * - Bench
     - Code
     - Run
     - Figures
   * - tune
     - the corner's code from the trim table
     - 27 C, 3.3 V, eight output periods
     - freq_mhz, count_error_pct
   * - spread
     - the corner's code from the trim table
     - the row's supply and temperature, eight output periods
     - freq_mhz, idd_ua, duty_pct, count_error_pct
   * - search
     - binary search of the 16 codes
     - four or five transients of eight periods in one run
     - code, freq_mhz, count_error_pct of each transient
   * - trim
     - 0 to 15, stepped inside one transient
     - eight periods a code, 128 in all
     - freq_mhz of each code, 15 values of step_pct, 16 of count_error_pct

A run lasts a fixed number of output periods, whatever its frequency. An
XSPICE ripple counter of d_dff toggles counts the rising edges of ``clk``
through an adc_bridge at vdd/2, and its top bit stops the transient through
``stop when``. In tune, spread and search the run stops at the eighth rising
edge. The first two periods are skipped, and the frequency is the mean over
the next five, from rising edge 3 to rising edge 8. The supply current is the
mean of i(vdd) over the same five periods, and the duty cycle is taken over
the first of them.

The trim bench drives the trim pins from the same counter, through a
dac_bridge from 0 to vdd, so the code steps from 0 to 15 at every eighth
rising edge of ``clk``. Each code is measured over its last five periods.
After a step the bias takes about one output period to settle. In a trim
run at tt with a 0.2 ns step, on the working tree before commit 529c877,
the period that holds the step was 1 to 3.6% longer than the settled one,
the next three about 1%, 0.4% and 0.15% longer, and the last three within
0.09%. Over the five measured periods the bench reads each code's frequency
about 0.04% low. As a second simulation, codes 0, 8 and 15 gave 13.107,
19.638 and 25.254 MHz in the trim bench of the sign-off run (commit
529c877, 0.3 ns) against 13.107, 19.642 and 25.286 MHz in separate runs of
``make divider`` at commit 0f64acf (0.2 ns). In the 300 samples of ``make mc`` (below), each of
the 1200 codes that the search measured, each from its own operating point,
came within −0.10 to +0.12% of the same sample's code in the trim bench
(mean +0.04%). That also shows that a sample keeps its mismatch through the
search's transients. step_pct is the difference of neighbouring codes'
frequencies as a share of 20 MHz, so a step down prints negative.

The search bench keeps its state in vectors made before the first analysis,
which live in the constants plot. Each evaluation alters the four trim
sources and runs a new transient from its own operating point. It finds the
least code that reaches 20 MHz, and then takes that code or the one below,
whichever is nearer 20 MHz. Both were measured on the way, so the search
takes four or five transients. We set the code by ``alter`` and not by
``alterparam`` and ``reset``, because ngspice ran each transient after a
reset about four times slower with the XSPICE devices in the circuit, for
the same frequency to seven digits.

ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE devices are
present. In the tune deck at tt that took 1592 time points against 1305 and
5.8 s against 4.1 s for the whole run, for a clock 0.02% higher. The decks
set ``xtrtol=7``, which keeps the analog step control of a deck without
them. The counter only decides when to stop and when to step the
code, and the measured crossings are interpolated on ``clk`` itself.

The maximum step was chosen by a convergence run of the code-8 deck over
2 µs at tt, 27 C and 3.3 V, against a 0.05 ns step, each run alone with
``ngspice -b``. Its netlist is the one that commit 529c877 writes.

.. list-table:: Maximum step against a 0.05 ns step
   :header-rows: 1

   * - Maximum step (ns)
     - Settled output (MHz)
     - Error (%)
     - Period to period
     - Transient (s per µs)
   * - 0.05
     - 19.6412
     - 0
     - ±0.003%
     - 25.5
   * - 0.1
     - 19.6411
     - −0.001
     - ±0.02%
     - 12.6
   * - 0.2
     - 19.6388
     - −0.012
     - ±0.02%
     - 8.7
   * - 0.25
     - 19.6353
     - −0.030
     - ±0.03%
     - 8.4
   * - 0.3
     - 19.6315
     - −0.049
     - ±0.1%
     - 6.6
   * - 0.4
     - 19.6227
     - −0.094
     - ±0.3%
     - 4.7
   * - 0.8
     - (fails)
     - 
     - two periods of 38 ns
     - 4.6

The benches use 0.3 ns. It reads 0.05% low, a tenth of the count rows' 0.5%
and far inside the frequency rows' margins, and it costs a quarter less than
0.2 ns. At 0.8 ns two output periods came out at 38 ns among periods of 50 ns, so the waveform itself was wrong.

Trim table
----------

The best code of each corner is kept in ``oscillator/trim_table.spice``,
written by ``python3 -m oscillator.trim_table`` from the search bench at
27 C and 3.3 V. The generator reads every configuration in ``signoff/`` that
holds ring_oscillator, takes each declared corner with its ``corner_id``, and
runs the search bench through ``signoff sim`` with no mismatch at those
corners. It fails on a corner without a ``corner_id``, on one ``corner_id``
given to two corners, and on a corner that no configuration with the search
bench declares. It also fails when the runs of a search miss a corner,
hold two runs of one corner, or hold a run of a corner that was not asked
for. The table is a ``.func`` of ``corner_id`` that gives −1 for a
corner without a row, and tune and spread stop with an error before the
transient when they read −1, so there is no default code.

``make`` writes a fresh table into ``build/trim_table/`` before the sign-off,
and a ``[[rebuilt]]`` entry holds the committed table equal to it, so a stale
table fails CI. The committed table is renewed with
``python3 -m oscillator.trim_table --out oscillator/trim_table.spice``. It
comes from the schematic for now, and the plan moves it to the extracted
netlist with the layout.

.. list-table:: Trim table on the schematic, 27 C, 3.3 V
   :header-rows: 1

   * - Corner
     - corner_id
     - Code
     - Output (MHz)
   * - tt
     - 0
     - 8
     - 19.787
   * - ss
     - 1
     - 11
     - 19.810
   * - ff
     - 2
     - 5
     - 20.219
   * - sf
     - 3
     - 8
     - 19.853
   * - fs
     - 4
     - 8
     - 19.853

These are the generator's figures from ``make trim-table`` with the bank's
units at 0.42/8.0 µm and the ladder of 48 segments (Oscillator schematic),
run on a copy of the working tree that was committed with this table. At
commit 529c877, with the units at 0.42/4.0 µm, the codes were 8, 12, 5, 8
and 8.

Zero-crossing count
-------------------

Each frequency bench writes ``clk``, ``vdd`` and the four trim pins of every
transient to ``crossings.raw`` and a line a measured window to
``crossings.txt``, with the window's first and last crossing, the .meas
frequency and the code that the deck meant to measure. The post script
``benches/crossings.py`` reads both, finds the rising crossings of half the
median of ``v(vdd)`` in each plot by linear interpolation, keeps those inside
the window (with a quarter of the median crossing spacing at each end, so
that the window's own edges count however the two interpolations round),
and prints count_error_pct = ``100 · |f_count − f_meas| / f_meas``, where
f_count = (n − 1) / (t_last − t_first). ``benches/raw.py`` reads ngspice's
binary raw files with any number of plots.

Before it counts, the script places each window itself (review R4-3). It
cuts each plot into segments at every crossing of half the supply by a trim
pin, reads each segment's code from the pins at its middle, and fails when a
window does not start and end inside one segment, when that segment's code
is not the window's code, or when other than two of the segment's rising
edges come before the window's first. In the trim bench a segment is one
code, from the pins' change shortly after the segment's eighth rising edge
to the next change or the stop. In the other benches the pins hold, and the
segment is the whole transient from the released ring to the stop. Every
bench measures from the third rising edge of its segment to the eighth, so
each window starts on the earliest edge allowed and ends on the last edge
before the segment ends. A count alone cannot see a misplaced window: moved
by whole periods, it still holds whole periods of a steady clock and its
count agrees with .meas, which is how a trim run re-windowed by four edges
read the 7-to-8 step as 2.8% for 4.1%, and by seven edges read code k as
code k + 1.

The trim bench at tt on the schematic, at 27 C, 3.3 V and the four
extremes (``signoff sim signoff/oscillator.toml spread search trim
--schematic --corner tt --samples 0``, on the working tree committed as
d91dee5), changed the pins 0.60 to 0.93 ns after the segment's last
rising edge, and all 80 of its windows were placed as the script expects.
Moved on the same raw files by one, four or eight rising edges, earlier or
later, every window failed its placement check, apart from the last window
of each run moved later, for which the raw file holds no edges. The spread
and search benches' windows passed on the same run. Since 9939d3f a window must
start on exactly the third rising edge of its segment, and the 99 windows of
that run's raw files, read again with the script at 9939d3f, all pass.

The script fails on a missing or cut raw file, a garbled header, a plot
without ``v(clk)``, a garbled or empty window file, a window outside its
plot or naming a missing plot, a plot without a window, and a window with
fewer than two crossings, a raw file without a trim pin, and a window line
without its code or with a code outside 0 to 15. ``tests/test_crossings.py`` checks it on synthetic
trapezoid clocks, where a .meas frequency 0.51% high reads between 0.5 and
0.51%, one 0.49% high reads under 0.5%, twice the clock reads 50% and half
of it 100%. With a duty cycle that drifts by 2% of a period each period, a
window measured on the rising edges reads under 0.001% and one measured on
the falling edges reads 2%, so the script counts rising edges. A window
that .meas divided by five periods instead of four reads 20%. On a
synthetic trim run of codes 6, 7 and 8, eight periods each, the windows on
edges 3 to 8 of each code pass, and they fail when moved four edges later
(past the segment's end), four edges earlier or by one whole code (the
segment of another code), one edge earlier (only one edge settled), or
with its first edge one later inside its segment (three edges before it). With
the pins changing 0.1 ns before the eighth edge the window runs past its
segment and fails, and 0.1 ns after it passes. A window labelled with code
9 over pins at code 8 fails, and codes 1, 2, 4 and 8 read each pin alone.

``tests/test_oscillator_benches.py`` runs the four decks on a behavioural
stand-in of the oscillator (``tests/cases/behavioural_oscillator.spice``)
whose clock runs at 12 + 0.8 · code MHz and whose supply draws 20 + code µA.
It checks the table lookup by ``corner_id`` and the error for a corner
without a row, the current and the duty cycle of the spread bench, a
stand-in clock high for 30% of its period, the code that the search picks
when the nearest code lies above or below 20 MHz or when every code is too
slow or too fast, the 15 steps of the trim bench, and a negative step when
the stand-in's two top bits are swapped. A stand-in clock of 1 MHz, too slow
for the 2 µs run, leaves the .meas lines without their edges. ngspice still
exits 0 there, but no freq_mhz is printed and the post script fails on a
window line without its times.

Schematic sign-off
------------------

Until the layout is drawn, ``signoff run signoff/oscillator.toml`` holds
each row of the specification to the schematic as the item ROW/schematic.
Every row is met there. The rows themselves stay open in
``signoff/pending`` because the oscillator has no layout, and the area row
has nothing to measure.

.. list-table:: Rows on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst point
   * - freq_trimmed (MHz)
     - 19 to 21
     - 19.787
     - 20.217
     - tt
   * - freq_trimmed_mc (MHz), 30 samples
     - 19 to 21
     - 19.579
     - 20.431
     - sample 10
   * - freq_spread (MHz), 75 points
     - 17 to 23
     - 18.424
     - 21.503
     - sf, 125 C, 3.0 V
   * - current (µA)
     - at most 40
     - 17.23
     - 28.93
     - ff, −40 C, 3.6 V
   * - duty (%)
     - 45 to 55
     - 50.20
     - 50.58
     - ff, 0 C, 3.6 V
   * - trim_monotonic and trim_step (%), 27 C
     - 0.5 to 8
     - 3.542
     - 4.746
     - ss and ff
   * - trim_monotonic_pvt and trim_step_pvt (%)
     - 0.5 to 8
     - 3.229
     - 4.924
     - ss 125 C 3.0 V, ff −40 C 3.6 V
   * - trim_monotonic_mc and trim_step_mc (%), 30 samples
     - 0.5 to 8
     - 2.266
     - 6.301
     - samples 17 and 24, both the step from code 7 to 8
   * - count rows (%), 600 windows
     - at most 0.5
     - under 0.000001
     - 0.00060
     - ff, 125 C, 3.6 V (trim)

The supply current keeps 11.1 µA of its 40 µA at the worst point, and the
spread keeps 1.4 MHz below and 1.5 MHz above. Over the 30 mismatch samples
the step from code 7 to 8 runs from 2.27% to 6.30% and the other steps from
3.43% to 5.69%, against 3.93% to 4.15% without mismatch at tt. With the
bank's units at 0.42/4.0 µm the same samples gave 0.60% to 7.98% at that
step, a margin of 0.1 points at each end. The step from 7 to 8 is the
difference between the eight units of the top group and the seven of the
three lower groups, and the units are now 0.42 by 8 µm at about 0.28 V of
overdrive (see Bias core). These figures come from
``signoff run signoff/oscillator.toml`` on a copy of this change's working
tree, before the disabled bench's trip was mended (Disabled current), and
``.ci/run`` on a clean clone of 765ead2 gave the same figures for every
binding row. The figures of the units at
0.42/4.0 µm came from the same command on the working tree committed as
529c877.

The count rows agree to under 0.001%, since .meas and the script read the
same points. Their value is in the checks that fail them, listed above.

Bias chain and enable
---------------------

Three benches check the bias chain and the enable path of the whole
oscillator's schematic, each run by ``signoff run signoff/oscillator.toml``
with its own rows. The rows are stretch rows for now. A binding row fails on
a cell that has no layout, and the locked pending list has no row to hold
such a failure open, so these rows are printed on every run and gate nothing
until the layout exists. They cover R3-2 and the decoupling of the review of
the changed bias chain (doc/design_review.rst). The decoupling bench builds
its copy from the schematic's own decoupling subcircuits, which a flat
extracted netlist lacks. The ladder switch of R3-1 had a fourth bench of
this kind, which built its branch without the switch from the schematic's
bank and ladder subcircuits. It was replaced by a binding row on the bias
core's extracted netlist (see Bias core), and the figures below are those
of the schematic at commit 90056c7, with the bank units at 0.42/4.0 µm and
two switch fingers of 2.1/0.5 µm.

.. list-table:: Benches of the bias chain and the enable path
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - disabled
     - three copies from a running ring, ``en`` falling, 2 µs more
     - idd_built_na, idd_held_na, idd_pumped_na and S5's level of each
   * - decoupling
     - the ring as built beside a copy with twice the decoupling
     - freq_mhz, freq_doubled_mhz, shift_pct, ripple_mv
   * - startup
     - ``en`` rising from the disabled state
     - time_us

Ladder switch
~~~~~~~~~~~~~

The ``en`` switch was two fingers of 2.1/0.5 µm between ``pref`` and the top
of the ladder (review R3-1). ``benches/ladder_switch.sp``, now removed, took the
oscillator's operating point with ``en`` high and printed the switch's drop
and the ladder's voltage from the oscillator's own nodes. The ladder has no
port to measure its current through, so the bench read it from a copy of
the oscillator's ladder subcircuit held at the same voltage. Beside it, a
copy of the bank (its 32 reference units set ``pref``) drove a copy of the
ladder directly, which is the same branch without the switch. The row
``ladder_switch`` held the current with the switch within 2% of the
current without it, at every corner and the four supply and temperature
extremes. The 2% is the review's bound. To first order the clock follows
the reference current, so 2% is about half a trim step.

.. list-table:: Ladder switch at the review's points and the opposite extreme
   :header-rows: 1

   * - Point
     - Drop (mV)
     - Ladder (V)
     - Current (µA)
     - Without the switch (µA)
     - Change (%)
   * - ss, −40 C, 3.0 V
     - 8.18
     - 1.786
     - 1.3846
     - 1.3907
     - −0.436
   * - sf, −40 C, 3.0 V
     - 10.65
     - 1.750
     - 1.4939
     - 1.5026
     - −0.579
   * - ff, 125 C, 3.6 V
     - 6.23
     - 2.681
     - 2.3778
     - 2.3831
     - −0.222

Over all 20 points the change runs from −0.175% (fs, −40 C, 3.6 V) to
−0.579% (sf, −40 C, 3.0 V), against the row's ±2%. The drop is largest at
sf, where the resistors are nominal and the PMOS slow. As a hand check,
I = (VDD − V_SG,ref − V_drop)/R gives ΔI/I = −V_drop/(V_ladder + I/g_m).
At sf, −40 C, 3.0 V, with I/g_m between 0.03 V (weak inversion) and 0.1 V,
that is −0.58% to −0.60% against −0.579% from the bench.

The branch without the switch is also the hand model's reference branch,
which takes the switch as a short. ``model.reference_current`` gives
1.5628, 1.8424 and 2.0813 µA at tt for −40 C and 3.0 V, 27 C and 3.3 V,
and 125 C and 3.6 V, against 1.5627, 1.8429 and 2.0798 µA from the bench,
within 0.07%. The model's device fits are for tt only, so it gives no figure
at ss and sf. The model's figures were printed by
``python3 -c "from oscillator import model, schematic; ..."`` calling
``model.reference_current(schematic.read(), model.ladder_kit(model.tt_header()), VDD, T)``,
and the bench's at 27 C and 3.3 V by
``signoff sim signoff/gate.toml ladder_switch --schematic --corner tt``, both on
commit 90056c7.

The row does catch a switch that is too narrow. With a copy of the design
file in which the switch is one finger of 0.42/0.5 µm, the bench read a
drop of 108 mV and a change of −5.89% at sf, −40 C, 3.0 V, and −3.16% at sf,
27 C, 3.3 V. The review's 349 mV for such a switch came from its own deck and
reference current, which we did not have.

Disabled current
~~~~~~~~~~~~~~~~

``benches/disabled.sp`` runs three copies of the oscillator, each on its own
supply and its own ``en``, from a settled operating point with the ring
released as in the tune bench. The first copy is as built. In the second,
``nbias`` is held by a source at its running value, the operating point's
``nbias`` with ``en`` high, as the PLL's loop filter will hold it. In the
third, ``nbias`` starts at the same value and is pumped to vdd over 100 ns
after ``en`` has fallen, the worst a pump could leave it. Each ``en`` falls
once its own copy's S4 is above 60% of vdd after 300 ns. S5's pull-down is
then on as the enable pull takes over, which is the phase in which a fight
between them shows. In a first version of the bench ``en`` fell at a fixed
300 ns, and there the fault below drew no more than the design (15.0 nA at
ff, 125 C, 3.6 V with ``nbias`` held) and left S5 at vdd. The trip that
pulls ``en`` down charges a capacitor for 1 ns, and it keeps charging once
it has begun. Before that latch, a copy whose S4 was above 60% at 300 ns and
fell within that nanosecond stopped with ``en`` part way down and sat half
enabled. That happened in a run on the way to this design, with the bank's
units at 8.0 µm and a ladder of 27 segments of 44.0 µm, at ff, 125 C, 3.0 V,
where the held and pumped copies read 19306 and 27116 nA with ``en`` at
1.20 V. With the bias core and the latch, ``.ci/run`` at 765ead2 read 4.76 to
21.07 nA as built, 4.44 to 20.04 nA held and 0.67 to 13.06 nA pumped over the
eight points, each worst at ff, 125 C, 3.6 V, with S5 at 99.999% of vdd or
more. The same run read start-up times of 0.34 to 0.56 µs (worst at ss,
125 C, 3.0 V) and decoupling shifts of +0.051% at tt and −0.091% at ff,
−40 C, 3.6 V. ``tests/test_bias_benches.py`` has a stand-in whose S4 falls 0.3 ns
after the trip opens, which fails without the latch. The bench prints the
mean supply current of each copy over the last 100 ns of a 2.3 µs run, 1.9 to 2.0 µs after ``en`` fell, and S5's level at the
end as a share of vdd. A source on a net name that the oscillator lacks
would make a node of its own and hold nothing, so the deck fails when either
source carries less than 10 nA over that window. With the ``nbias`` diode
in place they carry 1.6 and 51 µA at ff, 125 C, 3.6 V.

The limits are set from what the block is for. The macro spends most of its
life with ``en`` low, so the current then must be leakage and nothing
else. We set 100 nA, which is a four-hundredth of the 40 µA running limit,
six and a half times the highest leakage that we measured (15.1 nA at ff, 125 C,
3.6 V), and twenty times under the 2.1 µA that the review measured for the
fight with ``nbias`` at its running value. S5 drives the unstarved
restoring inverter, which conducts from supply to ground once its input is
a threshold below vdd. We set S5's rows at 99% of vdd, 36 mV under vdd at
3.6 V, far inside that threshold, which the pull holds whenever nothing
pulls S5 down. The rows run at ff and ss at the four supply and temperature
extremes, which include the review's ff, 125 C, 3.6 V and ss, −40 C, 3.0 V.

.. list-table:: Disabled current (nA) and S5 (% of vdd) at the review's points
   :header-rows: 1

   * - Point
     - As built
     - ``nbias`` held
     - ``nbias`` pumped to vdd
     - S5, each copy
   * - ff, 125 C, 3.6 V
     - 15.1
     - 14.9
     - 12.3
     - 99.999
   * - ss, −40 C, 3.0 V
     - 2.55
     - 2.40
     - 0.32
     - 100.0

Over the eight points the as-built copy draws 2.0 to 15.1 nA, the held one
1.8 to 14.9 nA and the pumped one 0.30 to 12.3 nA. With ``nbias`` held, the
operating point's value and the mean of ``nbias`` while the ring ran agree
to 0.1 mV (1.0739 V at ff, 125 C, 3.6 V), so holding it does not move the
running ring. The as-built copy's ``nbias`` is still falling 2 µs after
``en`` (0.515 V at ff, 125 C, 3.6 V and 0.846 V at ss, −40 C, 3.0 V), so its
current is an upper bound on the settled one. The older enable bench
(``benches/enable.sp``, Oscillator schematic) read 19.3 nA at ff, 125 C,
3.6 V one µs after ``en`` fell, which agrees in size.

To show that the rows see the review's failure, the patch of the fault
``series_enable_removed`` (the pull stage without its series NMOS on
``en``) was applied to a clone and the bench run on its schematic.

.. list-table:: The same bench with the series NMOS removed
   :header-rows: 1

   * - Point
     - As built (nA)
     - ``nbias`` held (nA)
     - ``nbias`` pumped (nA)
     - S5 held, pumped (% of vdd)
   * - ff, 125 C, 3.6 V
     - 79.1
     - 7605
     - 79925
     - 96.2, 26.5
   * - ss, −40 C, 3.0 V
     - 38.6
     - 5390
     - 53411
     - 96.7, 15.3
   * - tt, 27 C, 3.3 V
     - 55.8
     - 6573
     - 66942
     - 96.5, 18.9

The held and pumped rows and their S5 rows fail by far, and at tt, 27 C,
3.3 V the pumped copy draws 66.9 µA with S5 at 0.62 V, against the
review's 67 µA and 0.59 V from its own deck of the pull stage alone. The
review's 2.1 µA with ``nbias`` held was at 0.97 V, where our running
``nbias`` is 1.143 V. The as-built copy stays under 100 nA even with the
fault, because its ``nbias`` collapses, so only the held and pumped copies
cover review R3-2.

Decoupling
~~~~~~~~~~

Each bias net carries one mos_capacitor cell of four 4.2/5.0 µm fingers, the
design file's two units of two fingers drawn in one well, about 0.25 pF a
net. ``benches/decoupling.sp`` runs the oscillator beside a copy that carries
one more of each decoupling cell, hung on the copy's ``nbias`` and
``pbias``, and prints both output frequencies over the tune
bench's window with the corner's code. The rows ``decoupling`` (tt) and
``decoupling_fast`` (ff, −40 C, 3.6 V) hold the shift within ±1%, the plan's
test for enough decoupling. A test checks that the deck adds as many cells
as the schematic puts on each net, and the deck fails when the
copy's ``nbias`` or ``pbias`` does not start between 0.5 V and 0.5 V under
vdd. Cells hung on a net name that the oscillator lacks would load a node
of their own, which sits at 0 V.

.. list-table:: Decoupling doubled
   :header-rows: 1

   * - Point
     - Output (MHz)
     - Doubled (MHz)
     - Shift (%)
     - ``nbias`` ripple, doubled (mV)
   * - tt, 27 C, 3.3 V, code 8
     - 19.6339
     - 19.6349
     - +0.005
     - 1.96, 1.15
   * - ff, −40 C, 3.6 V, code 5
     - 20.5321
     - 20.5303
     - −0.008
     - 2.36, 1.29

Both shifts are under the 0.05% that the 0.3 ns step itself reads (see
Oscillator benches), so they say only that the decoupling is far more than
enough. A copy of the design file with one cell a net, run in the same
deck (so against three cells a net), read −0.052% at tt and −0.021% at ff,
−40 C, 3.6 V, with 3.6 and 4.4 mV of ripple on ``nbias``. Half the
decoupling would therefore still meet the 1% test and save about 84 µm² of
gate area, which is left to the bias core's layout. The earlier check at
commit 0f64acf, with the decoupling doubled in the design file and code 8,
read −0.005% at tt and −0.02% at ff, −40 C, 3.6 V (Schematic gate).

Start-up
~~~~~~~~

``benches/startup.sp`` starts from the operating point with ``en`` low, so
the ladder is open, S5 is held and the divider is cleared. ``en`` rises at
20 ns. An XSPICE counter stops the run at the 32nd rising edge of ``clk``.
The settled period is the mean of the last four periods, and the start-up
time runs from ``en`` crossing vdd/2 to the rising edge that begins the
first period within 5% of it. The deck fails when no period before the
last four is within 5%, and tests on a behavioural stand-in check periods
4.9% and 5.1% long, a clock that never settles, one too slow for the run
and a corner without a trim code.

.. list-table:: Start-up on the schematic (µs), worst of the four extremes
   :header-rows: 1

   * - Corner
     - Worst point
     - Start-up
     - Range over the four extremes
   * - tt
     - 125 C, 3.0 V
     - 0.450
     - 0.369 to 0.450
   * - ss
     - 125 C, 3.0 V
     - 0.460
     - 0.372 to 0.460
   * - ff
     - 125 C, 3.0 V
     - 0.423
     - 0.300 to 0.423
   * - sf
     - 125 C, 3.0 V
     - 0.470
     - 0.384 to 0.470
   * - fs
     - 125 C, 3.0 V
     - 0.428
     - 0.354 to 0.428

The stretch row's 2 µs is met at every point, the worst at sf, 125 C,
3.0 V. At tt, 27 C, 3.3 V the edges after ``en`` rose came at 313.8, 378.1,
432.9 and 485.2 ns, so the first three periods were 26%, 7.4% and 2.6% longer
than the settled 50.95 ns, and the start-up time is 432.9 − 20.5 = 412.4 ns,
as the bench printed. The settled period there is 0.03% from the tune
bench's 19.632 MHz at the same point.

The decoupling is bounded from above by this row. Copies of the design file
with four and eight cells a net gave these start-up times.

.. list-table:: Start-up against the decoupling (µs)
   :header-rows: 1

   * - Cells a net (about pF)
     - tt, 27 C, 3.3 V
     - Worst of the 20 points (sf, 125 C, 3.0 V)
   * - 2 (0.25), as built
     - 0.412
     - 0.470
   * - 4 (0.5)
     - 0.734
     - 0.885
   * - 8 (1.0)
     - 1.377
     - 1.660

Each 0.25 pF a net adds about 0.32 µs at tt and 0.40 µs at the worst
point. By hand, 0.25 pF on ``nbias`` charged by the bank's 1.38 µA at code 8
to 1.143 V takes 0.21 µs, and the same on ``pbias`` taken 1.53 V down by the
feed's 1.38 µA takes 0.28 µs. That sum of 0.49 µs treats the two as one
after the other at their full currents, so it is an upper bound on the
0.32 µs that ngspice adds. About 1.2 pF a net would reach the 2 µs of the
row at the worst point, nearly five times the design's decoupling.

The ladder switch and disabled-current figures come from
``signoff run signoff/oscillator.toml`` on commit 90056c7, and so do the
decoupling and start-up rows. The checks on the sources and cells were
added in commit 2f5a0fd, and ``signoff sim`` of the disabled and
decoupling benches there gave the same figures at ff, 125 C, 3.6 V, ss,
−40 C, 3.0 V, tt and ff, −40 C, 3.6 V. The switch, decoupling and start-up studies
with copies of the design file were written with
``python3 -m oscillator.schematic --design COPY --name NAME`` and run with
``signoff sim signoff/gate.toml BENCH --schematic -D netlist=NAME`` on the
working tree committed as 90056c7. The runs with the series NMOS removed were made on a clone of
90056c7 with ``tests/faults/series_enable_removed.patch`` applied, through
``signoff sim signoff/oscillator.toml disabled --schematic``.

Bias core
---------

The bias half of the oscillator is one laid-out cell, ``bias_core``, written
by ``python3 -m oscillator.bias_core`` from ``oscillator/design.toml``
(``make layouts``). It holds the reference diode, the ladder switch, the
ladder, the trim bank with its switches, the ``nbias`` diode, the ``pbias``
feed with its ``en`` switch, the ``pbias`` diode and pull, and both
decoupling capacitors. Its subcircuit is written from the same rows and
cells as its layout, and the oscillator's schematic instantiates that
subcircuit as ``ring_oscillator_bias_core``. The cell is signed off on its
own by ``signoff run signoff/bias_core.toml`` on its RC-extracted netlist,
before the top cell places it.

.. list-table:: Ports of bias_core
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V and ground, vss also the substrate
   * - en
     - input
     - high runs the bias, low opens the ``pbias`` feed and pulls ``pbias`` to vdd
   * - en_n
     - input
     - inverse of ``en``, low closes the ladder switch
   * - trim0_n to trim3_n
     - input
     - trim code, active low, trim3_n the MSB
   * - nbias, pbias
     - output
     - gate voltages of the stages' starving NMOS and PMOS

The enable and trim inverters stay in the top cell, since ``en_n`` also
clears the divider there.

Layout
~~~~~~

The PMOS devices form one stack of rows inside an NTAP ring. From the
bottom, 16 rows of bank units hold the reference diode's 32 units, the 16
base units and the 15 switched units in the point-symmetric order of the
trim_bank primitive, each row with its own n-well tap. The next row holds
the four trim switches and the five fingers of the ladder switch, and the
top row the ``pbias`` diode with a dummy at each end and its pull. The
ladder switch was two fingers of 2.1/0.5 µm and is now five of 0.84/0.5 µm,
the same width in all, so that it shares the trim switches' row.

The PTAP ring below holds the ladder, 48 segments of 0.35 × 23.3 µm, and a
column beside it with the NMOS devices and the two decoupling capacitors.
The NMOS strip has the ``nbias`` diode beside the feed that mirrors it, with
dummies at both ends, and a row above it holds the feed's ``en`` switch.
Each capacitor is one mos_capacitor of four 4.2/5.0 µm fingers, the two
units of the design file drawn in one well. The ``pbias`` capacitor is a
PMOS whose own n-well tap sits at vdd, and it sits in the PTAP ring rather
than in the NTAP ring of the plan's floorplan. The ladder sets the height of
the PTAP ring and leaves room in the column, while in the NTAP ring the
capacitor needs a row of its own under the stack. A scratch copy of the
generator that placed it there gave a bounding box of 53.07 × 82.39 µm
against 53.07 × 75.21 µm, 381 µm² more. The ``nbias`` and ``pbias``
capacitors' wells, at vss and vdd, are kept the 2.0 µm of nwell.8 apart.

The two rings face each other across a channel of metal2 tracks, one for
each net that leaves a stack or a cell, ordered with the ports first.
Every pin reaches its track on metal3, straight up from the PTAP ring or
straight down from the NTAP ring. A net that a stack already joins on
metal3 carries its joiner on down, and a net on a single track lets that
track grow along its own level until its metal3 finds room clear of the
other nets'. Each ring's metal1 reaches its rail's track the same way. The
ports are labelled on their tracks' metal2 at the cell's left edge, where
the top cell's metal3 will reach them.

With the PLL option set, the bank's output and the ``nbias`` diode sit on a
net of their own, ``nbias_diode``, with its own track in the channel, and
the feed's gate and the capacitor stay on ``nbias`` (review R2-2). The
signed-off cell is drawn in the running state, where the two nets are one.
The PLL state was drawn from the working tree committed with these notes
and run through ``signoff run ... --only drc,lvs`` in a scratch copy of the
configuration, clean in both. It is not part of the sign-off.

Area
~~~~

.. list-table:: Area of the bias core beside the plan's budget
   :header-rows: 1

   * - Region
     - Contents
     - Area (µm²)
     - Budget (µm²)
   * - NTAP ring
     - bank units and reference diode, trim and ladder switches, ``pbias``
       diode and pull (the stack alone 1805)
     - 2016
     - 800 for the mirrors and the bank
   * - PTAP ring
     - ladder (746), NMOS devices (55), both decoupling capacitors (251)
     - 1542
     - 600 to 1000 for the ladder, 100 to 200 for the decoupling
   * - channel
     - eleven metal2 tracks between the rings
     - 403
     - part of the 1500 for routing
   * - bias_core
     - bounding box, 53.07 × 75.21 µm
     - 3991
     - 1500 to 2000, plus a share of 3000 for rings and routing

signoff measures the cell at 4019 µm². The bank is what outgrew its budget.
With units of 0.42/4.0 µm the bank's core was 26.69 × 32.64 µm, 871 µm²,
and with 0.42/8.0 µm it is 50.69 × 32.64 µm, 1655 µm², for 212 µm² of unit
gate. Its rows are 0.42 µm of diffusion on a pitch of 1.86 µm, the rest
being the channels that carry ``pref`` to every gate and each group's drains
to its switch. Area could still be saved there. A reference diode of a few
wide fingers in place of 32 units, since its mismatch only scales every
code's current and the trim takes that up, would remove about half of the
units and their channels. The ladder's 48 segments of 23.3 µm fill 746 µm²
and set the PTAP ring's height, which leaves 22 × 9 µm empty above the
capacitors. Halving the decoupling, which the decoupling study allows
(Decoupling), would not shrink the cell, since the PMOS stack sets its
width. The figures are the bounding boxes that ``oscillator/bias_core.py``
gives its cells and signoff's area from ``signoff run
signoff/bias_core.toml``, both on the working tree committed with these
notes. The bank at 0.42/4.0 µm was drawn from the same generator with a copy
of the design file.

Sign-off and rows
~~~~~~~~~~~~~~~~~

``signoff run signoff/bias_core.toml`` runs DRC in Magic and in the KLayout
deck, LVS with sizes, and the RC extraction, and runs the rows below on the
extracted netlist at tt, 27 C and 3.3 V, and at each of the five process
corners at the four supply and temperature extremes, 21 runs in all. The bench,
``benches/bias_core.py``, is a command that writes one deck a run and takes
the hand model's figures from ``oscillator/model.py`` at the run's supply,
temperature and sheet resistance. One DC sweep steps through the 16 codes,
then code 8 with a 0 V source across the ladder switch (between ``pref`` and
``ladder_top``), then ``en`` low at codes 0 and 15, each point solved from
the one before. The ``nbias`` current is read through a kit NMOS of the
diode's own size with its drain held at ``v(nbias)`` by a controlled
source, so it is the current that a device of the diode's size sees.

.. list-table:: Rows of the bias core
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Why
   * - model, model_pvt
     - ``nbias`` current at codes 0, 8 and 15 against the hand model (%)
     - −5 to +12
     - The model has tt fits and no channel-length modulation. The bank's
       units see about 2 V against the diode's 1.2 V, which reads 2 to 5%
       high at tt, and the corners' PMOS thresholds move the reference by
       up to +5% at ff and fs and −3% at sf and ss.
   * - steps, steps_pvt
     - each of the 15 steps of the ``nbias`` current, as a share of the
       code-8 current (%)
     - 0.5 to 8
     - the locked trim rows' shares, since the frequency follows the stage
       current, which mirrors ``nbias``
   * - ladder_switch, ladder_switch_pvt
     - change of the code-8 current when the switch is shorted (%)
     - −2 to +2
     - the plan's bound for review R3-1, about half a trim step
   * - disabled_current, disabled_current_pvt
     - supply current with ``en`` low at codes 0 and 15 (nA)
     - at most 10
     - leakage only, a tenth of the oscillator's 100 nA row; a branch left
       on draws a microampere or more (review R3-2)

.. list-table:: Bias core on its extracted netlist, tt at 27 C and 3.3 V and every corner at the four extremes
   :header-rows: 1

   * - Corner
     - Code 8 (µA)
     - Against the model (%)
     - Steps (%)
     - Switch drop (mV)
     - Shorted (%)
     - ``en`` low (nA)
   * - tt
     - 1.204 to 1.623
     - 1.75 to 4.71
     - 4.056 to 4.151
     - 5.62 to 7.86
     - 0.206 to 0.392
     - 0.288
   * - ss
     - 1.073 to 1.456
     - −0.71 to 3.10
     - 4.040 to 4.148
     - 5.91 to 9.41
     - 0.220 to 0.481
     - 0.248
   * - ff
     - 1.390 to 1.900
     - 4.44 to 9.89
     - 3.928 to 4.138
     - 5.58 to 7.19
     - 0.199 to 0.344
     - 0.330
   * - sf
     - 1.155 to 1.574
     - −2.55 to 1.82
     - 4.030 to 4.145
     - 6.57 to 12.27
     - 0.250 to 0.647
     - 0.303
   * - fs
     - 1.251 to 1.671
     - 5.35 to 7.58
     - 4.083 to 4.154
     - 4.97 to 6.49
     - 0.175 to 0.283
     - 0.265

These figures come from ``signoff run signoff/bias_core.toml`` held to cores
0 and 1 on the working tree committed as d76bde0, which ended in SIGNOFF
PASS, and ``.ci/run`` at 765ead2 gave the same. Those runs also held the
other four corners at 27 C and 3.3 V, which the rows no longer ask for
(Run times), and the table leaves those points out. Every row holds. The nearest to its limit is the model row at
ff, −40 C, 3.6 V, code 0, 9.89% against 12%. The steps stay within 3.93 and
4.15% of the code-8 current against one unit's 4.17%, the step from 7 to 8
being the narrowest at each of the 21 points, since the MSB's switch carries
eight units and drops the most. The ladder switch drops most at sf, −40 C,
3.0 V, where the resistors are nominal and the PMOS slow, as on the
schematic before.

Two of the figures were set beside closed-form estimates at tt, 27 C,
3.3 V. The hand model gives a reference current of 1.842 µA through
1.159 MΩ and a bank current of 24/32 of it at code 8, 1.381 µA, against
1.423 µA on the extracted netlist.
That 3.0% is the bank's output conductance, the units seeing about 2.3 V
against the diode's 1.16 V. For the switch, I = (VDD − V_SG,ref − V_drop)/R
gives ΔI/I = V_drop/(V_ladder + I/g_m), which with 6.67 mV, 2.13 V across the
ladder and I/g_m between 0.05 and 0.14 V is 0.29 to 0.31%, against 0.269%
from the bench.

The fault ``trim_bit_open`` (``tests/faults/trim_bit_open.patch``) leaves
the mcon off the MSB trim switch's ``group3`` side in the layout, so trim3's
eight units have no path to ``nbias`` while the subcircuit keeps them. It is
entered twice. ``trim_bit_open_lvs`` fails LVS, where the layout has one
net more than the schematic. ``trim_bit_open_steps`` fails the row
``steps`` on the faulty layout's extracted netlist, where the step from code
7 to 8 reads −43.24% at tt, 27 C, 3.3 V. With the row at all five corners,
an earlier run read −42.73 to −43.44% at that step. The open
``group3`` side is a node with no DC path, so ngspice reports a singular
matrix at each point and its gmin and source stepping fail before the sweep
goes on. Each run of the faulty cell therefore takes several times as long
as a run of the built one. Counting units, code 7 has 23 and the faulty
code 8 has 16, a step of (16 − 23)/16 = −43.75%.

The cell's own extraction has 34892 resistors, 33709 of them on vdd, where
Magic's resistance extraction makes a dense network among the bulk contacts
of the PMOS devices in their shared n-well. One DC sweep of the bench took
14 s with KLU and 30 s with ngspice's default solver at tt, 27 C, 3.3 V on
one core, with the same figures to six digits, so the bench asks for KLU.
The same network will be in the whole oscillator's extracted netlist.

An earlier run of these rows at nine supply and temperature points, with a
row of the steps under mismatch (30 samples at tt), read 2.22 to 5.27% for
those steps and the same figures as the table at the points that both
runs share. That row was dropped to keep CI's time, since it added 30
extracted runs. The 300-sample study below covers the bank's mismatch on the
schematic, whose steps agreed with the extracted netlist's within about 0.2
points.

No bench runs a transient on the bias core, so there is no cost per µs of
extracted transient to give here.

Bank sizing
~~~~~~~~~~~

``make bank-study`` runs the bias core's bench on the schematic with 300
mismatch samples at tt, 27 C, 3.3 V, once as designed and once with a copy
of the design file whose bank units are 0.42/4.0 µm, and
``benches/bank_study.py`` reports each step's mean, sigma and extremes in
units and in percent of the code-8 current. Beside the sigma of the step
from code 7 to 8 it prints Pelgrom's estimate from the kit's own mismatch
parameter for pfet_g5v0d10v5, ``sw_mm_vth0`` = 0.012 V·µm, which the kit
applies as a threshold shift of that over √(W·L). A unit's σ(I)/I is
2·σVT/V_ov at the overdrive of the hand model's square-law fit at the mean
unit current, and the step from 7 to 8 units is √15 times that.

.. list-table:: Step from code 7 to 8 over 300 samples, in units of the bank
   :header-rows: 1

   * - Units
     - σVT (mV)
     - V_ov (mV)
     - Pelgrom σ
     - Sigma
     - Extremes
     - Extremes (%)
     - Outside 0.5 to 8%
   * - 0.42/8.0 µm, as built
     - 6.55
     - 278
     - 0.183
     - 0.174
     - 0.525 to 1.688
     - 2.19 to 7.03
     - 0 of 300
   * - 0.42/4.0 µm
     - 9.26
     - 194
     - 0.369
     - 0.327
     - 0.123 to 2.252
     - 0.51 to 9.38
     - 2 of 300

The estimate reads 5 and 13% above the simulated sigma. It takes the square
law's overdrive and leaves out the switches, whose own mismatch adds a
little, and the units' β mismatch, which the kit does not model. With the
units at 8.0 µm every step of every sample lies between 2.19 and 7.03%, the
next widest being the steps from 3 to 4 and from 11 to 12 (σ 0.13 of a
unit), which also change a group. The review's own deck gave σ = 0.370 and
0.199 of a unit for 4.0 and 8.0 µm, with its own reference current. Both
variants here run with the final ladder of 48 segments. The study was run
with ``make bank-study`` on the working tree committed with these notes and
took 1 min 56 s on six of this machine's cores.

Monte Carlo
-----------

``make mc`` runs the search and trim benches on 300 mismatch samples at tt,
27 C and 3.3 V, with signoff's fixed seeds, and ``benches/mc_report.py``
writes a short report from the runs' logs. The report of the run at commit
529c877 is ``doc/monte_carlo.md``. It took 61 min on six of this machine's
cores.

.. list-table:: 300 mismatch samples on the schematic
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range
   * - Code 8 output before trim (MHz)
     - 19.74
     - 1.19
     - 16.01 to 23.00
   * - Output after the search (MHz)
     - 20.02
     - 0.23
     - 19.39 to 20.67
   * - Trim step, 15 a sample (%)
     - 4.06
     - 0.68
     - −0.004 to 8.45

Every sample is trimmed into 19 to 21 MHz, with codes 4 to 13. The trim
rows miss in 4 of the 300 samples, two with a step from code 7 to 8 under
0.5% (0.38% and −0.004%) and two with that step over 8% (8.01% and 8.45%).
The other 14 steps stay between 1.81 and 7.28%. The 30 samples of the
specification's rows are met, but 296 good samples of 300 on the two trim
rows was a design weakness of the bank (review R4-2). The figures above are
those of the bank with units of 0.42/4.0 µm.

The bank's units are now 0.42/8.0 µm (see Bias core). ``make mc`` on the
working tree committed with these notes, held to six cores, ran all 300
samples of the search and then was stopped after 161 complete samples of
the trim bench, to free the machine for the CI run, so ``mc_report.py``
wrote no report. From the runs' own logs, every one of the 300 searched
samples lands between 19.58 and 20.56 MHz, with codes 4 to 14. In the 161
trim samples the step from code 7 to 8 runs from 2.21 to 6.30% and the other
steps from 2.87 to 5.69%, and no step is outside 0.5 to 8%. The full run of
300 trim samples on the new bank has not been made. The DC study of the
bank's steps on all 300 samples is under Bias core.

Trim register
-------------

The trim code is held by ``rtl/trim_register.v``, a register that loads
``code_in`` on the rising edge of ``strobe`` and resets asynchronously to
the centre code 1000 while ``rst_n`` is low.

.. list-table:: Ports of trim_register
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rst_n
     - input
     - active-low asynchronous reset, trim = 1000
   * - strobe
     - input
     - rising edge loads ``code_in``
   * - code_in[3:0]
     - input
     - new code
   * - trim[3:0]
     - output
     - code on the oscillator's trim pins, trim[3] the MSB

The Icarus bench (``tests/rtl/trim_register_tb.v``) checks the reset value from
time zero, loading on the rising edge, no load from ``code_in`` alone or from
the falling edge, and a reset during operation. ``tests/test_trim_register.py``
runs it on the register and on five wrong copies (reset to 0000, load on the
falling edge, follow ``code_in``, reset only on a strobe, bits reversed), each
of which must fail at a named step.

For ngspice the register is compiled by Verilator through ``vlnggen``
(``make cosim``) with ``--x-initial-edge``. Without that flag Verilator sees
no falling edge on an ``rst_n`` held low from time zero, and in the deck the
register came up at 0000. ``benches/trim_cosim.sp`` drives the register
through d_cosim and turns its outputs into the oscillator's four trim pins
through dac_bridge at 0 and 3.3 V with 1 ns edges. ``benches/trim_cosim.py``
checks that the pins carry the register's code in each phase and that the
clock rises with the code.

.. list-table:: d_cosim deck on the schematic, tt, 27 C, 3.3 V
   :header-rows: 1

   * - Phase
     - Code
     - Pins trim3 to trim0 (V)
     - clk (MHz)
   * - reset
     - 1000
     - 3.3, 0, 0, 0
     - 19.61
   * - low
     - 0000
     - 0, 0, 0, 0
     - 13.22
   * - hold (code_in changes, no strobe)
     - 0000
     - 0, 0, 0, 0
     - 13.11
   * - high
     - 1111
     - 3.3, 3.3, 3.3, 3.3
     - 25.17
   * - mixed
     - 0101
     - 0, 3.3, 0, 3.3
     - 17.26
   * - reset again
     - 1000
     - 3.3, 0, 0, 0
     - 19.63

The clock in each phase is taken over two periods from 200 ns into the phase,
so it is an indicator of the sense of the trim and not a measurement to the
spread rows' accuracy. The low phase's 13.22 MHz is still settling from
code 8. These figures come from ``python3 benches/trim_cosim.py`` at commit
0f64acf.

Divider reference
-----------------

``benches/divider_reference.py`` checks the transistor divider against a
second model of the output frequency. Its deck biases the schematic as the
gate bench does, with 70 fF on ``clk``. The restoring inverter's output also
drives an XSPICE adc_bridge with both thresholds at vdd/2, a d_dff whose
inverted output is fed back to its data input, and a dac_bridge from 0 to
vdd. Both outputs are measured as the mean period over eight rising
crossings of vdd/2 after the first two, and the ring over the sixteen periods
that start at the same ``clk`` edge. The driver fails when ``clk`` and the
reference differ by more than 0.5% or when the reference is more than 0.5%
off half the ring. The XSPICE models are ideal, so the bench stays outside
sign-off. ``make test`` runs it at code 8.

.. list-table:: Dividers at tt, 27 C and 3.3 V, MHz
   :header-rows: 1

   * - Code
     - clk
     - Reference
     - Ring
     - Agreement (%)
   * - 0
     - 13.107
     - 13.106
     - 26.212
     - 0.004
   * - 8
     - 19.642
     - 19.634
     - 39.280
     - 0.039
   * - 15
     - 25.286
     - 25.281
     - 50.570
     - 0.022

The ``clk`` column agrees with the gate bench to 0.001 MHz at each code. When
the XSPICE divider was clocked from ``clk`` instead of the ring, in a scratch
copy of the deck on a working tree on top of commit 5cdd692, the reference
read 9.911 MHz and the driver failed on both checks. These figures come from ``make divider`` at commit 0f64acf.

Run times
---------

At commit 4ea7ef0, ``signoff run signoff/primitives.toml`` took 20 s on this machine's 8 cores
and 60 s held to two cores with ``taskset -c 0,1``, with its 21 instances,
its 27 rows and 30 mismatch samples, and its five fault runs.
At commit 73baaab, with 42 instances, the same command on a clean clone took
34 s on the 8 cores and 81 s held to two cores, where signoff gave 22 s to DRC
and 27 s to extraction.

The oscillator's sign-off on the schematic runs 165 ngspice runs with
460 µs of transient between them (trim 382 µs in 55 runs, search 47 µs in 30,
spread 29 µs in 75, tune 2 µs in 5). ``signoff run signoff/oscillator.toml``
took 7 min 33 s on this machine's 8 cores (58 min of CPU), about 7.5 s of CPU
for each µs of transient with the loading of each run counted. The transient
alone costs 6.6 s per µs at the benches' 0.3 ns step and 8.7 s at 0.2 ns, so
the plan's 4.4 s per µs (finding 7) is not met even on the schematic. We kept
the plan's budget by counting periods instead of time, by stepping the trim
code inside one transient, and by the coarser step, which the convergence
table above bounds. These runs were made on the working tree committed as
529c877.

``.ci/run`` on a clean clone of commit 529c877, with an empty HOME and held to
two cores with ``taskset -c 0,1``, took 39 min 9 s in all. The oscillator's
rows took 1999 s of that, the primitives' checks 155 s between them and the
tests 3 min 24 s. It left 21 minutes of the 60 that CI allows, which extraction and
the fault runs still have to fit into. Its figures equal those of the 8-core
run line for line.

The same command on a clean clone of commit 6a28a14 took 20 min 46 s, with
1029 s for the oscillator's rows and 124 s for the tests, and the same least
and greatest value of every row. The load on the machine's other cores during
the run at 529c877 was not recorded, so we plan with the longer time.

With the start-up, ladder switch, disabled-current and decoupling benches,
``.ci/run`` on a clean clone of commit 4fc85c0 beside the shared folder,
with an empty HOME and held to cores 0 and 1 with ``taskset -c 0,1``, took
28 min 27 s. The oscillator's rows took 1484 s of that, against 1008 to
1029 s at 6a28a14, and the 488 tests 143 s. The run logs put the new
benches at about 245 s of wall time on the two cores (startup 100 s for 20
runs, disabled 125 s for 8 runs of three copies, ladder switch and
decoupling about 20 s). The same command on clean clones of commits
a30cc38 and 46ed0f1, with none of our other runs on the machine, took
22 min 59 s and 28 min 6 s, with 1164 s and 1476 s for the oscillator's
rows, 104 s and 140 s for the 492 tests, and 42 and 52 min of CPU. The
benches were the same in both, so the spread of about a quarter comes from
the machine and not from the design. We plan with the longer time, which
leaves 32 of the 60 minutes that CI allows.

The same command on a clean clone of commit c955740, held to cores 0 and 1,
took 57 min 46 s, with 3015 s for the oscillator's rows and 239 s for the 584
tests. The machine ran at about half its earlier speed that day.
``signoff run signoff/primitives.toml`` on that clone took 67 s on the 8
cores against 34 s at 73baaab, and one mismatch run of the trim bench took
58 s alone on one core and the same with a second copy on the other core, so
the two cores did not slow each other. At that speed CI leaves 2 of its 60
minutes, and the oscillator's benches must get cheaper before the extracted
oscillator's runs are added.

With the bias core, ``signoff run signoff/bias_core.toml`` on the working
tree committed as d76bde0 took 8 min 2 s held to cores 0 and 1 while
``make mc`` ran on the other six, with 246 s for
its 25 runs of the DC bench, 236 s for the two fault runs (the steps fault's
five runs are slow, see Bias core) and about 20 s for DRC, LVS and
extraction. An earlier version of its rows, at nine supply and temperature
points and with 30 mismatch samples, took 10 min 41 s for the rows alone on
two cores, which is why the rows now run at 27 C and 3.3 V and at the four
extremes only. On the same working tree ``signoff run
signoff/oscillator.toml`` took 20 min 18 s on cores 2 to 7 with 118 min of
CPU, while the bias core's runs used cores 0 and 1. That is twice the CPU of
the run at 529c877, and the benches have grown since (start-up, disabled
current and decoupling), but the two loads were not separated. The time of
``.ci/run`` at the end of this section is the figure that we plan with.

``.ci/run`` on a clean clone of commit 765ead2, with an empty HOME and held
to cores 0 and 1 with nothing else running on the machine, took 56 min 37 s
and was green. The oscillator's rows took 2569 s of it, the bias core's 230 s
for its rows and 198 s for its two faults, the primitives' sign-off about
4 min and the 640 tests 193 s. That leaves under 4 of the 60 minutes, so
commit 4134f73 runs the bias core's rows at 27 C and 3.3 V at tt only, with
the four extremes at every corner, which takes its runs from 25 to 21 and
the steps fault's from five to one. The CI run of that commit is not
recorded here.

``.ci/run`` on a clean clone of commit 40343d9, with an empty HOME and held
to cores 0 and 1 with none of our other runs on the machine, took 63 min 27 s
and, an hour later, 57 min 29 s, both green. The oscillator's rows took
50.6 and 45.2 min, and one trim run at tt, 125 C, 3.6 V took 78 s in the first
against 58 to 62 s alone on one core afterwards, so the spread came from the
machine. The flip-flop's 27-point bench added about a minute to the
primitives' rows. At the slower speed CI is over its 60 minutes, so the
oscillator's benches must get cheaper before the extracted oscillator's runs
are added.

``.ci/run`` on a clean clone of commit f389df9, with an empty HOME and held to
two cores, took 347 s in all, against the 60 minutes that CI allows. The
tests took 250 s of that, most of it in the d_cosim deck's three runs and the
divider reference, each a few µs of transient on the oscillator's schematic.
The primitives' sign-off in that run, with 23 instances, took about 140 s.

Design notes
============

The oscillator is a five-stage current-starved ring of thick-oxide devices
with a PMOS MOS capacitor on each stage, a trimmed bias and a divide-by-two
output. This document follows the design as it is built. The primitive
library is complete and signed off stand-alone. The oscillator itself and
everything else still open are listed in ``signoff/pending``.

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
an n-well tap strip that is joined by li to its sources on the bulk net.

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
     - ``wn``, ``wp``, length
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
high whatever the clock does. Its 22 devices sit in two strips per row, ordered
so that neighbouring devices share their diffusion.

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

Stand-alone instances
---------------------

Each instance in ``primitives/instances.toml`` is a core placed inside its own
guard ring, with the ports labelled again in the top cell. A core's vss (or
vdd in an NTAP ring) is run sideways onto the ring's metal. Each cell is
signed off at the sizes that the oscillator is expected to use and at the
small end of its generator's range. The instances are signed off by
``signoff run signoff/primitives.toml``, which ran DRC in Magic and in the
KLayout deck, LVS with device sizes and extraction, the rows below on the
extracted netlists at tt, ss at 3.0 V and 125 C and ff at 3.6 V and −40 C, and
the five faults. It ended in SIGNOFF PASS at commit 4ea7ef0, and the areas and
wiring capacitances below are that run's figures.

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
     - 7.6
   * - starved_inverter_dnw
     - the same stage
     - PTAP in a deep n-well
     - 115.9
     - 31.7
   * - starved_inverter_pull
     - the same stage with the enable pull and series NMOS
     - PTAP
     - 68.9
     - 11.7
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
     - 2.4
   * - inverter_buffer
     - 0.84/1.68 µm, L 0.5 µm, two fingers
     - PTAP
     - 32.6
     - 4.4
   * - inverter_smallest
     - 0.42/0.42 µm, L 0.5 µm, one finger
     - PTAP
     - 20.5
     - 2.2
   * - flip_flop
     - NMOS 0.42 µm, PMOS 0.84 µm, L 0.5 µm
     - PTAP
     - 153.1
     - 37.1
   * - flip_flop_smallest
     - 0.42 µm both, L 0.5 µm
     - PTAP
     - 150.4
     - 35.9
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
   * - trim_bank
     - 0.42/4.0 µm units, reference 16, B 16, switches 0.84/0.5 µm
     - NTAP
     - 805.5
     - 195.0
   * - trim_bank_small
     - 0.42/0.5 µm units, reference 1, B 1, switches 0.42/0.5 µm
     - NTAP
     - 113.3
     - 34.4
   * - source_pair
     - 2 units of 0.84/2.0 µm each side
     - PTAP in a deep n-well
     - 177.4
     - 44.2
   * - source_pair_small
     - 1 unit of 0.42/0.5 µm each side
     - PTAP in a deep n-well
     - 97.9
     - 23.9
   * - resistor_ladder
     - 20 segments of 0.35 × 49.5 µm
     - PTAP
     - 742.1
     - 12.4
   * - resistor_ladder_small
     - 1 segment of 0.35 × 0.51 µm
     - PTAP
     - 18.5
     - 1.5

The trim bank alone is 806 µm² against the 800 µm² that the budget gives the
mirrors and the bank together. Its area is set by the channels between its
rows more than by its 79 µm² of gate. In the oscillator the cores share rings,
so the stand-alone areas are an upper bound.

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

``benches/flip_flop.sp`` clocks the flip-flop, with qb fed to d, at 50 MHz
through the restoring inverter from a source whose 5 ns ramps are as slow as
a starved stage's. Clear is held high for the first 60 ns while the clock
runs. q drives the buffer, which drives 70 fF. The rows hold at tt, at ss with
3.0 V and at ff with 3.6 V, each at −40, 27 and 125 C, so they include the
issue's two extremes (ss, 3.0 V, −40 C and ff, 3.6 V, 125 C).

.. list-table:: Flip-flop bench on the extracted netlists, 9 points
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Limit
   * - Output period over input period
     - 2.000
     - 2.000
     - 1.999 to 2.001
   * - Duty cycle of q, %
     - 49.94
     - 50.02
     - 45 to 55
   * - Duty cycle at the buffer's output, %
     - 50.06
     - 50.15
     - 45 to 55
   * - q while clear is high, % of vdd
     - 1.16
     - 1.48
     - at most 5

A toggle flip-flop divides by exactly two whatever its delays, and its duty
cycle differs from 50% only by the difference of its rising and falling
clock-to-q delays over the output period, so 40 ps of skew in 40 ns would
read 0.1%. The bench agrees with that. These figures come from
``signoff run signoff/primitives.toml`` at commit 4ea7ef0.

Mirrors and trim bank
---------------------

``benches/mirror.sp`` checks the mirrors and the bank at dc in the order of the
bias chain. 2 µA goes into the ``nbias`` diode (current_mirror_n's input),
whose output feeds the ``pbias`` diode (current_mirror_p's input), and the
PMOS mirror's output is held at half the supply. Three banks, each fed 2.11 µA
at ``pref`` and loaded by an ``nbias`` diode, run at codes 0, 8 and 15.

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
   * - Bank at code 0 against 16/16, %
     - +2.39
     - +2.18
     - +2.99
     - ±5
   * - Bank at code 8 against 24/16, %
     - +2.07
     - +1.87
     - +2.63
     - ±5
   * - Bank at code 15 against 31/16, %
     - +1.96
     - +1.77
     - +2.50
     - ±5

The NMOS mirror reads about 7% high because its output sits at the ``pbias``
diode's 1.23 V against its own 0.97 V, and the bank reads about 2% high
because its output sits about 1 V further from its rail than the reference
diode. That common offset cancels between codes. Counting units, code 8 over
code 0 is 24/16 = 1.500, and the bench gives 1.495 at tt. Code 15 over code 0
is 31/16 = 1.9375, and the bench gives 1.929, the difference being the drop
across the larger groups' switches. These figures come from
``signoff run signoff/primitives.toml`` at commit 4ea7ef0, and the ratios
from the same run's printout.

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

The ladder instance is twenty sky130_fd_pr__res_high_po segments of
0.35 × 49.5 µm, about 1 MΩ, which Magic extracts as the kit's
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
     - 976.0
     - 1004.3
     - 1065.1
     - 1.091
   * - ss (resistors high)
     - 1074.9
     - 1106.0
     - 1173.0
     - 1.091
   * - ff (resistors low)
     - 861.1
     - 886.0
     - 939.7
     - 1.091

The largest departure from the hand value is 0.0004%. Because the hand value
uses the card's own equations, that row shows only that ngspice applied the
card. The ratio row (1.06 to 1.12) is the one that catches a flat resistor.
The fault ``ladder_xhigh_po`` draws and netlists the ladder in xhigh_po,
which ngspice keeps flat, and the bench then reads 7295.9, 7296.0 and
7295.2 kΩ at tt, a ratio of 1.000, and fails the ratio row. LVS does not
compare resistor lengths, so the segment sizes are checked against the Tcl
by ``tests/test_ladder.py``. The switch of review R3-1 is not in this bench
yet, since it belongs to the bias core. These figures come from
``signoff run signoff/primitives.toml`` at commit 4ea7ef0.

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

Run times
---------

At commit 4ea7ef0, ``signoff run signoff/primitives.toml`` took 20 s on this machine's 8 cores
and 60 s held to two cores with ``taskset -c 0,1``, with its 21 instances,
its 27 rows and 30 mismatch samples, and its five fault runs.
``.ci/run`` on a clean clone of commit 299b8a8, whose code is the same, with
an empty HOME and held to two cores, took 75 s in all, against the 60 minutes
that CI allows.

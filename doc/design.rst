Design notes
============

The oscillator is a five-stage current-starved ring of thick-oxide devices
with a PMOS MOS capacitor on each stage, a trimmed bias and a divide-by-two
output. This document follows the design as it is built. So far the primitive
framework and the ring's central cells exist. Everything else is listed in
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
poly contact on one side, each with an mcon for a metal1 stub. Stubs run
vertically to metal2 tracks, so a cell's wiring is a set of horizontal tracks
that cross no stub of another net. The drawer refuses a finger under 0.42 µm,
the narrowest width that the g5v0d10v5 models bin, and a gate under the
0.5 µm of poly.13.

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
   * - ``guard_ring``
     - vss (PTAP) or vdd (NTAP), and vdd of the deep n-well ring
     - ring kind, deep n-well option

The starved inverter is two rows. The NMOS row reads
vss, nbias, nmid, in, out, in, nmid, nbias, vss, which gives the starving NMOS
and the inverter NMOS two fingers each, and the PMOS row mirrors it above an
n-well tap strip. With ``enable_pull`` the PMOS row carries one more finger,
a PMOS from out to vdd with its gate on ``en``, which holds the output at vdd
while the ring is stopped (review R2-3). The MOS capacitor is a PMOS row whose
sources and drains are joined by li to the n-well tap below it.

The guard ring is a tap ring with li, mcon and metal1 all round. The NTAP
ring sits in its own n-well. The deep n-well option adds an n-well ring over
the deep n-well's edge with its own NTAP ring to vdd, 2 µm (nwell.8) from any
n-well inside, so the PTAP ring inside taps an isolated p-well.

Stand-alone instances
---------------------

Each instance in ``primitives/instances.toml`` is a core placed inside its own
guard ring, with the ports labelled again in the top cell. A core's vss (or
vdd in an NTAP ring) is run sideways onto the ring's metal. The instances are
signed off by ``signoff run signoff/primitives.toml``, which ran DRC in Magic
and in the KLayout deck, LVS with device sizes and extraction, the rows below
on the extracted netlists at tt, ss at 3.0 V and 125 C and ff at 3.6 V and
−40 C, and the three guard-ring faults. It ended in SIGNOFF PASS at commit
803d3d0, and the areas below are that run's figures.

.. list-table:: Instances
   :header-rows: 1

   * - Instance
     - Core
     - Ring
     - Area (µm²)
   * - starved_inverter
     - stage, W 0.42 µm, L 0.5 µm, starving L 1.0 µm
     - PTAP
     - 47.2
   * - starved_inverter_dnw
     - the same stage
     - PTAP in a deep n-well
     - 115.0
   * - starved_inverter_pull
     - the same stage with the enable pull
     - PTAP
     - 56.0
   * - mos_capacitor_vdd
     - 2 × 0.84/1.0 µm, well at vdd
     - NTAP, n-well filled
     - 27.7
   * - mos_capacitor_vss
     - 2 × 0.84/1.0 µm, well at vss
     - PTAP
     - 25.2

Stage bench
-----------

``benches/stage.sp`` biases each stage from its own pair of diodes, the same
size as the starving devices, fed by 2 µA, and loads it with 8 fF. A hand
estimate puts the load near 10 fF with the cell's own junctions and wiring,
so a transition of half the supply takes about 10 fF × 1.65 V / 2 µA, or
8 ns. The extracted stage takes 7.1 ns at tt, which puts the load nearer
8.6 fF.

.. list-table:: Stage delays on the extracted netlists, ns
   :header-rows: 1

   * - Corner
     - Fall
     - Rise
     - Fall, with pull
     - Rise, with pull
   * - tt, 3.3 V, 27 C
     - 7.11
     - 7.25
     - 7.43
     - 7.55
   * - ss, 3.0 V, 125 C
     - 6.41
     - 6.60
     - 6.71
     - 6.87
   * - ff, 3.6 V, −40 C
     - 7.87
     - 7.95
     - 8.21
     - 8.28

The delay follows C · VDD / 2I, so with the current held it grows with the
supply, and the ff corner at 3.6 V is the slowest of the three. These figures
come from ``signoff sim signoff/primitives.toml stage`` at commit 803d3d0.

Two stages that share one pair of bias diodes fall 27% faster (5.22 ns
against 7.11 ns at tt, figure ``fall_shared_ns``), because each edge kicks the
high-impedance bias nodes through the starving devices' gate overlap. The
five stages of the ring share ``pbias`` and ``nbias`` in the same way, so the
bias core of the oscillator needs decoupling on both nets, and its benches
must load the bias from the real diodes, not from ideal sources.

A stopped stage with the enable pull, its starving devices off and its input
at half the supply, holds its output at 100% of vdd (row ``stage_held``). The
plain stage stopped the same way (figure ``held_plain_pct``) is left at 42% of
vdd at tt and 44% at ff, 3.6 V, −40 C, which is the static crowbar hazard of
review R2-3. At ss and 125 C leakage pulls it down to 0.7%. The two comparison
figures are printed by the stage bench without a row, from
``signoff sim signoff/primitives.toml stage`` at commit 803d3d0.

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

On this machine's 8 cores, ``signoff run signoff/primitives.toml`` took 17 s
with its three fault runs and ``signoff run signoff/oscillator.toml`` under
1 s, at commit fbfd32a. ``.ci/run`` on a clean clone with an empty HOME, held
to two cores with ``taskset -c 0,1``, took 40 s in all at the same commit.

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
by ``python3 benches/cv.py`` at commit 5c028e1, with uncommitted changes to
``benches/cv.py`` in the tree. The driver writes each run to its own folder
under ``build/cv/`` and the summary to ``build/cv/summary.txt`` and
``build/cv/summary.csv``.

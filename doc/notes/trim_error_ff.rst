=================================================
Note: calibration misses at ff_1v98_85c
=================================================

1. Failure
==========

With the segmented trim DAC and the new bias, calib meets the trim_error row
at tt_1v80_27c (0.12 to 0.21 %) and ss_1v62_m40c (0.05 to 0.13 %), but at
ff_1v98_85c the calibrated cells end 0.59 to 0.96 % from the reference against
0.25 % (calib, five mismatch samples a corner, CI run of a clean clone of
revision 5637c04). No pass ended at an end of the trim range, and every search
took 68.06 calibration clocks.

2. What the runs show
=====================

Within one sample the four calibrated cells agree with each other to about
0.1 %, but all of them sit on the same side of the reference by about the
same amount: -0.85 to -0.96 % in sample 1 and -0.49 to -0.61 % in sample 3.
The search itself therefore works, and something common to every unit cell,
or to the reference alone, differs at ff between the parked state in which
the cells are compared and the output state in which they are read. The
amount changes from sample to sample, so it involves mismatch.

3. Cause
========

Not confirmed yet. In a scratch copy of the project with both sense
resistors halved (about 5 kohm, so that M8 stays saturated at ff), two samples
at ff_1v98_85c ended -1.4 to -2.0 % from the reference, twice as far (calib,
signoff sim --samples 2, run exp_calib). The offset therefore scales with the
inverse of the sense resistance. It is a current on the sense nodes, about
0.3 uA, and not a voltage. The swap does not cancel it, because it follows
the unit's bus CALA. CALA carries the calibration paths of all 31 unit cells,
and in every cell that is not under test M7 is off with its gate at VDDD
(1.98 V) and its drain near 0.3 V. Their leakage into CALA is the first
suspect. CALB carries the reference alone.

4. Next step
============

The leakage has to be measured on CALA at ff, 85 C with the cells in the
output state. The fix is either a lower high level on GC or a matched set of
off calibration paths on CALB, so that the leakage enters both inputs alike.

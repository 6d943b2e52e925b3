==============================================
Note: recalibration after a temperature change
==============================================

1. Failure
==========

A calibration holds at the temperature at which it ran, because the gm/I of
M1 falls as the cell warms. The first run that measured the drift was a
transistor deck (the calib deck with hold lines on the trim decoders): it
calibrated at 27 C and read the held codes at 27 C, -40 C and 85 C in one
ngspice process after a ``reset``. In two samples at tt_1v80_27c the cells
moved against the reference by up to 0.185 % at -40 C and 0.103 % at 85 C
(recal bench, ``signoff sim``, run folder h3recal2.sim.recal, 2026-12-21),
and the datasheet's rule of 14 K was a linear estimate from those two
samples with the largest residual CI had shown at the time (0.21 %).

The run could not be repeated or widened. libvvp runs once in a process, so
after the reset the FSM's d_cosim instance printed "This VVP simulation has
already run and can not be reused" and two XSPICE warnings, signoff counted
them as errors, and every recal run was reported failed although it printed
its figures (finding E10 of the review record).

2. Fix
======

``make recal`` is rebuilt on the real-number model's block simulations, the
second way that the model issue allows. The command bench recal
(caldac/recal.py, no row) runs at one corner and one mismatch sample:

- It characterises the blocks (caldac/characterise.py, the model bench's own
  decks) three times under the sign-off header and netlist: at the corner's
  own temperature and at the other two of -40 C, 27 C and 85 C. Each copy of
  the header differs only in its ``.temp`` line, so every temperature draws
  the same mismatch sample.
- It calibrates the model (rtl/cal_fsm.sv through the model's harness, all
  31 cells, decision noise in) at the corner's own temperature and holds the
  31 trim codes.
- It reads each cell's output current at its held code against the
  reference at every temperature, from that temperature's block figures.
- It prints error_own_pct (the largest error at the calibration's own
  temperature, which must equal the model bench's trim_error_all_pct, or the
  run fails), the largest error at each other temperature, drift_pct_per_k
  (the largest change of a cell's error per kelvin, taken linearly from its
  own temperature to each other one) and recal_step_k (the smallest
  temperature step after which a cell, starting from its own residual and
  drifting at its own rate, reaches the 0.25 % limit).

``make recal`` runs the three corners side by side with three samples each
and writes a summary that lists every run, failed runs included.

3. Figures
==========

``make recal`` on the code of revision 5c12418 before its commit, three
corners, three samples each, nine runs at once on the eight cores; each run
took 8.4 to 15.1 minutes. Errors
are the largest of the 31 cells against the reference, in percent; the
calibration's own temperature is the corner's (27 C, -40 C, 85 C).

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 12 12 12 14 14

   * - Corner
     - Sample
     - Own
     - -40 C
     - 27 C
     - 85 C
     - Drift, %/K
     - Step, K
   * - tt_1v80_27c
     - 1
     - 0.0701
     - 0.1538
     - own
     - 0.1394
     - 0.00267
     - 103.1
   * - tt_1v80_27c
     - 2
     - 0.0711
     - 0.2469
     - own
     - 0.1513
     - 0.00341
     - 68.2
   * - tt_1v80_27c
     - 3
     - 0.0621
     - 0.1639
     - own
     - 0.1369
     - 0.00197
     - 111.0
   * - ss_1v62_m40c
     - 1
     - 0.1084
     - own
     - 0.1758
     - 0.2587
     - 0.00254
     - 104.9
   * - ss_1v62_m40c
     - 2
     - 0.0645
     - own
     - 0.2644
     - 0.4009
     - 0.00335
     - 62.7
   * - ss_1v62_m40c
     - 3
     - 0.0586
     - own
     - 0.1377
     - 0.2100
     - 0.00200
     - 123.5
   * - ff_1v98_85c
     - 1
     - 0.0908
     - 0.3018
     - 0.1290
     - own
     - 0.00244
     - 103.8
   * - ff_1v98_85c
     - 2
     - 0.0631
     - 0.3635
     - 0.1610
     - own
     - 0.00298
     - 83.1
   * - ff_1v98_85c
     - 3
     - 0.0748
     - 0.2440
     - 0.1200
     - own
     - 0.00167
     - 128.7

No run failed. Every run's own error is the one its own calibration ended
with (each run checks this to 1e-5 %), and the nine lie within the model
bench's trim_error_all_pct at each corner (0.059 to 0.108 %, note "The
model's block simulations ran too long", section 5). The
largest drift is 3.4e-3 %/K (tt_1v80_27c sample 2), against 2.8e-3 %/K on
transistors in the two samples of section 1. A cell at its own residual
reaches the limit after 62.7 K at the least (ss_1v62_m40c sample 2, whose
error at 27 C is already 0.264 %, 67 K from its calibration).

4. Recalibration rule
=====================

The model's own residuals (at most 0.108 %) leave 62.7 K of margin. The
transistor calib bench ends with larger residuals for its four units, up to
0.17 % at tt_1v80_27c over five samples (the datasheet's table of rows). A
cell at that residual, drifting at the largest rate seen, reaches 0.25 %
after

    (0.25 % - 0.17 %) / 3.4e-3 %/K = 23 K

so the DAC must be calibrated again after a temperature change of more than
20 K. The rule combines the transistor residual with the model's drift rate,
which is linear from each calibration temperature to -40 C, 27 C and 85 C;
no transistor run has read the drift at every corner.

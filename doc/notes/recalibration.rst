==============================================
Note: recalibration after a temperature change
==============================================

1. Design of the run
====================

A calibration holds at the temperature at which it ran, because the gm/I of
M1 falls as the cell warms. The recal run measures how far the calibrated
cells move from the reference at the ends of the temperature range. Its deck
is written by ``python3 -m caldac.recal`` from the calib bench as committed,
and ``make recal`` runs it at tt_1v80_27c with two mismatch samples. The
target is not part of ``all`` or ``test``.

The calibration and every readout must run in one ngspice process, because a
sign-off run keeps its mismatch only across ``alterparam`` and ``reset``. The
generated deck is the calib deck with three changes:

- Each trim decoder reads a hold line (HTRIMk_b). A behavioural source
  passes the FSM's trim line while the parameter hold is 0, and drives the
  held code's bit at VDDD level once hold is 1. Since revision 7ac4177 the
  calib bench takes its steering lines from the FSM image, so the generator
  leaves the image's lines open and puts four transistor decoders on the
  hold lines (tests/test_recal.py checks the deck). No recal run has been
  made on that revision.
- The reference driver parks on either PARK31 or a pulse from 3.8 us to
  4.1 us around the bleed window of calib. During the calibration the FSM
  parks the reference there anyway, so the pulse changes nothing in it.
- The calib measures are left out, and the control section measures the
  same windows itself (section 5).

The control section runs the calibration transient (8.5 us) at the corner's
temperature and reads the four trim codes on the trim lines at its last
point. It sets the codes and hold with ``alterparam``, and for each of 27 C,
-40 C and 85 C calls ``reset``, sets the temperature and runs the same 8.5 us
with a largest step of 5 ns. libvvp runs only once in a process, so after the
reset the FSM no longer runs and its outputs stay low, which are its levels
in reset. Every PARK line is then low, as after CAL_DONE, and the drivers
take the readout codes from the calib stimulus as before. Each readout uses
the windows and the error of the calib bench after CAL_DONE,

    error k = (I(IOUTP, window k) - I(IOUTP, all T low)) / (I(REFP, window k) - I(REFP, reference parked)) - 1

so the 27 C readout must give the errors that the calibration itself ended
with.

2. Checks of the run
====================

A shortened form of the first deck (first transient 2 us, readouts in the
pre-trim windows, codes set by hand to 128, 96, 160
and 129, smoke bench, signoff sim at tt_1v80_27c with two samples, run folder
h3smoke.sim.smoke, 2026-12-21) showed the following:

- Mismatch is kept. Unit 0, held at its reset code 128, read 1.31347 % in
  the first transient and 1.31344 % after the reset (sample 1).
- The held codes reach the decoders. Codes 96, 160 and 129 moved their
  cells by -1.60 %, +1.59 % and +0.049 %, about 0.05 % a code.
- The temperature takes effect. The reference current read 32.795 uA at
  27 C and 32.916 uA at 85 C, and the log gives each analysis at its own
  temperature.

3. Figures
==========

The table below gives the error of each calibrated cell against the
reference, in percent, at the end of the calibration (read by the FSM's own
codes at 27 C) and with the codes held at 27 C, -40 C and 85 C (recal bench,
signoff sim at tt_1v80_27c with two samples, run folder h3recal2.sim.recal,
2026-12-21, blocks as described in section 6). Both calibrations ended with
CAL_DONE high. The run took 34 minutes for both samples side by side.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 14 14 14 14

   * - Sample
     - Cell
     - Code
     - Calibration
     - 27 C
     - -40 C
     - 85 C
   * - 1
     - 0
     - 100
     - -0.058
     - -0.064
     - +0.110
     - -0.161
   * - 1
     - 1
     - 98
     - -0.053
     - -0.060
     - +0.125
     - -0.163
   * - 1
     - 2
     - 117
     - -0.014
     - -0.021
     - +0.059
     - -0.059
   * - 1
     - 3
     - 105
     - +0.092
     - +0.083
     - +0.250
     - -0.005
   * - 2
     - 0
     - 125
     - +0.065
     - +0.058
     - +0.080
     - +0.046
   * - 2
     - 1
     - 112
     - +0.015
     - +0.007
     - +0.119
     - -0.047
   * - 2
     - 2
     - 119
     - +0.049
     - +0.041
     - +0.103
     - +0.010
   * - 2
     - 3
     - 125
     - -0.026
     - -0.035
     - -0.016
     - -0.039

The held readout at 27 C reproduces the calibration to within 0.006 to
0.009 %, always slightly low. The reference current (held readout, bleed
removed) moves from 32.629 uA at 27 C to 32.572 uA at -40 C and 32.733 uA at
85 C in sample 1, so each readout runs at its own temperature. Every cell
moves up against the reference when cooled and down when warmed, by up to
0.185 % at -40 C and 0.103 % at 85 C, about half of the hand estimate in the
plan. The worst error is 0.083 % at 27 C, 0.250 % at -40 C and 0.163 % at
85 C.

4. Recalibration rule
=====================

Taken as linear on each side of 27 C, the largest drift seen is 2.8e-3 %/K
when cooling (0.185 % over 67 K) and 1.8e-3 %/K when warming (0.103 % over
58 K). A cell calibrated to a residual error e then stays within the 0.25 %
limit for a temperature change of

    (0.25 % - abs(e)) / 2.8e-3 %/K when cooling, (0.25 % - abs(e)) / 1.8e-3 %/K when warming

For the residuals of these two samples (at most 0.092 %) this is 56 K of
cooling and 88 K of warming, and cell 3 of sample 1 reaches the limit at
-40 C. For the largest residual that CI has shown at tt_1v80_27c (0.21 %)
it is 14 K and 22 K. The DAC must therefore be calibrated again after a
temperature change of more than 14 K. This is a linear estimate from two
samples at one corner. The drift is not yet in the error budget of the plan,
whose margin of 0.025 % covers only 9 K of cooling.

5. What failed while the run was built
======================================

Each item below was seen in a smoke run or in the first full run and is
handled in the generator.

- The codes cannot be read from the calib measures. ngspice does not turn
  the results of ``.meas`` cards into vectors that the control section can
  use, so the codes are read from the trim lines at the last point of the
  calibration transient.
- A ``.meas`` card that fails in a readout prints an error (``Error: Bad
  value.``), and signoff voids the run for it. The calib measures are
  therefore dropped, and the control section measures its windows with
  ``meas`` commands whose windows the generator takes from the calib
  stimulus.
- Braces inside a B-source expression are substituted as bare text, so
  ``{a-b}*{vdd}`` became ``a - b*vdd``. The first hold lines drove -100 V
  and 1 V in place of 0 and VDDD. Each bit now has its own parentheses.
- ``compose`` reads a list of negative values as one difference, so the
  worst error of the first full run was wrong. It is now taken as nested
  maxima written with ``abs``.
- The first full run read the held cells in the pre-trim windows (1.3 to
  1.8 us, with the reference parked from 1.82 us for the bleed). At 27 C
  those readouts missed the calibration's own errors by 0.02 to 0.40 %,
  always low, although the same readout of unchanged mid codes agreed to
  0.0001 %. The trim DACs start up in about 1.6 us at tt (startup bench), and
  a cell whose code differs from the reference's mid code does not settle
  alongside it, so the early windows measure start-up and not the trim. The
  readouts now take the windows after CAL_DONE, 6 us later (first run:
  recal bench, run folder h3recal.sim.recal, 2026-12-21, stopped during the
  85 C readout of sample 2).
- The FSM cannot run again after a reset. libvvp is single-shot in a
  process, so the d_cosim instance prints "This VVP simulation has already
  run and can not be reused", then two XSPICE warnings on mismatched port
  counts, and its outputs stay at the low level that d_cosim sets before it
  loads the simulation. A ``.if`` on hold around the FSM instance would keep
  it out of the readouts, but ngspice then evaluates the kit's parameters
  early and stops on undefined parameters.

6. Open points
==============

signoff counts the d_cosim warnings of section 5 as errors, so every recal
run is reported as failed although its figures are printed, and ``make
recal`` ends in an error. The readouts could instead be a second circuit
loaded with ``source`` in the same process, which holds the FSM's outputs as
sources and has no d_cosim instance. A circuit loaded with the same
``.option seed`` draws the same mismatch (checked on a small deck of agauss
resistors), but that circuit also needs signoff's header and cell netlists,
so the run would become a command bench. Only the typical corner has been
run, with two samples.

The recal run of section 3 started at 11:02 and took the blocks from the
working tree at that time, which held uncommitted changes of other work
(driver slave PMOS at W 2 um, CALB balance capacitor in sense, the array
extracted with its n-well sidewalls). The first full run took the committed
blocks, so its final codes differ from those of section 3 and the two runs
cannot be compared code by code. The recal run must be repeated on the
committed revision before its figures go into the datasheet.

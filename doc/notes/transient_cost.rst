=====================================
Note: transient benches ran too long
=====================================

1. Failure
==========

The first step bench (array, 32 drivers, 32 trim DACs and the clock tree, about
2,700 devices) used a largest time step of 5 ps and then 20 ps. Its two runs at
-40 C and 85 C had not reached the end of 115 ns after 11.8 minutes and were
stopped. At that rate the whole-DAC bench (about 4,000 devices, 275 ns) would
have taken close to an hour a corner.

2. Cause
========

A time point of this netlist costs about 0.13 s on one thread, mostly BSIM4
evaluation. With the largest step at 20 ps the run is forced to at least 50
points a nanosecond, even where nothing moves between clock edges.

Two more causes turned up later. Every deck whose control section holds
``run`` was simulated twice, because batch mode runs the netlist's analysis
again after the control section. And the default sparse solver took twice the
time of KLU on these netlists.

3. Fix
======

The control sections end with ``quit``, and the transient benches set
``.option klu``. The largest step is 50 ps in step, 200 ps in whole and 1 ns in
calib, and the truncation error control refines the edges. The step bench
holds each code for 8 periods in place of 20, which still leaves 20 ns for the
final value. None of this changes what is measured: the settled samples and
the settling instants are read from interpolated waveforms, and the
measurement refuses a waveform whose points are too sparse near a sampling
instant (0.25 ns) or a crossing (0.1 ns). The step bench now runs in about 4
minutes and the whole bench in about 25 minutes on one core.

4. Memory
=========

Each instance of a kit transistor carries its own copy of the binned model
cards, about 0.7 MB of ngspice memory, so a deck's memory follows its
transistor count. The first segmented trim DAC held its decoder, about
130 transistors a DAC, and the step bench with 32 DACs took 4.8 GB a run and
a whole-DAC run 5.1 GB, enough for the kernel to stop runs when several met on
the 23 GB machine. The decoder is now a block of its own (trim_decoder) that
only caldac_core and calib instantiate, and benches with a fixed trim code tie
the DAC's steering lines. A step run then takes 2.9 GB and a calib sample
1.1 GB.

5. Run times at this revision
=============================

The run times below are for one run on one core, read from the run folders of
the CI run of a clean clone of revision 7ac4177, which took 61.7 minutes on
eight cores against its 75-minute aim (104.5 minutes at revision 9449b5c and
96 minutes at revision 5637c04). The calib and whole runs share the machine
with up to seven others, so their times are upper bounds.

=============  =====================  ==========================================
Bench          Time a run             Run
=============  =====================  ==========================================
calib          14.6 to 15.7 min,      calib, every corner, five samples each,
               1.2 GB                 CI run of 7ac4177
step           2.7 to 3.8 min         step, each corner and temperature, CI run
                                      of 7ac4177
startup        0.7 min                startup, every corner, CI run of 7ac4177
whole          27 to 29 min, 4.9 GB   whole, every corner, CI run of 7ac4177
zout           0.4 min                zout, every corner, CI run of 7ac4177
trim_dac       0.3 min                trim_dac, every corner, signoff sim
=============  =====================  ==========================================

The fifteen calib runs fill the eight cores for the first 31 minutes, in two
waves of 15 minutes. The zout, step and startup runs take the eighth core of
the second wave. signoff hands out the whole runs last, at 31 minutes, and
they end the caldac run at 60 minutes; cell_array's sign-off adds about one
minute and the build and unit tests two.

The CI run of a clean clone of revision 521833c, which changed only
documents, took 70.5 minutes on the same machine: its calib runs took 1,027
to 1,140 s and its whole runs 1,756 to 1,902 s, so the machine's speed varies
by about 15 % from run to run, and the margin to the 75-minute aim is 4.5
to 13 minutes.

6. Truncation control of the whole-DAC bench
============================================

The whole-DAC deck holds the FSM's d_cosim instance (in reset) and its
bridges, and ngspice cuts trtol from 7 to 1 for the whole netlist as soon as
it holds an XSPICE device (its log says "Reducing trtol to 1 for xspice 'A'
devices"). The calib deck had set it back with ``set xtrtol=7`` since its
version 7 (calibration timing note), and the whole deck had not. Of the
benches, only these two hold an XSPICE device.

Two versions of the whole deck were run at all three corners with
``signoff sim`` while calib runs shared the machine (a load of 6 to 8),
against the CI run of revision 9449b5c, whose eight cores carried eight runs.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Version
     - Points and time (tt, ss, ff)
     - error_lsb (tt, ss, ff)
     - Outcome
   * - CI run of 9449b5c, trtol 1
     - 10,039, 9,965, 9,805 points; 3,119, 3,282, 3,102 s
     - 0.10861, 0.09280, 0.27491
     - Reference
   * - ``set xtrtol=7`` (run folder caldac.sim.whole)
     - 5,588, 5,241, 5,679 points; 1,901, 2,029, 1,897 s
     - 0.10834, 0.09290, 0.27528
     - Kept. Every figure within 0.0004 LSB and power within 0.005 mW; the
       differential output of the two tt runs differs by at most 35 uA, only
       inside the switching transients
   * - ``set xtrtol=7`` and ``.option bypass=1`` (run folder v14.sim.w14)
     - 5,592, 5,242, 5,675 points; 1,505, 1,562, 1,497 s
     - 0.11324, 0.13264, 0.19424
     - Rejected. Bypass moved error_lsb by up to 0.08 LSB and the offset by
       0.005 LSB, as it moved the calib readouts in version 9 of the
       calibration timing note

The whole bench keeps the default truncation control, which takes 44 % of its
points and 39 % of its time away, and the conversion figures stay where they
were.

7. Run times after the repairs of the drawn revision
====================================================

The first CI run of a clean clone after the repairs (revision cd832fd) ran
signoff with one simulation a core. Its calib samples took 8.5 to 9.3
minutes, so the step and startup runs of the second wave met the three
whole-DAC runs, which signoff hands out last. Three whole runs (4.9 GB each)
beside three step runs (2.9 GB each) and the last calib samples passed the
machine's 23 GB, the kernel stopped the whole run at tt_1v80_27c, and the run
failed after 37.7 minutes. .ci/run now gives signoff run at most five
simulations at once (-j 5, or fewer cores where the machine has fewer).

The run times below are for one run on one core, read from the run folders
of the CI run of a clean clone of revision 97b1d50, which took 49.7 minutes
on eight cores with at most five simulations at once, against its 75-minute
aim.

=============  =====================  ==========================================
Bench          Time a run             Run
=============  =====================  ==========================================
calib          7.1 to 8.9 min,        calib, every corner, five samples each,
               1.2 GB                 CI run of 97b1d50
step           2.1 to 2.4 min         step, each corner and temperature, CI run
                                      of 97b1d50
startup        0.5 min                startup, every corner, CI run of 97b1d50
whole          16.2 to 17.4 min,      whole, every corner, CI run of 97b1d50
               4.9 GB
zout           0.3 min                zout, every corner, CI run of 97b1d50
fault          4.2 min for the six    gp_pulldown_on_buffer, step at every
               step runs              corner and temperature, CI run of 97b1d50
=============  =====================  ==========================================

The fifteen calib samples run in three waves of five and end at 25 minutes.
zout, step and startup follow in about 4 minutes, the whole runs end at 45
minutes, and the planted fault's step runs at 49 minutes. The build, the unit
tests and cell_array's sign-off take about one minute more.

8. The model and whole benches
==============================

The model bench and the second half of the whole bench run the model's
block simulations (note "The model's block simulations ran too long"). The
times below were read from ``signoff sim`` runs at revision 626454d, with
nine model runs, one whole run and two to three runs of other work on the
eight cores at once (a load of about 13), so they are upper bounds.

=============  =====================  ==========================================
Bench          Time a run             Run
=============  =====================  ==========================================
model          9.8 to 11.6 min, of    model, every corner, three samples each,
               which the model itself signoff sim at revision 626454d
               0.1 to 0.3 min, 0.7 GB
whole          38.4 min transistors,  whole, tt_1v80_27c, signoff sim at
               7.8 min blocks and     revision 626454d
               model, 4.9 GB
=============  =====================  ==========================================

The CI run of the issue's last revision gives the times at CI's own load;
they are recorded in the review record beside the figures they made.

9. Run times with the faster block simulations
==============================================

The model's block simulations were cut from about 6 minutes a run to about
3 (note "The model's block simulations ran too long", sections 4 and 5), and
.ci/run now gives signoff six simulations at once. The run times below were
read from the run folders of the CI run of a clean clone of revision
5c12418, which took 77.5 minutes on eight cores against its 90-minute aim
(128 minutes at revision d7285d6, with two make recal runs on the same
machine). The times include the wait for a core after signoff writes a
run's deck, so they are upper bounds.

=============  =====================  ==========================================
Bench          Time a run             Run
=============  =====================  ==========================================
calib          13.4 to 14.8 min       calib, every corner, five samples each,
                                      CI run of 5c12418
zout           0.6 min                zout, every corner, CI run of 5c12418
step           3.3 to 4.2 min         step, each corner and temperature, CI run
                                      of 5c12418
startup        0.9 to 1.0 min         startup, every corner, CI run of 5c12418
whole          26.1 to 28.2 min, of   whole, every corner, CI run of 5c12418
               which the block
               simulations and model
               2.3 to 2.5 min
model          2.4 to 3.4 min, of     model, every corner, three samples each,
               which the block        CI run of 5c12418
               simulations 2.2 to
               3.2 min
=============  =====================  ==========================================

The build and unit tests took about a minute. The fifteen calib runs went
out in waves of six, six and three; the zout, step and startup runs took the
three cores left free in the third wave, and the whole runs started 37
minutes into the spec check and set its end at 66 minutes (3,964 s). The
nine model runs shared the last three cores with the whole runs and ended
well before them. The two planted faults took 586 s (nine model runs and six
step runs), and cell_array's sign-off under a minute. The calib samples are
now the longest wait before the whole runs, and the next place to save
time.

=================================
Note: run time of the calib bench
=================================

1. Design of the bench
======================

The calibration bench simulates the reference and four unit cells with their
drivers, trim DACs, bias, sense resistors, comparator and the calibration FSM
in d_cosim, from a supply ramp through 68 calibration clocks to the readout,
8.5 us in all. The FSM image runs its own 400 MHz clock, so the analog CLK
pin carries edges only where the drivers latch a readout code. Since version
15 (section 3) the image also decodes each trim code into its DAC's steering
lines, the function of the trim_decoder block, and its outputs come 2.5 ns
late. CI runs fifteen samples of it, and the design review (finding D8)
allows 10 minutes a sample at tt_1v80_27c.

2. Where the time goes
======================

Sections 2 and 4 describe version 8. A time point costs about 3.5 Newton
iterations. An iteration of this netlist
(8,546 equations) takes 14.5 ms of CPU time on one thread while the machine
carries a load of 4 to 5, and about 18 ms at a load of 10. Device evaluation
takes 71 % of it and the KLU factorization 12 %. The table below counts the
transistors of the netlist by block.

=====================================  ===========  =========
Block                                  Transistors  Share
=====================================  ===========  =========
Cell array, extracted                  660          42 %
Trim DACs, five                        295          19 %
Trim decoders, four                    272          17 %
Drivers, five                          180          11 %
Clock tree                             110          7 %
Sense, preamplifier and latch          39           2 %
Bias and IBIAS source                  14           1 %
=====================================  ===========  =========

Only three leaves of the clock tree (CK1, CK2, CKR) drive nothing in this
bench. Thinning them would save about 3 % of the device evaluations, and
every other block is either judged or carries a calibrated cell, so the
per-iteration cost is fixed to within a few percent.

The largest time step is 1 ns, the output delay of the FSM image, so no part
of the run takes fewer than 1,000 points a microsecond. The table below
splits the accepted points of version 8 (section 3) by
phase, at tt_1v80_27c, sample 1.

==================================================  ======  =============
Phase                                               Points  Points per ns
==================================================  ======  =============
Start-up and pre-trim readout, 0 to 2.2 us          3,313   1.5
Calibration, 2.2 us to 7.65 us                      17,282  3.2
After CAL_DONE, post-trim readout                   1,582   1.9
==================================================  ======  =============

A probe of the first 2.7 us with the time points written out (run folder
build/h2/runs/probe) shows where the calibration points go. Every rising and
every falling edge of CMPCLK (six a calibration clock) costs about 33 points,
about 200 in all, because the StrongARM regenerates and resets with steps of 5
to 50 ps. A trim code change costs about 25 points, and the 1 ns floor adds
80. The FSM's schedule sets these edges, so the bench cannot thin them out.
Each clock burst of the readout adds 160 to 200 points to the floor.

The quiet spans are bounded by the rules of the pins. RST_N must rise at
least 2 us after the supplies, so the first 2.2 us hold at least 2,200 points
whatever the schedule inside them, and the post-trim readout takes 850 ns
after CAL_DONE. Shorter readout windows would save at most 350 points (2 %),
so the schedule was left as it is.

3. Record
=========

The table below lists each version, in order, with what was seen and what was
changed. Versions 1 to 5 ran the former trim DAC and bias, versions 6 and 7
the segmented NMOS trim DAC, and versions 8 on the trim decoder as its own
block. Versions 8 to 13 were run on 2026-12-21 by hand with
``ngspice -b run.sp`` on copies of signoff's deck, except the reference run
of version 8, which was ``signoff sim build/h2/h2.toml c8 --corner
tt_1v80_27c --samples 2 -j 2`` (run folder
build/signoff/h2.sim.c8/spec/c8/tt_1v80_27c_sample_N). Every hand run is
sample 1 (seed 1) and has its own folder under build/h2/runs/. The runs at
ff_1v98_85c and ss_1v62_m40c take the same deck under signoff's header for
that corner. Every run uses the netlist of the reference run (its
cells.spice), which predates the changes of the driver, the sense block and
the unit cell made the same day. Times are CPU seconds of the transient
analysis.

.. list-table::
   :header-rows: 1
   :widths: 8 37 30 25

   * - Version
     - Bench
     - Run time
     - Change that followed
   * - 1
     - Free-running 400 MHz clock through the tree and drivers, default
       solver, reltol 1e-5, five mismatch samples in parallel
     - Stopped by signoff's 30-minute time-out, unfinished
     - Probes of 300 ns and 600 ns, KLU
   * - 2
     - Same deck, 300 ns, KLU, default tolerances
     - 3.1 min, 5,753 time points
     - Largest step 1 ns, and each deck ended with quit because batch mode
       ran it twice
   * - 3
     - FSM on its own analog clock source, tree and drivers clocked only
       around the readout latches
     - Over 30 minutes, unfinished
     - Clock moved into the Icarus image of the FSM
   * - 4
     - FSM image with its own 400 MHz clock, 27 idle cells as one
       multiplied cell
     - 11.6 min, but 251 d_cosim time-reversal errors after the first
       comparator firing
     - d_cosim output delay raised to 1 ns, the largest time step
   * - 5
     - FSM image with its own clock and 1 ns output delay, full cell array,
       KLU, reltol 1e-4, vntol 1e-7, abstol 1e-12
     - About 20 minutes a sample with six runs sharing the machine
     - New trim DAC and bias
   * - 6
     - Version 5 with the new trim DAC and bias, and a state-latch burst at
       0.9 us
     - 50.2 min wall for two samples side by side, 44 CPU minutes a sample.
       The first 2.3 us alone took 471 s and 8,612 points
     - trtol restored to 7 (see below)
   * - 7
     - Version 6 with ``set xtrtol=7``, vntol 1e-6 and abstol 1e-10
     - 32.4 min (1,943 s) for one sample, 30,046 points of which 5,369
       rejected. The first 2.3 us took 299 s and 5,452 points
     - One pulse ahead of each latch edge in place of two before and one
       after, and no closing latch after the last window
   * - 8
     - Version 7 with the thinner clock bursts and the trim decoders
       (present bench)
     - 22.0 min (1,320 s), 91,066 iterations, 22,177 points of which
       4,693 rejected. Sample 2 took 1,338 s, sample 1 at ff_1v98_85c
       1,366 s and at ss_1v62_m40c 1,450 s
     - Device bypass
   * - 9
     - Version 8 with ``.option bypass=1`` (runs/v9a)
     - 18.2 min (1,093 s), 90,677 iterations. Same trim codes, but the
       pre-trim error of cell 3 moved from 1.229 % to 1.458 % and its
       post-trim error from -0.158 % to -0.229 %. Rejected
     - Gear integration
   * - 10
     - Version 8 with ``method=gear`` (runs/v10)
     - Stopped unfinished after 26 CPU minutes, longer than version 8 took
       in all. Rejected
     - Looser truncation control
   * - 11
     - Version 8 with ``set xtrtol=20`` (runs/v11)
     - 22.6 min (1,354 s) at a load of 10, 74,242 iterations (18 % fewer),
       17,762 points. Every figure at tt within 1e-4 % of version 8, but at
       ff_1v98_85c two codes moved, by one and two LSB, and the post-trim
       error of cell 3 from -0.889 % to -0.790 % (run v11_ff). Its ss run
       was stopped once ff had decided. Rejected
     - trtol 50
   * - 12
     - Version 8 with ``set xtrtol=50`` (runs/v12)
     - 19.9 min (1,195 s) at a load of 10, 65,484 iterations (28 % fewer),
       15,434 points. Every figure at tt within 1e-4 % of version 8, but at
       ff_1v98_85c the trim codes moved by up to 4 LSB and the post-trim
       error of cell 2 from -0.923 % to -0.722 %, and at ss_1v62_m40c
       by up to 2 LSB (section 4). Rejected
     - trtol 500, to find the edge
   * - 13
     - Version 8 with ``set xtrtol=500`` (runs/v13)
     - 11.5 min (690 s), 47,681 iterations, 10,916 points. The trim codes
       moved by up to 26 LSB at tt and trim_error_pct rose from 0.158 % to
       1.280 %. Rejected
     - None then. Later the output delay of the image
   * - 14
     - Version 8 with the image's outputs 2.5 ns late and a largest step of
       2.5 ns (``signoff sim`` of bench c14a, run folder v14.sim.c14a, three
       corners, two samples each, at a load of 8)
     - 1,309 to 1,359 s a sample against 1,377 to 1,489 s in the CI run of
       9449b5c, about 8 % less. 21 of the 24 trim codes unchanged, one moved
       by 1 LSB (tt, sample 2) and one by 2 LSB (ff, sample 1), trim_error
       within 0.02 % of CI's (section 5)
     - Trim decoding in the image
   * - 15
     - Version 14 with each trim code decoded in the image into its DAC's
       steering lines, and no transistor decoder (the present bench; signoff
       sim of calib, run folder caldac.sim.calib, three corners, two samples
       each, at a load of 6)
     - 940 to 1,011 s a sample, about 26 % less than version 14. Every row
       met, but with 272 transistors fewer the mismatch draws of every later
       device change, so each sample is a new mismatch case (section 5)
     - The same-mismatch check, version 16
   * - 16
     - Version 15 with the four transistor decoders put back on the TRIM
       lines, their outputs left open, so that every device draws the
       mismatch of version 14 (bench c16, run folder v16.sim.c16, three
       corners, two samples each, at a load of 6)
     - 1,125 to 1,165 s a sample, so the decoders cost 15 % of a run. 23 of
       the 24 trim codes equal version 14's and one moved by 1 LSB (section
       5). Version 15 kept
     - None yet

ngspice cuts trtol to 1 for the whole netlist as soon as it holds an XSPICE
device, and the deck sets ``xtrtol`` back to the default of 7 because the
bridges and d_cosim hold no charge. The tolerances are bounded by the
comparator, which must resolve 16 nA (0.16 mV on the 10 kohm sense
resistors). reltol 1e-4 holds those nodes to 32 uV, and vntol 1 uV and abstol
0.1 nA sit 160 times below the step. The truncation tolerance scales with
reltol as well, so at reltol 1e-4 a trtol of 70 would restore the truncation
control of the default reltol. The pre-trim readouts, which are settled DC
values, keep five digits up to trtol 500. The comparator's decisions at
ff_1v98_85c and ss_1v62_m40c do not, which means that they depend on the
transient around each firing and not only on the DC difference on the sense
resistors.

4. Figures
==========

The table below compares the figures of version 8 with those of the
truncation versions at tt_1v80_27c, sample 1. Errors are in percent.

================  =========  ==========  ==========  ===========
Figure            Version 8  Version 11  Version 12  Version 13
================  =========  ==========  ==========  ===========
clocks            68.059     68.059      68.059      68.059
spread_pct        1.4432     1.4431      1.4431      1.4432
trim_error_pct    0.15758    0.15766     0.15757     1.2797
error0_post       -0.05745   -0.05752    -0.05748    -0.65838
error3_post       -0.15758   -0.15766    -0.15757    0.29259
trim0_code        100        100         100         88
trim1_code        98         98          98          92
trim2_code        117        117         117         143
trim3_code        100        100         100         109
================  =========  ==========  ==========  ===========

The table below compares version 8 with version 12 at ff_1v98_85c, sample 1
(runs c8_ff and v12_ff). The pre-trim figures agree to 1e-4 %, and the
search does not.

================  ==================  ==================
Figure            Version 8           Version 12
================  ==================  ==================
spread_pct        1.3223              1.3223
trim_error_pct    0.95805             0.93554
error0_post       -0.85097            -0.69762
error2_post       -0.92287            -0.72248
trim0_code        87                  90
trim1_code        83                  84
trim2_code        100                 104
trim3_code        88                  87
Iterations        92,506              66,151
================  ==================  ==================

The table below compares version 8 with version 12 at ss_1v62_m40c, sample 1
(runs c8_ss and v12_ss). Three of the four codes moved, by up to two LSB.

================  ==================  ==================
Figure            Version 8           Version 12
================  ==================  ==================
spread_pct        1.6352              1.6353
trim_error_pct    0.07476             0.12251
error1_post       0.02218             0.12251
error3_post       -0.04801            0.05272
trim0_code        98                  98
trim1_code        95                  97
trim2_code        117                 116
trim3_code        98                  100
Iterations        90,605              63,478
================  ==================  ==================

At tt, sample 1, the codes of version 8 agree with those of bypass, trtol 20
and trtol 50. In version 7 cell 3 of sample 1 ended five LSB from version 6
after a change of solver options, and between trtol 7 and 50 the search
moves by up to four LSB at ff and two at ss. A decision that follows the
integration of the latch and its kickback can also differ between the three
firings 10 ns apart that the majority combines, so this belongs with the trim
error at ff.

5. Versions 14 to 16
====================

Version 14 raised the output delay of the FSM image from 1 ns to 2.5 ns, and
with it the largest time step. Every output of the image moves by the same
delay, so the schedule among them is unchanged. The comparator's time from
the CMPCLK edge to the FSM's sample of CMP falls from 6.5 ns to 5 ns, still
several times its decision time at ss, -40 C, and the calibration clocks
read 68.078 in place of 68.059 because CAL_DONE comes 1.5 ns later.

Version 15 moved the trim decoding into the image (``DECODED_TRIM`` in
rtl/cal_fsm_cosim.sv, bridged by ``rtl/cosim_netlist.py --decoded``). Its
steering lines swing 0 to VDD as the decoder's swing VSS to VDDA, and
tests/test_logic.py compares them with the transistor decoder at ten codes
(every upper code, each binary bit at both levels) and with the decoder's
equations at all 256. The transistor decoder stays in the whole-DAC and
trim_dac benches.

Removing 272 transistors changes the mismatch that the seed gives every
device after them, so version 15's samples are new mismatch cases and cannot
be compared one to one. Version 16 keeps the decoders in the netlist with
open outputs, which restores version 14's draws. The table below compares
the two at each sample; errors are in percent.

=====================  ===================  ===================  ==================
Corner, sample         Codes, v14           Codes, v16           trim_error v14/v16
=====================  ===================  ===================  ==================
tt_1v80_27c, 1         131 131 100 124      131 131 100 124      0.0708 / 0.0708
tt_1v80_27c, 2         126 125 138 128      126 125 137 128      0.0749 / 0.0748
ss_1v62_m40c, 1        131 131 98 124       131 131 98 124       0.0695 / 0.0695
ss_1v62_m40c, 2        128 122 138 128      128 122 138 128      0.1103 / 0.1102
ff_1v98_85c, 1         128 128 105 121      128 128 105 121      0.1420 / 0.1421
ff_1v98_85c, 2         127 124 136 127      127 124 136 127      0.0449 / 0.0448
=====================  ===================  ===================  ==================

Where the codes agree, the post-trim errors agree to 2e-6 (0.0002 %). The one
code that moved (cell 2 at tt, sample 2) is back at version 8's 137; it moved
to 138 in version 14. The pre-trim spread moved by up to 0.024 % (1.301 % to
1.277 % at tt, sample 1): the pre-trim windows (1.2 to 1.8 us) fall in the
last approach of the bias start-up (1.35 to 1.92 us by the startup row), and
the image holds the steering lines at VDD from the start while the
transistor decoder's follow the 200 ns supply ramp. The settled post-trim
readouts do not see this.

Against version 8, versions 14 to 16 moved 3 of 24 codes by 1 or 2 LSB. The
decisions that set those codes are taken at a balance within a trim step,
where any change of the time-point sequence tips them, and 2 LSB (0.1 % of a
unit) lies inside the comparator's 3-sigma decision noise at ff (0.125 %,
noise bench), which the transient runs do not include. No tolerance was
loosened: reltol, vntol, abstol and trtol are those of version 8.

6. Cost in CI
=============

CI runs fifteen calib samples, three whole-DAC runs, six step runs and the
short benches. The CI run of revision 9449b5c, with version 8, took 104.5
minutes on eight cores, the calib samples 22 to 24 minutes each (1,377 to
1,489 s). The CI run of revision 7ac4177, with version 15 and the whole
bench at the default truncation control (transient cost note, section 6),
took 61.7 minutes, the calib samples 876 to 941 s each (919 to 939 s at
tt_1v80_27c). That is within the 75 minutes of finding D8, but a sample
still takes about 15 minutes against 10.

What is left is mostly the comparator: every CMPCLK edge costs about 33
points, six edges a calibration clock, and the FSM's schedule sets them. A
run of 10 minutes at tt needs fewer firings on transistors, or a larger step
in the spans where the FSM is in reset or done, which the d_cosim output
delay bounds for the whole run.

7. After the repairs of the drawn revision
==========================================

The schedule of the search changed with the comparator's settling fix (note
"The search decided on an unsettled preamplifier"). The FSM fires the
comparator three times a decision and never in the settle and held slots,
and the bench runs to 10.6 us in place of 8.5 us, because the readouts
before trim now follow the start-up (note "The readouts before trim fell in
start-up"). A sample took 7.1 to 8.9 minutes in the CI run of a clean clone
of revision 97b1d50, with five simulations at once, which meets the
10-minute aim at every corner.

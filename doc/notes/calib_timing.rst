=================================
Note: run time of the calib bench
=================================

1. Design of the bench
======================

The calibration bench simulates the reference and four unit cells with their
drivers, trim DACs, bias, sense resistors, comparator and the calibration FSM
in d_cosim, from a supply ramp through 68 calibration clocks to the readout,
8.5 us in all. The FSM image runs its own 400 MHz clock, so the analog CLK pin
carries edges only where the drivers latch a readout code. CI runs fifteen
samples of it and allows 10 minutes a sample at tt_1v80_27c.

2. Where the time goes
======================

A time point costs about 3.5 Newton iterations of 15 to 19 ms each on one
thread, mostly BSIM4 evaluation. The largest time step is 1 ns, the output
delay of the FSM image, so no part of the run takes fewer than 1,000 points
a microsecond. The table below splits the accepted points of the full run
with the present options (version 7 in section 3) by phase.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Phase
     - Points
     - Points per ns
   * - Quiet spans before release and after CAL_DONE
     - 1,547
     - 1.0
   * - State latch and readout windows, 11 clock bursts
     - 5,734
     - 2.2 to 3.6
   * - Calibration, 2.2 us to 7.65 us
     - 17,395
     - 3.2

Each burst of four CLK pulses adds about 380 points to the 1 ns floor. The
calibration phase holds 70 % of the points, and its cost follows from the
FSM's own schedule (three comparator firings and one trim code change every
80 ns), which the bench cannot thin out.

3. Record
=========

The table below lists each version, in order, with what was seen and what was
changed. Versions 1 to 5 ran the former trim DAC and bias, versions 6 on the
segmented NMOS trim DAC and the NMOS-diode bias input.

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
     - Version 7 with the thinner clock bursts (present bench)
     - Not measured yet. About 2,300 fewer points than version 7 are
       expected
     - None yet

Version 6 was run with ``signoff sim signoff/caldac.toml calib --corner
tt_1v80_27c --samples 2 -j 2`` (signoff takes no single sample), and version 7
by hand on a copy of signoff's deck of sample 1. The machine carried a load of
7 to 13 on eight cores throughout, so the times are upper bounds. Version 7
gave the figures of version 6 to within 1 %, except the error of cell 3 after
trim (section 4).

ngspice cuts trtol to 1 for the whole netlist as soon as it holds an XSPICE
device. Over the first 2.3 us that cost 58 % more time than trtol 7. The bridges and d_cosim hold no charge, so the deck
sets ``xtrtol`` back to the default of 7. The tolerances are bounded by the
comparator, which must resolve 16 nA (0.16 mV on the 10 kohm sense
resistors). reltol 1e-4 holds those nodes to 32 uV, and vntol 1 uV and abstol
0.1 nA sit 160 times below the step.

4. Figures at tt_1v80_27c
=========================

The figures of the two samples of version 6 are listed below. No pass ended
at an end of the trim range.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Sample 1
     - Sample 2
   * - clocks
     - 68.06
     - 68.06
   * - trim_error_pct
     - 0.162
     - 0.194
   * - spread_pct
     - 0.997
     - 0.279
   * - base_shift_cells
     - 5.6e-5
     - 5.9e-5

Seven of the eight calibrated cells end below the reference, by 0.04 % to
0.19 % (one to four trim LSB). In sample 1, cell 3 ended at -0.120 % in
version 6 and at +0.118 % in version 7, about five LSB apart, from solver
options alone. A search that is decided by the DC difference on the sense
resistors should not move by more than one step for such a change, so the
margin of 0.06 % to the 0.25 % limit is smaller than it looks.

5. Cost in CI
=============

CI runs fifteen calib samples, three whole-DAC runs, six step runs and the
short benches. In the CI run of revision 3ff18d0 on a clean clone the spec
check took 4,295 s (72 minutes) on eight cores, with the calib samples at
about 20 minutes each. Version 7 is still three times over the 10 minutes a
sample. The 1 ns step and the calibration phase set most of that, and a
larger step during calibration needs a longer d_cosim output delay, which is
built in ``rtl/logic.mk``.

=================================
Note: run time of the calib bench
=================================

1. Record
=========

The calibration bench simulates the reference and four unit cells with their
drivers, trim DACs, bias, sense resistors, comparator and the calibration FSM
in d_cosim, from a supply ramp through 68 calibration clocks to the readout,
8.5 us in all. Its run time was measured at tt_1v80_27c before the rest of CI
was costed. The table below lists each version, in order, with what was seen
and what was changed.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Version
     - Run time
     - Change that followed
   * - Free-running 400 MHz clock through the tree and drivers, default
       solver, reltol 1e-5, five mismatch samples in parallel
     - Stopped by signoff's 30-minute time-out, unfinished
     - Probes of 300 ns and 600 ns, KLU
   * - Same deck, 300 ns, KLU, default tolerances
     - 3.1 min, 5,753 time points
     - Largest step 1 ns; each deck also ran twice in batch mode (fixed
       with quit)
   * - FSM on its own analog clock source, tree and drivers clocked only
       around the readout latches
     - Over 30 minutes, unfinished
     - Clock moved into the Icarus image of the FSM
   * - FSM image with its own 400 MHz clock, 27 idle cells as one
       multiplied cell
     - 11.6 min, but 251 d_cosim time-reversal errors after the first
       comparator firing
     - d_cosim output delay raised to 1 ns, the largest time step
   * - Present bench: FSM image with its own clock and 1 ns output delay,
       full cell array, KLU, reltol 1e-4
     - About 20 minutes a sample with six runs sharing the machine, no
       error
     - None yet

The present figures come from ``signoff sim signoff/caldac.toml calib
--corner tt_1v80_27c`` on 2026-12-20, which runs the five mismatch samples
side by side.

2. Cost in CI
=============

CI runs fifteen calib samples, three whole-DAC runs, six step runs and the
short benches. In the CI run of revision 3ff18d0 on a clean clone the spec
check took 4,295 s (72 minutes) on eight cores. The calib samples took about
20 minutes each, eight at a time, and the whole-DAC runs about 30 minutes each
at the end. That is well over the 30 minutes that CI aims at. The calib bench
is the larger share, and it is where a cheaper trim DAC and bias (fewer,
faster units) would also pay.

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

3. Fix
======

The benches set a largest step of 100 ps and let the truncation error control
refine the edges. A 6 ns probe of the step bench then took 72 time points
against 310. The step bench holds each code for 8 periods in place of 20, which
still leaves 20 ns for the final value. Both changes leave the measured
quantities as they were: the settled samples and the settling instants are read
from interpolated waveforms, and the measurement refuses a waveform whose points
are too sparse near a sampling instant or a crossing.

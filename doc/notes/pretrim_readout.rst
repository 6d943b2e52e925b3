==============================================
Note: the readouts before trim fell in start-up
==============================================

1. Failure
==========

The calibration bench read each cell and the reference before trim in
windows from 1.3 to 1.8 us, and the IOUTP base from 1.05 to 1.15 us, while
the FSM was held in reset. The startup row settles the unit current and a
mid-code trim current to 0.05 % of a unit in up to 1.92 us after the 200 ns
ramp (ss_1v62_m40c), that is by 2.12 us, against its limit of 2 us. The
reported spread therefore carried a start-up term (design review, finding
E11).

2. Fix
======

Every readout before trim now starts 2 us after the ramp, the startup row's
limit, and the reset release follows the last of them. The table below gives
the schedule of the bench.

=============================  ==============  ==============
Window                         Before          Now
=============================  ==============  ==============
IOUTP base before trim         1.05-1.15 us    2.20-2.30 us
Cell and reference, pre0-pre3  1.30-1.80 us    2.45-2.95 us
Reset release                  2.20 us         3.00 us
CAL_DONE                       7.65 us         9.09 us
IOUTP base after trim          7.80-7.85 us    9.25-9.30 us
Cell and reference, post0-3    8.00-8.50 us    9.45-9.95 us
=============================  ==============  ==============

CAL_DONE also moves by the 8 calibration clocks of the redundant search
(search memory note). The bench prints ref_settle_pct, the largest distance
of the reference's readouts before trim from its last readout after trim, in
percent of its unit current.

3. Results
==========

A copy of calib holds the FSM in reset for 5 us and writes i(vmr) and i(vmp)
(signoff sim of that copy in place of the calib deck, samples 1 and 2 at each
corner, revision a62cab0). The table below gives the reference's current in
each window against its mean from 4.8 to 5.0 us, in percent of its unit
current (the current less its 10.1 uA bleed), for sample 1 and sample 2.

=========================  ================  ================  ================
Window                     tt_1v80_27c       ss_1v62_m40c      ff_1v98_85c
=========================  ================  ================  ================
Former pre0, 1.30-1.35 us  +0.515, +0.549    +1.191, +1.236    +0.114, +0.127
Former pre3, 1.75-1.80 us  +0.072, +0.081    +0.199, +0.229    +0.015, +0.017
pre0, 2.45-2.50 us         +0.0028, +0.0035  +0.0076, +0.0097  +0.0006, +0.0008
pre3, 2.90-2.95 us         +0.0003, +0.0004  +0.0009, +0.0012  +0.0001, +0.0002
=========================  ================  ================  ================

The IOUTP base sat within 0.007 % of a unit of its final value in the former
and the new window at every corner. Because each error before trim divides
the cell's reading by the reference's in the same window, most of the
start-up term cancelled, and the spread moved by up to 0.056 % (cell 1 of
sample 1 at ss_1v62_m40c, -0.839 % at revision d390700 and -0.784 % now). In
the calibration runs of revision e13d2db, ref_settle_pct (the reference's
readouts before trim against its last readout after trim) is 0.0028 and
0.0034 % at tt_1v80_27c, 0.0075 and 0.0096 % at ss_1v62_m40c, and 0.0007 %
at ff_1v98_85c. spread_pct is 0.705 and 0.886 % (tt), 0.784 and 0.965 % (ss)
and 0.653 and 0.822 % (ff).

The bench runs 10.6 us in place of 8.5 us. A pair of samples side by side
took 9.0 to 10.0 minutes of wall time at a load of 3 to 7, and 8.5 to 9.8 CPU
minutes a sample.

=====================================================
Note: trim DAC nodes were lifted above VDDA at power-up
=====================================================

1. Failure
==========

The first full startup run of the segmented trim DAC settled in 2.27 us at
tt_1v80_27c against the 2 us of the startup row (startup, signoff sim). The
feed element's drain DF rose to 3.0 to 6.4 V during the 200 ns supply ramp,
above VDDA, and took microseconds to come back. The mid-code trim current
lagged its final value until then.

2. Cause
========

During the ramp VG is still at VSS, so every element is off and DF and the
divider's X nodes float. The divider units have their gates on VDDA. A test
of 32 such units with a floating source, the gate ramped to 1.8 V and the
drain held, lifted the source to 7 V, so the lift comes from the model's
channel charge on a node with no other capacitance. Once the elements turn on,
DF can only fall at the feed element's 516 nA, and the units' weak-inversion
channel charge makes the last 0.2 V slow.

3. Fix
======

DF carries 0.4 pF and each X node 80 fF of NMOS capacitance, which hold them
below 1.35 V through the ramp, and an NMOS from VDDA with its gate on VBP pulls
VG up while VBP still sits near VDDA. It turns off once the bias has settled,
because VBP then lies below VG at every corner. In a one-cell copy of the
startup bench this brought the settling time to 1.83 us (ss_1v62_m40c),
1.57 us (tt_1v80_27c) and 0.89 us (ff_1v98_85c).

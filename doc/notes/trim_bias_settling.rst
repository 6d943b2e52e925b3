===========================================
Note: trim DAC bias settles far too slowly
===========================================

1. Failure
==========

After a supply and IBIAS ramp, VBT in the bench bias_ramp (five trim DACs)
was still at 1.78 V after 1 us and at 1.63 V after 8 us, against its final
0.82 V (signoff sim at tt_1v80_27c, 2026-12-20). The trim currents therefore
creep up under the search, and the calibrated cells end 0.54 to 1.81 % away
from the reference against the 0.25 % limit (calib at the three corners, five
mismatch samples each, CI run of revision 3ff18d0), although the search itself
finishes in 68.06 calibration clocks. In those runs 87 of the 120 search
passes ended at an end of the trim range and were reported so.

2. Cause
========

The trim DAC unit is a pfet_01v8 of W = 2 um, L = 8 um at 17.6 nA, so each
DAC holds 255 units, about 4,100 um2 of gate and 35 pF. VBT is a diode of 64
such units fed with 1.13 uA. From VDDA it slews at about 6 mV/us with five
DACs, and its small-signal time constant near the final value is about 6 us
with five DACs and 35 us with all 32. The 2 us between the ramp and the
release of RST_N is far too short.

3. Fix
======

The shared VBT node is gone. Each trim DAC takes its own current from two M1
fingers on VBP into a local NMOS diode, whose gate carries only that DAC's
eight elements (about 13 pF) at 17.1 uA, and the units are segmented so that
each is larger and fewer (trim_ladder_dnl note). VBP itself is held by the
replica loop of the bias (vbp_sink_triode note). The startup bench reads the
unit current and a mid-code trim current after a supply and IBIAS ramp with
all 32 DACs, and the startup_pumping note gives its figures.

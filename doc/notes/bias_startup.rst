=====================================
Note: bias block had a dead state
=====================================

1. Failure
==========

The first calibration transient ramps the supplies and IBIAS from zero. The
bias block never started: VBC stayed at VDDA, VBT stayed at VDDA, and the
ideal 10 uA bench source pulled the IBIAS pin to -47 V. The operating-point
benches had not shown it, because the DC solution they find is the live one.

2. Cause
========

VBC came from an lvt diode fed by an NMOS mirror, and that mirror took its
10 uA from a PMOS copy of the replica whose cascode gate was VBC itself. With
VBC at VDDA the cascode was off, the mirror carried nothing, and nothing
pulled VBC down. The replica's own cascode (gate VBC) was off as well, so the
IBIAS pin had no path.

3. Fix
======

The copy into the NMOS mirror has no cascode. It now conducts as soon as the
pin pulls VBP down, and VBC follows. That bench, bias_ramp, showed VBP at its final
0.350 V at 0.5 us (signoff sim at tt_1v80_27c, 2026-12-20).

The bias has since been redrawn around an NMOS input diode, and VBC now hangs
on the input mirror alone, so it comes up with IBIAS whatever VBP does. The
startup bench replaces bias_ramp.

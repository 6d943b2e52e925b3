=====================================
Note: full-scale step settles slowly
=====================================

1. Failure
==========

The first step bench at tt_1v80_27c settled to 0.5 LSB in 1.26 ns at -40 C
and 1.77 ns at 85 C, against 1.5 ns.

2. Cause
========

Two tails were seen in a one-cell copy of the bench (one driver and one cell,
the load scaled by 31). The off-side output cascode source discharged through
its own cascode once its switch opened, which fed a subthreshold tail of
current into the off output for over 1 ns. The 32 cascode gates also take a
kick from their common nodes at once in a full-scale step, and VBC, held only
by a diode of about 22 kohm, took nanoseconds to recover.

3. Fix
======

Each output cascode now carries a constant bleed of about 3 uA from a small
source on VBP, so the off-side cascode source stays near its operating point.
The bleed adds the same current to both outputs, which the differential output
does not see. VBC is decoupled to VDDA by 1.7 pF of PMOS gate. At tt, 85 C the
settling fell to 1.40 ns, and at ff_1v98_85c it is 1.46 ns (step, signoff
sim, 2026-12-20).

4. Still open
=============

At ss_1v62_m40c with the temperature at 85 C the step settles in 1.78 ns. At
hot corners the reduced-swing gates cross at 0.30 V to 0.45 V, where both
switches are briefly off, and the common node of every cell jumps and then
recovers through the switch and cascode. A lower crossing made the rising
edge worse in the one-cell bench, because the large switches (W = 12 um for a
drop below 50 mV at ss, -40 C) put about 90 fF on the common node. The next
step is a smaller switch with a trimmed source cascode bias, weighed against
the headroom at ss, -40 C.

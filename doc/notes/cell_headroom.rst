======================================
Note: first cell lacked headroom at ss
======================================

1. Failure
==========

The first unit cell (switches W = 4 um) dropped 150 mV across the switch that
was on, and at ss_1v62_m40c its source cascode M2 sat 0.12 V below VDSAT plus
margin (cell_op, signoff sim --schematic, 2026-12-20). At ff_1v98_85c the parked
common node was 68 mV above the output one, against 50 mV.

2. Cause
========

With its gate at VSS an lvt switch sees only about 0.15 V of overdrive at
ss, -40 C, so a narrow one works far into triode. The cascode bias put the
trim node lower than the source M1 needed. At ff the 0.29 V sense level pushed
the calibration cascode M8 toward triode.

3. Fix
======

The switches and their calibration copy M7 are 12 um wide, and the cascode
bias diode was resized so that M1 keeps 0.11 V and M2 0.07 V of margin at ss.
The cascode bleed added for settling keeps the cascode sources up, which
brings the parked common node within 22 mV (tt), 13 mV (ss) and 47 mV (ff) of
the output one. The switch drop is 52 to 61 mV, a little above its 50 mV
target, and the wide switches load the common node, which bears on settling
(see the settling note).

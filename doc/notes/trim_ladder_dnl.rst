=============================================
Note: MOS ladder trim DAC had systematic DNL
=============================================

1. Failure
==========

The first trim DAC that replaced the shared-VBT design was an NMOS R-2R
ladder after Bult and Geelen ("An inherently linear and compact MOST-only
current division technique", IEEE JSSC, 1992), with every gate on one node and
each 2R leg as two unit devices in series. With the leg terminals held at the
trim node and no mismatch, the current path alone showed a DNL of +5.6 LSB at
the 127 to 128 carry at tt, and +2.6 to +6.9 LSB over unit sizes and corners
(scratch simulation of the ladder, the kit's BSIM4 models). The design review
of the changed plan found the same figures and a factor of two in the
mismatch budget at the carry.

2. Cause
========

The ladder divides exactly only for a device whose current is a difference of
one function of the gate-to-source and gate-to-drain voltages. The kit's
BSIM4 cards are source-referenced, with body effect and DIBL that do not
follow that form, so units in series do not add like resistors.

3. Fix
======

The trim DAC is segmented. Seven unary elements and one feed element are
identical stacks at the same gate and drain voltage, and the feed element's
32 LSB are split by counts of one unit device into bits 4 to 0. Every ratio is
a count of equal devices, so the systematic DNL is at most 0.012 LSB at
tt_1v80_27c, ss_1v62_m40c, ff_1v98_85c, ff at 1.62 V and ss at 1.98 V
(scratch DC sweep of every code on the bias block), and 0.006 LSB on the
trim_dac bench at tt_1v80_27c.

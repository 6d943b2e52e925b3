=====================================================
Note: VBP sink worked in triode at ss, 1.62 V, -40 C
=====================================================

1. Failure
==========

With IBIAS taken into an NMOS diode, the first bias mirrored 10 uA into the
drain of the VBP replica diode. At ss_1v62_m40c VBP is 0.10 to 0.13 V, so the
sink worked in triode and the unit current came out 11 % low (30.4 uA of
34.3 uA in the source, scratch operating point), and 2.7 to 3.8 % low at 1.62 V
and 85 C.

2. Cause
========

The source M1 must be a pfet_01v8, whose threshold at ss, -40 C is about
1.17 V, so VBP sits one such VSG below VDDA and only about 0.1 V above VSS.

3. Fix
======

The replica diode closes through an lvt NMOS follower. The precise sink sits
on the replica's drain VBD, one follower VGS above VBP (0.80 V at ss, -40 C),
and a second mirror output pulls the follower down. A 4 pF capacitor on VBD
sets the loop's dominant pole, and the startup bench applies a 10 uA step to
VBP once everything has settled to show the loop's damping. The replica is
seven real M1 fingers at 60 uA, because a finger of another width lies in
another model bin (3 % error). The unit current in the source is then within
-0.9 to +1.9 % of its target over tt, ss and ff and both supply ends (scratch
operating point).

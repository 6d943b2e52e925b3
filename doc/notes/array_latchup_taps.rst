=========================================
Note: source rows too far from a well tap
=========================================

1. Failure
==========

Magic's full rules reported 70 hits of LU.3 (no pdiff 15 um or more from an
n-tap) in the M1 source array. KLayout's deck has no such rule and passed.

2. Cause
========

Each source row holds 16 fingers and two dummies of L = 2.5 um, 50 um of
diffusion in all. The well taps ran only down both sides of the array, so the
middle of every row lay about 25 um from a tap.

3. Fix
======

Every row is split at the array centre by a third tap column, 0.4 um of
spacing either side. The right half moves 1.38 um to the right. The split
lies on the centre line, so each cell's pairs stay point-symmetric, and the
gradient order of the pairs is computed with the shifted finger positions.
No pdiff is now more than about 13 um from a tap.

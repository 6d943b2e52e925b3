==================================================
Note: first DRC run of the array, implant and vias
==================================================

1. Failure
==========

Besides LU.3 (see array_latchup_taps.rst), the first DRC run of the drawn
array reported the hits listed below (signoff run --only drc,lvs,
2026-12-21).

=========== ======= ====== ==================================================
Rule        Tool    Hits   Place
=========== ======= ====== ==================================================
psdm.1      KLayout 128    between the switch and cascode islands of a tile
licon.7     Magic   528    ends of every n-tap strip
m2.2        KLayout 1      VDDA spine, next to a grid VDDA line
met2.2      Magic   17     as above
via2.2      KLayout 1      as above
via2.2      Magic   4      as above
m1.2        KLayout 1      right end of a source row's VDDA rail (second run)
met1.2      Magic   6      as above
=========== ======= ====== ==================================================

2. Cause
========

The islands of M3, M4 and M7 (and of M5, M6 and M8) are 0.27 um apart, the
least diffusion spacing. Each island had its own psdm with 0.125 um of
enclosure, which left slivers of 0.02 um between them. The n-tap strips
enclosed their end licons by 0.06 to 0.10 um, and Magic needs 0.12 um in one
direction. One VDDA rail of the source array met its spine by a via stack
0.35 um from the via2 of a grid VDDA line. Once that stack was dropped, the
rail ended 0.10 um short of the met1 pad of the right well tap.

3. Fix
======

One psdm shape covers each row of islands. The licon columns of the tap
strips keep 0.12 um from the strip ends. A rail whose via stack would land
within 1 um of a grid VDDA via is not stacked at the right end, and every
rail runs on over the right tap. That rail would then have hung on the li of
the tap strips alone, several millivolts of source drop and a few percent of
its row's current, so every rail is now also fed from the left end through a
met2 collector and a met3 jog over the array. Both DRC decks now pass.

===========================================
Note: trim node of M2 missed its trim lane
===========================================

1. Failure
==========

The first LVS run of the drawn array found 298 nets in the layout against 266
in the schematic. Every port TR0 to TR31 lacked the source and the body of
its source cascode M2 (signoff run --only drc,lvs, 2026-12-21).

2. Cause
========

In layout/cell_array.py the tile returned the height of its trim via stack
through a variable that the bleed section below reused for the gate contacts
of M9 and M10. The met4 trim lane and the TR label were therefore drawn from
the wrong height and stopped about 0.9 um short of the stack. Each port then
held only the four M1 fingers of its cell, and M2 with its well tap formed a
net of its own.

3. Fix
======

The lane point has a name of its own (lane_x, lane_y) and is returned
unchanged. LVS now matches 416 devices and 138 ports.

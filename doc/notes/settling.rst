==============================================
Note: full-scale step settles slowly when hot
==============================================

1. Design
=========

Each unit cell is steered by one driver (spice/driver.spice). A master-slave
latch takes T on the rising edge of CLK, and two gate stages drive GP and GN.
Each gate is pulled down by an NMOS stack and pulled up by an NMOS follower,
so the high level is VDDD less one NMOS threshold. PARK forces GP and GN high
and GC low. The clock tree (spice/clock_tree.spice) feeds eight drivers from
each of four leaves.

The settling row requires a full-scale step (code 0 to 31 and back) to settle
to 0.5 LSB within 1.5 ns of the CLK edge at every corner, at -40 C and at
85 C. The clock tree and driver delays are part of that time.

2. Failure
==========

With the drawn array (its extraction now carries the wiring and well
capacitance) and the redesigned bias and trim DACs, the step bench gave the
figures below (signoff sim step, 2026-12-21, runs settle_CORNER).

======================  ============  ============
Corner                  -40 C (ns)    85 C (ns)
======================  ============  ============
tt_1v80_27c             1.72          2.27
ss_1v62_m40c            1.37          2.36
ff_1v98_85c             no value      2.08
======================  ============  ============

The run at ff_1v98_85c, -40 C was killed by the kernel when the machine ran
out of memory, so it gave no figure.

3. Cause
========

The causes were found in a reduced copy of the bench, in which each trim DAC
is replaced by its mid-code current (2.05 uA) and the run ends 4 ns after the
falling step. At tt, 85 C it matched the full bench within 0.03 LSB at every
instant, and it runs in 1.5 minutes.

The slave latch pulls its falling output down fast and lets the rising one
come up through a small PMOS. With the pull-downs gated by the buffers, the
switch turning on started to conduct before the other one was off (GP and GN
crossed at 0.27 V to 0.45 V). The switch turning on draws its channel charge
from COM, and its cascode source must rise from the off level to the on level
(SP from 0.35 V to 0.60 V at tt, 85 C). COM dipped by 70 mV and came back only
through the output cascode, with a time constant of about 0.6 ns at tt, 85 C
and 0.8 ns at ff, 85 C. The off-side cascode source falls by the same amount
and discharges into the other output, which adds a tail of about 0.3 ns.

The follower had no load, so the high level crept for tens of nanoseconds
(1.23 V after 20 ns and 1.47 V at the operating point, tt, 85 C). The charge
fed through M3 and M4 grows with the swing, and it depended on how long the
gate had been high.

4. Fix
======

The changed devices are listed in the table below.

=================  ==========================  =====================================
Device             Size (um)                   Reason
=================  ==========================  =====================================
xgl, xnl (new)     W 0.42, L 8, gate on VDDD   About 7 uA load, so the high level
                                               settles (0.83 V at ss, -40 C to
                                               1.27 V at ff, 85 C)
xgd1, xnd1         W 1.5, gate on Q and QB     Pull-down waits for the slow latch
                   (were W 3 on X and XB)      edge, so the old switch turns off
                                               first
xgd2, xnd2         W 1.5 (was W 3)             Matches xgd1 and xnd1
xlp1, xlp2         W 1 (was W 0.5)             Shorter off time at ss, -40 C
xsa1 to xsb2       W 3 (was W 1.5)             Three times the pair's PMOS, as before
Clock tree         clkinv_8 root and leaves,   Two stages in place of four
                   clkinv_4 for CKR
=================  ==========================  =====================================

During the short time both switches are off, M2 charges COM with the cell
current, which repays about the charge that the switch turning on takes.
Gating the pull-down by the latch node in place of the buffer gives that
order at every corner. With the latch PMOS at W 0.5 um the off time at
ss, -40 C was 0.2 ns and COM overshot by 0.14 V (2.18 ns in the reduced
bench). The pull-downs at W 1.5 um fall more slowly, so the off time grows
with the high level, which is highest at the fast and hot corners, where the
switch draws the most charge. The clock tree delay fell from 0.28 ns to
0.22 ns at tt and from 0.23 ns to 0.18 ns at ff, 85 C.

5. Results
==========

Two attempts were run on the full bench (signoff sim step, 2026-12-21). The
first had every change above except the pull-downs, which were still W 3 um,
and was run at tt only (settle_tt_1v80_27c_a1). The second is the design
above (runs settle_CORNER_a2). The table gives settle_ns.

======================  ==========  ==========  ==========  ==========
Corner                  Before      Before      Second      Second
                        -40 C       85 C        -40 C       85 C
======================  ==========  ==========  ==========  ==========
tt_1v80_27c             1.72        2.27        1.23        1.55
ss_1v62_m40c            1.37        2.36        1.49        1.40
ff_1v98_85c             no value    2.08        1.23        1.78
======================  ==========  ==========  ==========  ==========

The first attempt gave 1.23 ns at -40 C and 1.81 ns at 85 C (tt).

A step run takes 6.5 to 10 minutes for both temperatures, on two ngspice
processes of one thread each, and each process holds about 3 to 4.8 GB. Two
runs at once beside the other benches of the machine have exhausted its
memory more than once.

The gate measures of the step deck (gp_fall_delay, gn_rise_delay and
crossing) count edges from 19 ns, after T has risen. Counted from t = 0 they
could pick an edge of the start-up, as in run h1_sw4_ff, where
gn_rise_delay read -18.2 ns at -40 C. No row judges them.

6. Third attempt, unit cell sizes
=================================

The third attempt changed only the unit cell. The reduced bench of section 3
was rerun from the a2 decks with the extracted widths of the switches
(M3, M4 and M7), the bleeds (M9 and M10) and the output cascodes (M5, M6
and M8) scaled in place, so the wiring capacitance stayed that of the drawn
array. Each candidate's headroom came from cell_op at the three corners.
The table below gives the reduced-bench settle_ns (2026-12-21, folders
build/h1/runs/NAME_CORNER, with a2 in the folders named base) and the
headroom at ss_1v62_m40c, where it is least. Widths are totals in um, and
M2 margin is VSD beyond VDSAT in the output and parked states.

==========  ========  ========  ========  ======  ======  =======  =========  ==========
Candidate   M3, M4,   M9, M10   M5, M6,   ff      tt      ss       M2 margin  Switch
            M7                  M8        85 C    85 C    -40 C    (mV)       drop (mV)
==========  ========  ========  ========  ======  ======  =======  =========  ==========
a2          12        1         4         1.77    1.55    1.45     77 / 64    52
sw5         10        1         4         1.60    --      1.50     66 / 54    62
sw4         8         1         4         1.44    1.24    1.53     52 / 41    75
b3          12        3         4         1.61    --      1.53     59 / 64    48
sw5b2       10        2         4         1.48    --      1.56     58 / 54    59
sw4b3       8         3         4         1.26    --      1.57     36 / 41    69
c3          12        1         6         1.33    --      1.75     117 / 104  67
b3c3        12        3         6         1.23    1.23    1.77     104 / 104  61
==========  ========  ========  ========  ======  ======  =======  =========  ==========

Every change that shortened the settling at 85 C lengthened it at ss, -40 C.
At each transition the switch turning on takes charge from COM, for its
channel and to lift its cascode source from the off level to the on level,
while M2 feeds COM during the time both switches are off. The remainder is
repaid through the output cascode, and COM and SP recover together with a time
constant of 0.5 ns (ss, -40 C) to 0.8 ns (ff, 85 C). At ff, 85 C the charge
taken exceeds what the off time supplies, so COM dips by 16 mV and the output
falls short. At ss, -40 C the gates swing only 0.75 V and both switches are
off for about 0.2 ns, so COM overshoots by 126 mV and the output carries the
excess. Smaller switches, a larger bleed and wider output cascodes, which
lower the common node, all move that balance the same way at every corner, so
they help at 85 C and hurt at -40 C. Runs with a capacitor added on every
cell's node confirmed it. With 10 fF more on each SP the reduced bench gave
1.23 ns at ss, -40 C but 1.93 ns at tt, 85 C and 2.10 ns at ff, 85 C. With 20
fF more on each COM ss, -40 C went from 1.45 ns to 1.55 ns, and 100 fF more on
each trim node left it at 1.45 ns.

The candidate with the smallest worst case, sw4 (switches of W 8 um), was
run on the full bench with its own drawn array (step, 2026-12-21, runs
h1_sw4_tt, h1_sw4_ss and h1_sw4_ff). It moves the miss to ss, -40 C, as
the table below shows, and it leaves M2 only 41 mV beyond VDSAT in the
parked state at ss_1v62_m40c, against 50 mV. It was therefore not applied,
and the unit cell and the drawn array are unchanged.

======================  ==========  ==========
Corner                  -40 C (ns)  85 C (ns)
======================  ==========  ==========
tt_1v80_27c             1.23        1.23
ss_1v62_m40c            1.61        1.23
ff_1v98_85c             1.23        1.38
======================  ==========  ==========

The extracted output impedance of the sw4 array is 516 kohm at
ff_1v98_85c (zout, run h1_sw4_zout), against 388 kohm for the present array.

7. Cell together with the driver
================================

The off time is set in the driver by the latch PMOS xlp1 and xlp2, which
pull up the rising side of Q and QB, so a wider latch PMOS shortens it.
Scratch copies of the driver with xlp1 and xlp2 wider were run in
the reduced bench with the b3c3 cell, which keeps the switches and so M7
unchanged. The results are given below (settle_ns).

==================  ========  ========  ========
Latch PMOS W (um)   ff 85 C   tt 85 C   ss -40 C
==================  ========  ========  ========
1 (present)         1.23      1.23      1.77
1.5                 1.23      --        1.55
1.75                1.34      1.28      1.38
2                   1.43      1.33      1.23
==================  ========  ========  ========

Both latch widths were then run on the full bench with the b3c3 array
(step, 2026-12-21). The runs are h1_b3c3lp_tt, h1_b3c3lp_ss and
h1_b3c3lp_ff for W 1.75 um, and h1_b3c3lp2_tt, h1_b3c3lp2_ss (-40 C),
h1_b3c3lp2_ss85 (85 C) and h1_b3c3lp2_ff for W 2 um. The -40 C process of
the first ss run at W 1.75 um was killed by the kernel when the machine ran
out of memory, so -40 C was run again alone under the same name, and the
85 C figure comes from the first run (kept in build/h1/keep_b3c3lp_ss_85).
The table gives settle_ns.

======================  ==========  ==========  ==========  ==========
Corner                  W 1.75      W 1.75      W 2         W 2
                        -40 C       85 C        -40 C       85 C
======================  ==========  ==========  ==========  ==========
tt_1v80_27c             1.23        1.24        1.23        1.28
ss_1v62_m40c            1.48        1.20        1.40        1.23
ff_1v98_85c             1.23        1.30        1.23        1.33
======================  ==========  ==========  ==========  ==========

Both widths meet the row at every corner and temperature. At ss, -40 C the
full bench settled 0.10 ns (W 1.75 um) and 0.17 ns (W 2 um) later than the
reduced bench, so the reduced bench alone is not enough to judge that point.

The b3c3 cell has M2 at 104 mV beyond VDSAT in both states at
ss_1v62_m40c. Its switch drop is 61 mV, above the 50 mV of the headroom
budget, but the common node sits at 0.85 V against 0.87 V now, because the
wider cascode needs less VSG. Its parked-current error is -0.0003 % to
-0.011 % (cell_op), and M8 leaves saturation by 0.18 V at ff_1v98_85c, as
against 0.17 V now. Its extracted output impedance is 350 kohm at
ff_1v98_85c (zout, run h1_b3c3_zout). The bleeds of W 3 um draw about
0.38 mA more from VDDA for the array (0.7 mW at 1.8 V).

8. Applied design
=================

The b3c3 cell (bleeds of W 3 um, output cascodes and M8 of W 6 um) and the
driver's latch PMOS at W 2 um were applied to the unit cell, the drawn array
and the driver. The same revision gives M8 its gate from GC (note on the
calibration miss at ff_1v98_85c) and adds the n-well sidewalls to the
extracted array, about 21.9 fF on each common node. The full bench on that
array gave the figures below (step, signoff sim at revision 9449b5c, and the same in its CI run,
2026-12-21).

======================  ==========  ==========
Corner                  -40 C (ns)  85 C (ns)
======================  ==========  ==========
tt_1v80_27c             1.23        1.24
ss_1v62_m40c            1.49        1.23
ff_1v98_85c             1.23        1.28
======================  ==========  ==========

The row is met at every corner and temperature. The sidewalls cost about
0.09 ns at ss, -40 C (1.40 ns without them), which is the point with the
least margin, 14 ps. That point is set by the overshoot of COM during the
off time, so a further cut would come from the driver's off time at low
supply and cold, not from the cell.

9. Settling read on the load
============================

Up to this point settle_ns was read on the ammeter currents in front of the
25 ohm and 2 pF loads. That current includes the capacitor's, so it leaves out
the load's own time constant, and it carries the point-to-point alternation
that trapezoidal integration gives a capacitor current. The step bench now
writes the current that each load resistor takes, v(LOADP) / 25 and
v(LOADN) / 25, and settle_ns is read on their difference. The pin reading is
printed beside it as settle_pin_ns, which has no row.

On the load, the design of section 8 settled as given below (step, signoff
sim on the extracted array with its sidewalls, runs diag and diag_CORNERTEMP
of the working tree after revision d390700). The pin reading of the same runs
follows in parentheses.

======================  ==================  ==================
Corner                  -40 C (ns)          85 C (ns)
======================  ==================  ==================
tt_1v80_27c             0.829 (1.230)       1.229 (1.243)
ss_1v62_m40c            1.536 (1.486)       1.231 (1.229)
ff_1v98_85c             0.845 (1.228)       1.331 (1.282)
======================  ==================  ==================

The row was missed at ss_1v62_m40c, -40 C. The pin figures near 1.23 ns at
tt and ff, -40 C were the alternation of the capacitor current, not the
output. On the load the output at ss, -40 C crosses into the band at 0.95 ns,
overshoots to 0.65 LSB beyond its final value and leaves the band for good
only at 1.54 ns. The overshoot is the excess charge of section 6 that M2
puts on COM while both switches are off. At ff, 85 C the output falls short
instead and creeps in from below, with about 1 LSB left at 1.0 ns.

10. Clock tree of standard-threshold inverters
==============================================

The kit's clkinv cells have hvt PMOS devices. At ss_1v62_m40c, -40 C the two
stages took 0.34 ns, and the slow edge at CK0 also lengthened the driver.
The tree is now two stages of hand-written inverters with pfet_01v8 and
nfet_01v8 devices (W 16 and 8 um at the root, 24 and 12 um at each leaf,
6 and 3 um for CKR), with the same estimated wire loads. Its delay fell to
0.18 ns at ss, -40 C, 0.13 to 0.14 ns at tt and 0.11 to 0.12 ns at ff.

Three latch PMOS widths were run with the new tree (step, signoff sim, runs
ckh_CORNERTEMP, lp175_CORNERTEMP and lp225_CORNERTEMP of the working tree
after revision d390700). The table gives settle_ns on the load.

=========================  ==========  ==========  ==========
Case                       W 1.75 um   W 2 um      W 2.25 um
=========================  ==========  ==========  ==========
ss_1v62_m40c, -40 C        1.396       1.242       1.136
ff_1v98_85c, 85 C          1.298       1.328       1.374
=========================  ==========  ==========  ==========

The latch PMOS stays at W 2 um, which gives the smallest worst case. With
the new tree the step settles as given below (runs ckh_CORNERTEMP).

======================  ==================  ==================
Corner                  -40 C (ns)          85 C (ns)
======================  ==================  ==================
tt_1v80_27c             0.728 (1.227)       1.083 (1.229)
ss_1v62_m40c            1.242 (1.276)       1.052 (1.150)
ff_1v98_85c             0.809 (1.230)       1.328 (1.278)
======================  ==================  ==================

The worst case is now ff_1v98_85c, 85 C at 1.328 ns, 0.17 ns inside the
row. At ss_1v62_m40c, -40 C the overshoot peaks near 0.55 LSB, just above
the band, so that point is sensitive to each cell's own switch and driver
(section 11).

11. Settling over mismatch
==========================

Each cell's switch and driver move its own edge, so the step was run over
five mismatch samples at ss_1v62_m40c, -40 C, the point with the largest
overshoot (step, ``signoff sim --samples 5 -j 2`` at revision 2652229, run
folder caldac.sim.step). No sample failed. The table gives the figures on
the load and, in the last column, on the pin.

========  ==========  ==============  ==============  ==============
Sample    settle_ns   settle_rise_ns  settle_fall_ns  settle_pin_ns
========  ==========  ==============  ==============  ==============
1         1.302       1.279           1.302           1.276
2         1.360       0.797           1.360           1.311
3         1.214       1.214           1.206           1.276
4         1.281       0.799           1.281           1.277
5         1.282       1.111           1.282           1.277
========  ==========  ==============  ==============  ==============

The rising step ends either near 0.8 ns or near 1.2 ns, depending on whether
its overshoot peaks inside or just outside the 0.5 LSB band. The worst
sample settles 0.14 ns inside the row. Each step run took 1.6 to 4 minutes on
one core, the ff runs the longest.

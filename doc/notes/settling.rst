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
processes of one thread each, and each process holds about 4.8 GB. Two runs
at once beside the other benches of the machine have exhausted its memory.

6. Still open
=============

The row is still missed at 85 C, at tt (1.55 ns) and at ff (1.78 ns), and
ss, -40 C meets it with almost no margin (1.49 ns, on the falling step). What
is left is the recovery of COM and SP through the output cascode, which no
timing of the gates can remove at every corner, since the charge to repay
changes more with temperature than the off time does. Less charge on COM and
SP is needed, and that lies in the cell. In the reduced bench, switches of
W 8 um (M3, M4 and M7) brought ff, 85 C from 1.88 ns to 1.58 ns with the
first attempt's driver, but they raise the switch drop at ss, -40 C well above
50 mV. A larger cascode bleed would keep the off-side cascode source nearer
its on level.

The bench reads the output current through the ammeter in front of the 25 ohm
and 2 pF load, so it includes the current of the capacitor. With trapezoidal
integration at the 50 ps largest step this current alternates by about
1.4 LSB from point to point (ff, 85 C, 0.9 ns to 1.2 ns after the edge) until
an edge forces shorter steps. The last point outside the band can therefore
fall on such an alternation.

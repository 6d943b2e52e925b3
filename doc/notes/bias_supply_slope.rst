==============================================
Note: unit current followed VDDA by 5 %/V
==============================================

1. Failure
==========

The unit current rose with VDDA by about 5 %/V at every corner. Between
1.62 V and 1.98 V it went from 32.18 to 32.78 uA at tt_1v80_27c, 32.07 to
32.74 uA at ss_1v62_m40c and 32.31 to 32.90 uA at ff_1v98_85c, while the
IBIAS pin stayed within 1 mV (cell_op with the supply passes described
below, signoff sim --schematic, bias of revision d390700). At ff_1v98_85c
the unit current sat 2.0 % above 1 mA / 31, which took most of the
0.275 LSB of conversion error that the whole bench read at that corner.

2. Cause
========

The replica's sink xnp drained into VBD, which lies one follower VGS above
VBP and so follows VDDA one for one (0.74 V at 1.62 V, 1.16 V at 1.98 V, tt).
The input diode beside it sits at the pin voltage. The sink's channel-length
modulation moved the 60 uA that the VBP loop copies by 4.1 %/V with the
IBIAS source held at a fixed supply. The benches' PMOS source of IBIAS added
0.6 to 0.7 %/V, because its copy transistor takes VDDA less the pin voltage
as VSD while its diode does not.

3. Fix
======

The input diode xnd and the replica's sink xnp each sit under an lvt
cascode (xndc, and six copies of it in xnpc). Both cascodes share the gate
VCN, a long lvt diode fed with 5 uA from VBA, so the two diode drains ND and
NS sit at the same voltage (0.36 V at ss, 0.42 V at tt and 0.47 V at ff)
whatever VDDA does. The sink keeps 0.20 V beyond VDSAT at ss_1v62_m40c, and
its cascode 0.18 V at ff and 1.62 V. A shift of VCN moves both drains alike.
The pin voltage is unchanged (0.74 V at tt, 0.79 V at ss, 0.70 V at ff).
The branch adds 9 uW.

cell_op now repeats its operating point at 1.62 V and 1.98 V, once with the
IBIAS source on VDDA as in the other benches and once with the source held
at 1.8 V, and prints both slopes and their difference (source_share_pct_v).

4. Results
==========

The table below compares the unit current of a cell steered to IOUTP before
and after the fix (cell_op of revision bb9b9f7 with the bias of d390700 and
of 06798cb, signoff sim --schematic, 3 to 5 s a run). The held slope is the
bias block's own.

=============  =========  ===========  ===========  ==========  ===========
Corner         Revision   1.62 V (uA)  1.98 V (uA)  Slope %/V   Held %/V
=============  =========  ===========  ===========  ==========  ===========
tt_1v80_27c    d390700    32.179       32.782       5.16        4.52
tt_1v80_27c    06798cb    32.174       32.307       1.15        0.49
ss_1v62_m40c   d390700    32.068       32.740       5.82        5.24
ss_1v62_m40c   06798cb    32.162       32.295       1.15        0.56
ff_1v98_85c    d390700    32.309       32.897       4.96        4.29
ff_1v98_85c    06798cb    32.225       32.379       1.32        0.63
=============  =========  ===========  ===========  ==========  ===========

At each corner's own supply the gain error against 1 mA / 31 is +0.004 %
(tt), -0.30 % (ss) and +0.37 % (ff), against +0.78 %, -0.59 % and +1.98 %
before. The benches' IBIAS source accounts for 0.59 to 0.69 %/V of the
slope.

The whole DAC at ff_1v98_85c, on the extracted array, now reads an error of
0.045 LSB against 0.5 LSB, a fitted gain of 1.0029 and 7.21 mW (whole,
signoff sim, revision 06798cb, 846 s). The error follows the signal, so it
is what remains of the gain error. The model_agreement row printed no value,
because the model is not built.

The remaining 0.5 to 0.6 %/V of the bias block comes from the cells' own
source cascode M2 (lvt, L 0.5 um). Its drain is the common node, which does
not move with VDDA, while the drain of the replica's copy xmr2 is VBD, which
does. The drain-induced shift of M2's VSG then gives the cell's M1 about
25 mV more VSD at 1.98 V than the replica's (tt). Two ways of lowering VBD
were tried and not kept. A follower xmf of twice the width gave held slopes
of 0.46, 0.55 and 0.54 %/V (tt, ss, ff). The same follower at half the
current gave 0.44, 0.55 and 0.48 %/V, but start-up then took 2.00 us at
ss_1v62_m40c and the kick rang by 0.4 %.

The VBP loop still settles without ringing after the 10 uA kick of the
startup bench (0.004 % at tt, 0 at ss, 0.01 % at ff), and start-up takes
1.66 us (tt), 1.89 us (ss) and 1.28 us (ff) against 2 us (startup, signoff
sim --schematic, revision 06798cb). At the supply crossings it takes 1.77 us
at ff_1v98_85c with 1.62 V and 1.40 us at ss_1v62_m40c with 1.98 V (the same
with --at vdd, revision 52131ea, 21 and 23 s).

5. Start-up final values
========================

The startup bench used to read the final values at 3.9 us, 3.7 us after the
ramp. A tail slower than that, like the 6 to 8.6 us of the first trim DAC
bias, would have entered the band early and read as settled. The bench now
takes the final values from an operating point of the same circuit with the
supplies and IBIAS at their DC values. It prints unit_left_pct and
trim_left_pct, the distance at 3.9 us from those values in percent of the
unit current, and a current still outside the band there makes settle_us
the whole window. The operating point adds about 4 s to the bench (21 to
23 s a corner).

A 20 us copy of the bench, outside CI, checked the operating point against
a run long enough for any node. The values at 3.9 us, 10 us and 18.9 us agree
with it within 0.0002 % of the unit current at every corner (startup20, a
scratch copy of startup with the kick at 19 us, signoff sim --schematic,
revision 06798cb, 46 to 50 s a run).

A second scratch copy let IBIAS creep by its last 0.3 % over 50 us after
the ramp. Read against its value at 3.9 us, as before, the unit current
settled at 1.61 us. Against the operating point it was still 0.28 % of I_u
away at 3.9 us, and settle_us read the whole window, 3.7 us (startup_tail,
unit current only, signoff sim --schematic at tt_1v80_27c, revision
19cf2dd, 22 s). With a creep of 1 % over 20 us the mid-code trim current
never entered its band, so t_trim found no crossing and signoff voided the
run, which fails the row as well.

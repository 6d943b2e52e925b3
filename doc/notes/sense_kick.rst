=================================================
Note: comparator clock kick on the sense nodes
=================================================

1. Failure
==========

The calibration budget did not close at ff_1v98_85c. The noiseless calib
bench read up to 0.19 % there (CI run of revision 7ac4177), and the decision
noise added 0.125 % at 3 sigma (noise, estimate from .noise), about 0.31 %
in all against the 0.25 % trim_error row. The note on the calibration miss
at ff_1v98_85c had already traced one error to the comparator clock, whose
kick reaches both sense nodes. The 182 fF capacitor on CALB balances the
two buses at tt alone, and bus_cap gives CALA minus CALB of -25 fF at ss and
+24 fF at ff, so a kick that lands on both nodes alike still splits with the
bus capacitance, and the swap cannot cancel it.

2. Cause
========

A copy of the comparator bench with equal stand-in currents, CALA and CALB
loaded to equal capacitance and then CALA moved by 50 fF either way, and
one decision of three firings repeated (signoff sim of a scratch
configuration, run kickbase) showed the path. Every rising edge of CMPCLK
lifted the preamp outputs by 88 mV (tt), 40 mV (ss) and 130 mV (ff) in
common mode, and both sense nodes followed by 14.9, 5.0 and 27.5 mV. That
is a fifth of the output step, far more than the gate to drain overlap of
the input pair passes.

The input pair had its wells on TAIL. The drains of the pair are 23 um^2
junctions into those wells, so an output step moved the well and the tail,
and the gate to body and gate to source capacitance of the 120 um^2 gates
carried the step into both sense nodes. The sense nodes then recovered
through the sense resistors, and before the second and third firings SA
minus SB still held a part that followed the bus capacitance. On the
extracted array with the comparator attached (bus_cap) the kick was 37 mV
(tt), 15 mV (ss) and 64 mV (ff) peak to peak, and its share before the third
firing was +0.005 % at ss and -0.016 % at ff, of the same sign in both SWAP
states.

The pair also sat close to triode at ff, where the tail was only 0.24 V above
the outputs, so the preamp gain fell to 11.8 against 20.8 at tt. In the
comparator bench the ff decisions at 0.05 % of I_u came out wrong in 5 of
12 decisions, and 2 of 12 at tt.

The noise estimate at ff missed its 0.10 % budget line (0.125 %). The bleed
sinks, built from W 4 um, L 4 um units in moderate inversion, gave more
output noise than the input pair.

3. Fix
======

The changed devices of the preamp are listed in the table below.

==================  ============================  ==================================
Device              Change                        Reason
==================  ============================  ==================================
xmp, xmn            Wells on VDDA (were on TAIL)  The kick no longer reaches the
                                                  gates through the wells, and body
                                                  effect lifts the tail by 0.14
                                                  to 0.22 V, out of triode at ff
xbd, xsp, xsn       Units W 1 um, L 12 um (were   Strong inversion, about half the
                    W 4 um, L 4 um), same counts  gm and noise per uA
==================  ============================  ==================================

In the stand-in bench the tail now sits at 1.01 V (tt), 1.17 V (ss) and
0.85 V (ff). At ss the tail sources keep 0.45 V across them against a VDSAT
of 0.19 V, and at ff the pair keeps 0.44 V. The bleed sinks have a VDSAT of
0.25 V (ss) to 0.33 V (ff) against an output level of 0.46 V and 0.41 V.
Units of L 16 um gave 0.092 % of noise at ff but slowed the chain to 14.8 ns
there, and units of L 8 um gave 0.105 %, so L 12 um was kept. The 182 fF
capacitor on CALB stays, so the buses still load the sense nodes alike at tt.

4. Results
==========

The table below gives the kick at the sense nodes, first in the scratch
copy of the comparator bench (rising edge, and the change of SA minus SB
before the third firing between CALA 50 fF up and 50 fF down, run kickbase
before and kick after), then on the extracted array (peak to peak over one
decision, and the share of the CALA side minus the CALB side before the
third firing with SWAP low, bus_cap). Both were run with signoff sim, the
runs after on revision e77eed6 of the balance branch, on 2026-12-21 and
2026-12-22.

=============================================  ============  ============  ============
Figure                                         tt_1v80_27c   ss_1v62_m40c  ff_1v98_85c
=============================================  ============  ============  ============
Stand-in, kick (mV), before                    14.9          5.0           27.5
Stand-in, kick (mV), after                     0.61          0.26          0.97
Stand-in, +50 fF less -50 fF (%), before       -0.041        -0.012        -0.021
Stand-in, +50 fF less -50 fF (%), after        0.005         0.002         0.006
bus_cap, kick peak to peak (mV), before        36.9          14.5          64.2
bus_cap, kick peak to peak (mV), after         1.08          0.48          1.79
bus_cap, third firing share (%), before        0.000         0.005         -0.016
bus_cap, third firing share (%), after         0.000         -0.001        0.001
=============================================  ============  ============  ============

The comparator bench (signoff sim comparator, the bench as it stands on the
balance branch) gave the figures below before and after. At the crossings of
the ranges (ff at 1.62 V and 85 C, ss at 1.98 V and -40 C, ss with resistors
and capacitors low, ff with them high) it gave no wrong decision and a preamp
gain of 17.4 to 29.0, and the noise bench 0.070 % to 0.098 %.

=============================================  ============  ============  ============
Figure                                         tt_1v80_27c   ss_1v62_m40c  ff_1v98_85c
=============================================  ============  ============  ============
Preamp gain, before                            20.8          25.9          11.8
Preamp gain, after                             23.2          28.4          18.1
Chain time constant (ns), before               15.5          17.1          9.6
Chain time constant (ns), after                13.7          14.8          12.5
Sense time constant (ns), before               5.58          6.13          5.24
Sense time constant (ns), after                4.80          5.53          4.29
Decisions wrong of 12, before                  2             0             5
Decisions wrong of 12, after                   0             0             0
Decision time (ns), after                      0.49          0.75          0.40
=============================================  ============  ============  ============

The 3-sigma decision noise after majority and passes (noise, estimate from
.noise) moved from 0.090 % to 0.083 % at tt, from 0.071 % to 0.069 % at ss
and from 0.125 % to 0.099 % at ff.

The table below gives trim_error_pct, the largest error of the four cells of
a sample against the reference (calib, signoff sim --samples 2, extracted
array, 2026-12-21 and 2026-12-22). The runs after are of revision e77eed6,
and the runs before used the preamp of the branch's base revision through a
scratch configuration.

==========================  =============  =============  =============
Version                     tt_1v80_27c    ss_1v62_m40c   ff_1v98_85c
==========================  =============  =============  =============
Before                      0.086, 0.119   0.143, 0.061   0.106, 0.190
After                       0.087, 0.120   0.143, 0.074   0.091, 0.109
==========================  =============  =============  =============

The change moved ff_1v98_85c alone, and tt_1v80_27c and ss_1v62_m40c stay
within 0.013 %. The bus-following share of the kick was only 0.016 % at ff
before the change, so most of the gain there comes from the comparator
deciding small inputs right again (section 2), which the well change also
restored.

In sample 1 at ss_1v62_m40c cell 0 ends 0.143 % below the reference in
both versions, with the same trim code (133), so that residual does not come
from the kick. Each sample ran for 6.8 to 7.8 minutes, two at a time on one
thread each.

5. Budget
=========

The table below adds the largest noiseless figure of section 4 and the
3-sigma decision noise at each corner.

======================  ==============  ==============  ==============
Corner                  Noiseless (%)   Noise, 3 sigma  Sum (%)
                                        (%)
======================  ==============  ==============  ==============
tt_1v80_27c             0.120           0.083           0.203
ss_1v62_m40c            0.143           0.069           0.212
ff_1v98_85c             0.109           0.099           0.208
======================  ==============  ==============  ==============

Every sum is below the 0.25 % row, but the noiseless figures come from two
samples a corner, against five in CI.

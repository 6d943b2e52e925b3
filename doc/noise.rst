.. ==============================================================================
.. noise.rst : noise of one comparator decision
.. ==============================================================================

==========================
Comparator decision noise
==========================

1. Design
=========

During a decision the cell under test is parked (GP and GN high, GC low) and
sends its current through M7 and M8 into CALA, and the parked reference cell
sends its current into CALB. Both trim DACs sit at mid code. With SWAP low, R1
and R2 (res_high_po, about 10 kohm) turn the two currents into the sense
voltages SA and SB, the preamplifier amplifies SA minus SB, and the StrongARM
samples the preamp output on each rising edge of CMPCLK. Three firings, 10 ns
apart, make one decision by majority, and the two passes of the search are
averaged by the trim register.

One firing sees the noise of the sense resistors filtered by the sense node
capacitance (kT/C), the channel noise of M1 in both cells, the preamplifier's
own noise, and small terms from the cascodes, the bias and the trim DACs. The
bias block's noise on VBP and VBC is common to both cells and largely cancels
in SA minus SB.

2. Results
==========

The figures below are estimates from .noise on the schematic, with the
preamplifier's input pair wells on VDDA and its bleed sinks built from
W 1 um, L 12 um units. The current-equivalent is the input-referred voltage
divided by the sense resistance and by I_u = 32.26 uA, for one firing at one
sigma.

=============================================  ============  ============  ============
Figure                                         tt_1v80_27c   ss_1v62_m40c  ff_1v98_85c
=============================================  ============  ============  ============
Sense resistance (kohm)                        10.02         11.02         8.87
Preamp gain at 1 kHz                           23.0          27.8          18.1
Sense node bandwidth (MHz)                     43.8          42.3          44.8
Sense to preamp output bandwidth (MHz)         10.5          9.6           11.6
Input-referred noise, one firing (uV rms)      139.2         124.5         149.3
One firing, one sigma (% of I_u)               0.043         0.035         0.052
Sense resistors and kT/C (% of I_u)            0.021         0.017         0.025
M1 of both cells (% of I_u)                    0.022         0.019         0.025
Preamplifier (% of I_u)                        0.022         0.015         0.030
Other devices (% of I_u)                       0.022         0.019         0.024
After majority and two passes, 3 sigma (%)     0.083         0.069         0.099
=============================================  ============  ============  ============

The contributions add in quadrature to the one-firing figure. The bleed sinks
(xsp, xsn) were W 4 um, L 4 um units in moderate inversion, and gave more
output noise than the input pair. In strong inversion they carry the same
current with about half the gm, which cut the preamplifier term at ff from
0.052 % to 0.030 %. The well change raised the gain at ff from 12.2 to 18.1,
because the pair had been close to triode there (note "Comparator clock kick
on the sense nodes"). Together the two changes
moved the 3-sigma figure from 0.090 %, 0.071 % and 0.125 % to the values in
the table at tt, ss and ff. The tail and bleed bias are common mode and
cancel.

Each figure was printed by the noise testbench through the project's sign-off
command, from the project root, on the balance branch on 2026-12-21:

| ``signoff sim signoff/caldac.toml noise --corner tt_1v80_27c``
| ``signoff sim signoff/caldac.toml noise --corner ss_1v62_m40c``
| ``signoff sim signoff/caldac.toml noise --corner ff_1v98_85c``

3. Majority and passes
======================

Firings 10 ns apart are not independent, because the preamp output limits the
chain to 10 to 12 MHz. The testbench takes the autocorrelation of the output
noise from its spectrum (trapezoids over the .noise sweep) at 10 ns, 20 ns and
640 ns, the last being the distance between the same decision in the two
passes (8 calibration clocks).

The majority of three firings has, at the threshold, a slope of phi(0)/sigma
times the sum over the firings of the chance that the other two split. That
chance is 1/2 - asin(r)/pi, with r the correlation of the other two given the
firing at threshold. Independent firings give a sum of 1.5, so the decision
acts as one firing with 2/3 of the sigma. The sum was checked against a
Monte Carlo draw of four million triples at the tt correlations (1.146 against
1.148).

The passes are averaged, which multiplies the sigma by sqrt((1 + rho)/2) with
rho the correlation at 640 ns. Taking rho as positive for every source is the
worse case, because chopping cancels the slow part of the preamp and resistor
noise and keeps only that of the cells.

The arithmetic at each corner is given below.

=============================================  ============  ============  ============
Step                                           tt_1v80_27c   ss_1v62_m40c  ff_1v98_85c
=============================================  ============  ============  ============
One firing, one sigma (% of I_u)               0.0431        0.0350        0.0522
Correlation at 10 ns and 20 ns                 0.61, 0.31    0.66, 0.36    0.56, 0.27
Majority sum (1.5 if independent)              1.153         1.132         1.176
Majority, one sigma (%)                        0.0373        0.0309        0.0444
Correlation at 640 ns                          0.096         0.095         0.097
Pass factor sqrt((1 + rho)/2)                  0.740         0.740         0.741
Two passes, one sigma (%)                      0.0276        0.0229        0.0329
Three sigma (%)                                0.083         0.069         0.099
=============================================  ============  ============  ============

The calibration budget allows 0.10 % for this line at ff_1v98_85c, and the
estimate meets it by 0.001 %. Had the firings been independent, ff_1v98_85c
would give 3 x 0.0522 x (2/3) / sqrt(2) = 0.074 %. The correlation of the
firings costs the difference.

4. Method
=========

The testbench benches/noise.sp contains the bias block (IBIAS at 10 uA through
50 Mohm), the gate loads of the other 30 cells on VBP and VBC, the unit cell
and the reference cell parked into CALA and CALB with their trim DACs at code
128, the sense block with SWAP low, the preamp, and the StrongARM with its
clock low as the preamp's load. Parked gate levels and the unit's trim code are
fed through 1 kohm. Each cell output carries 25 ohm and 2 pF.

A current probe into SA (0 A at DC, 1 A in AC) gives the sense resistance and
the preamp gain at 1 kHz, and serves as the .noise input. The output is
v(PP, PN), swept from 1 kHz to 10 GHz at 20 points a decade with one summary
point, and the integral over that band is the noise of one firing. It is
referred to the sense nodes through the gain at 1 kHz and to I_u through the
sense resistance.

.noise runs with the default sparse solver, because KLU breaks it. The
testbench stops with an error if the sense resistors make no noise, because a
noiseless res_high_po would drop the kT/C term silently. With the models that
sign-off loads, res_high_po noise appears in the summary at every corner.

5. Limits
=========

The estimate leaves the following out:

* The StrongARM's own noise and its kickback onto the preamp output.
* Noise below 1 kHz. One cell's search lasts about 1.3 us, so slower noise
  acts as a drift of the cell current.
* Noise in transient. ngspice's devices are silent there, so the comparator
  decisions in the calib testbench are noiseless, and the model must add this
  noise to its own calibration.
* The sampling aperture of the StrongARM, taken as instantaneous.

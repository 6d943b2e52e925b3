=================================================
Note: calibration misses at ff_1v98_85c
=================================================

1. Failure
==========

With the segmented trim DAC and the new bias, calib meets the trim_error row
at tt_1v80_27c (0.12 to 0.21 %) and ss_1v62_m40c (0.05 to 0.13 %), but at
ff_1v98_85c the calibrated cells end 0.59 to 0.96 % from the reference against
0.25 % (calib, five mismatch samples a corner, CI run of a clean clone of
revision 5637c04). No pass ended at an end of the trim range, and every search
took 68.06 calibration clocks.

Within one sample the four calibrated cells agree with each other to about
0.1 %, but all of them sit on the same side of the reference by about the
same amount: -0.85 to -0.96 % in sample 1 and -0.49 to -0.61 % in sample 3.
In a scratch copy with both sense resistors halved, two samples ended -1.4 to
-2.0 % from the reference, so the error is a voltage at the comparator input
that the swap does not cancel.

2. Cause
========

Leakage was ruled out first. One cell in the output state, with its CAL pin
held at the sense level, passes about 1 pA into it at every corner (DC bench,
signoff sim, run leak), so the 30 idle calibration paths on CALA add about
30 pA.

A copy of the calib bench that also wrote the sense nodes, the preamp
outputs and the trim code (ff_1v98_85c, samples 1 and 2, run calibdiag) shows
the mechanism. Every edge of the comparator clock lifts the preamp outputs
by about 130 mV in common mode, and the preamp's input pair couples that
into both sense nodes. The nodes differ in capacitance, so the same charge
moved SA by 6 mV and SB by 16 mV at the rising edge (pass 0) and back at the
falling edge. The second and third firings of each decision come 5 ns after
a falling edge, before the difference has decayed, and they outvote the
first. The disturbance follows the buses, not the comparator, so it enters
both passes with the same sign and the swap cannot remove it.

An AC bench of the extracted array in the search state (one unit and the
reference parked, the others in the output state, run ccal) gave the bus
capacitances below.

======================  ==============  ==============
Corner                  CALA (fF)       CALB (fF)
======================  ==============  ==============
tt_1v80_27c             614             26
ss_1v62_m40c            168             13
ff_1v98_85c             867             57
======================  ==============  ==============

The CALA bus grows at the fast, hot corner because in each of the 30 idle
cells M8 had its gate on VSS and both its drain and its source near the
sense level (about 0.33 V). That is near the threshold of an lvt device,
so each idle M8 conducted weakly and showed the capacitance of its source
node SC and its own channel on CALA.

3. Fix
======

Two changes were made.

- M8 takes its gate from GC, with M7, in place of VSS. A parked cell has GC
  low, so its M8 works exactly as before. An idle cell has GC high, so M8 is
  off and SC is hidden from the bus. The array script routes each M8 gate to
  the cell's GC over a new met2 track. On the array with that change alone
  CALA carried 183 fF (tt), 168 fF (ss) and 216 fF (ff), and CALB 27, 13 and
  59 fF (run ccal on the changed array).
- The bus difference is mostly wiring and drain junction and hardly moves
  with the corner, so a MIM capacitor on CALB in the sense block balances the
  two buses. With the output cascodes and M8 later widened to 6 um (settling
  note) the difference became 181 to 184 fF, and the capacitor is 182 fF. The
  bus_cap bench, which keeps this measurement with the sense block attached,
  gives 273 and 272 fF (tt), 247 and 272 fF (ss), and 307 and 283 fF (ff) on
  CALA and CALB (signoff sim at revision 9449b5c).

4. Results
==========

The table below gives trim_error_pct, the largest error of the four cells
of a sample against the reference, for each version (calib, signoff sim
--samples 2, 2026-12-21).

==========================  =============  =============  =============
Version (run)               tt_1v80_27c    ss_1v62_m40c   ff_1v98_85c
==========================  =============  =============  =============
Before (calibdiag)          --             --             0.96, 0.59
M8 gate on GC (m8g)         --             --             0.19, 0.15
Gate and 156 fF (m8gx)      --             --             0.11, 0.08
Final design (calib)        0.07, 0.07     0.07, 0.11     0.12, 0.05
==========================  =============  =============  =============

The run before the fix and the last row used the extracted array, the m8g
run the schematic array, and the m8gx run the extracted array with the gate
change, a 156 fF capacitor on CALB and no sidewalls.

In the last row the tt and ss runs still had a 156 fF balance capacitor, and
the ff run the final 182 fF. In the run before the fix the four cells of a sample
sat 0.4 to 0.96 % below the reference, and after it their errors take both
signs.

The CI run of a clean clone of revision 9449b5c, five samples a corner, gave
0.07 to 0.12 % (tt), 0.07 to 0.15 % (ss) and 0.04 to 0.16 % (ff), so the
row is met at every corner. From revision 7ac4177 the calib bench decodes the
trim codes in the FSM image, which changes the mismatch draws of the devices
after the decoders, so each sample became a new mismatch case (calibration
timing note, section 5). Its CI run gave 0.05 to 0.13 % (tt), 0.06 to 0.18 %
(ss) and 0.04 to 0.19 % (ff).

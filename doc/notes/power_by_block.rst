===============================================
Note: power exceeded the budget of the plan
===============================================

1. Failure
==========

The whole bench read 6.17 mW at tt_1v80_27c on the drawn revision, against
the 5.68 mW of the power budget in the architecture (section on budgets).
That is inside the 8 mW of the specification, but the budget did not say
where the power went, and two items were not in it at all.

2. Cause
========

Each trim DAC runs its local mirror at 17.1 uA so that VG settles within
the start-up time, and every cell carries two cascode bleeds of 9.8 uA for
settling. Neither was budgeted. The budget also listed the cells at I_u
alone, while each M1 carries the mid-code trim current as well.

3. Measurement
==============

The power bench splits the whole bench's figure by block. It holds the bias,
the cell array, the 32 trim DACs at mid code, the 32 drivers, the clock
tree and the input registers with the decoder, each on its own supply, and
converts the first 120 ns of the whole bench's stream (make stimuli) into
the 25 ohm and 2 pF loads. The currents are averaged from 20 ns to 120 ns,
40 clock periods in which the code changes by one step a sample on average,
as over the whole stream.

The comparator is measured apart in comparator_power, once with CMPCLK held
low and no cell parked (after calibration), and once clocked at 100 MHz with
two parked cell stand-ins 0.1 % apart (while calibrating). Both copies were
first part of the power bench, where a 60 ns run with them passed signoff's
30-minute time-out at a 50 ps largest step and was stopped after 11.6
minutes at 200 ps. The same bench without them ran 50 ns in 98 s. Alone in
comparator_power they take 2 s.

The FSM is not in either bench, because its d_cosim instance draws no
supply current, and the trim decoders are left out as static logic.

4. Results
==========

The table below lists each block against its budget line (power and
comparator_power, signoff sim at tt_1v80_27c, revision 61dba89, 240 s and
2 s).

==============================================  ===========  ============
Block                                           Budget (mW)  Measured (mW)
==============================================  ===========  ============
Cell array: 32 sources, bleeds and trim sink    1.86         3.105
Trim DACs: local mirrors and dump current       0.12         1.120
Bias                                            0.15         0.261
32 drivers at 400 MS/s                          1.50         0.577
Clock tree                                      1.00         0.905
Input registers and decoder                     1.00         0.097
cal_fsm behind its closed clock gate            0.05         not measured
Comparator, CMPCLK stopped                      0            0.054
Total                                           5.68         6.119
==============================================  ===========  ============

The cell array draws 53.9 uA a cell. Of that, 32.26 uA is the unit current
(1.858 mW for 32 cells), 19.6 uA the two bleeds (1.129 mW) and 2.05 uA the
mid-code trim current that M1 carries into the trim DAC (0.118 mW). Each
trim DAC draws 19.4 uA from VDDA, 17.3 uA of it in the local mirror
(0.99 mW for 32) and 2.06 uA in the elements dumped to VDDA at mid code.
The bias draws 145 uA: 60 uA in the VBP replica, 60 uA in its follower,
10 uA each for VBC and VBA, and 5 uA for the cascode gate VCN. Between
clock edges the drivers draw 0.22 mA (0.40 mW), the 7 uA load of each
output follower, so switching at 400 MS/s adds only 0.18 mW.

The clocked comparator takes 0.072 mW, and CMP kept one value over all
eight decisions. The total of 6.12 mW agrees with the 6.17 mW of the whole
bench, which also holds the FSM, the trim decoders and the bench's IBIAS
source. A whole run at ff_1v98_85c after the bias change read 7.21 mW
(whole, signoff sim, revision 06798cb, 846 s).

5. Trim mirror current
======================

Halving the local mirror (one M1 finger into an MD of half the width, the
same VG) would save 0.49 mW, but start-up then took 1.83 us (tt), 2.04 us
(ss) and 1.43 us (ff) against 2 us (startup, signoff sim --schematic), so the
mirror stays at 17.1 uA.

6. Clock tree of standard-threshold inverters
=============================================

The clock tree was later rebuilt from hand-written standard-threshold
inverters for settling (settling note, section 10). With it the power bench
gives 1.135 mW for the tree, 0.135 mW over its budget line, 0.567 mW for the
drivers and 6.28 mW in all, the other blocks within 0.001 mW of the table
above (power, signoff sim at tt_1v80_27c, revision 947ffde, 284 s).

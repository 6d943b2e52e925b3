=====================================================
Note: the search decided on an unsettled preamplifier
=====================================================

1. Failure
==========

The search took seven binary decisions a pass, each the majority of three
firings 40, 50 and 60 ns after the trial code changed. The comparator bench
was given cases in which one trial's difference is held for 120 ns and then
steps to the next trial's, firing as the FSM fired (signoff sim of
comparator, schematic, working copy before revision bab7e3d). When the
difference stepped from 31 search steps to one step of the other sign, the
decision was wrong in every case at ss_1v62_m40c and tt_1v80_27c, with SWAP
low and high. The table below counts the wrong firings and decisions of those
four cases and of sixteen cases that end two to nine steps from balance.

==============  ===================  ===================  =================
Corner          32-step cases,       Other cases,         Half-step cases,
                firings / decisions  firings / decisions  decisions
==============  ===================  ===================  =================
tt_1v80_27c     10 of 12 / 4 of 4    0 of 48 / 0 of 16    2 of 12
ss_1v62_m40c    12 of 12 / 4 of 4    0 of 48 / 0 of 16    0 of 12
ff_1v98_85c     7 of 12 / 2 of 4     8 of 48 / 4 of 16    5 of 12
==============  ===================  ===================  =================

A binary search cannot take such a decision back, and the swap does not cancel
it because the residue pulls the same way in both passes. A search that meets
the case ends two to three steps (0.2 to 0.3 % of I_u) from balance.

2. Cause
========

At ss_1v62_m40c the preamplifier output read 284 mV at the end of the 31-step
hold, 9.2 mV a step. After the step to -1 it read +38.4 mV at 40 ns,
+16.6 mV at 50 ns, +5.4 mV at 60 ns and -1.3 mV at 70 ns, which is 16 %, 8.8 %,
4.9 % and 2.7 % of the step. The chain time constant is 17.1 ns there, so the
majority, set by the middle firing, still carries about a tenth of the
previous difference.

The wrong decisions at ff_1v98_85c have a second cause. With +3 steps held
and no trial change, the preamplifier read +10.2 mV before the first firing
and -1.4 mV before the second, 10 ns later, so the firings gave 1, 0 and 0.
The latch's reset kicks the preamplifier outputs by about 11 mV, three search
steps at the ff gain of 11.8, and 10 ns is one chain time constant (9.6 ns)
there.

3. First fix, rejected
======================

Revisions bab7e3d to 0cf9aa7 took eight decisions a pass on trial steps of
32, 12, 8, 5, 3, 2 and 1, which take back a wrong decision at the second,
third or fourth position while its trial lies within 8, 4 or 2 steps of
balance, with firings 30, 50 and 70 ns after each step. The comparator bench
then decided every case right that ends one step outside that slack, at
every corner. In calib (``signoff sim --samples 2 -j 2``), tt_1v80_27c gave
trim_error_pct 0.087 and 0.183 % and ss_1v62_m40c 0.144 and 0.266 %, where
revision d390700 gives 0.143 and 0.061 % at ss on the same two samples. A copy
of calib that wrote the comparator nodes (ss, sample 2) showed why. The
additions of 5, 3 and 2 carry through several bits, and at the sixth decision
of cell 1 the trim code went from 94 to 100, across a boundary of the trim
DAC's upper segment. The sense difference jumped by 10.7 mV against a
settled change of 1.9 mV, and the preamplifier still read +3.1 mV at 50 ns
against about -18 mV settled. The decision was wrong with no slack left, and
the cell ended 3 steps low. A binary search changes only the decided bit and
the next one, and reaches the upper segment only in its first three
decisions.

4. Fix
======

The search is binary again, with seven decisions a pass. The trials that
follow the 32 and 16 steps are held for one more slot without firing, so
those decisions come 120 to 150 ns after the step, and the firings come 40,
55 and 70 ns after every step. The middle firing at 55 ns carries about 7 %
of the previous difference at ss, which turns a decision only within 0.6
steps of balance after the 8 step, and the 15 ns between firings lets the
reset kick decay for one and a half chain time constants at ff. A cell takes
20 calibration clocks (one park settle, seven decisions and two held slots
a pass), so the transistor bench finishes in 84 clocks and the 31 cells in
624, against 160 and 4096.

5. Results
==========

The comparator bench of revision a62cab0 fires at 40, 55 and 70 ns. Its
relied-on cases are those the FSM meets, each ending one step from balance:
the 32 and 16 steps with the held slot, and the 8, 4 and 2 steps at once,
with SWAP low and high. The largest cases step by 32 and fire at once, as
the former FSM did. The table below gives its figures (signoff sim of
comparator, schematic).

==============  =====================  =====================  ===============
Corner          largest_firings_wrong  relied_firings_wrong   decisions_wrong
                / decisions (of 4)     / decisions (of 20)    (half step)
==============  =====================  =====================  ===============
tt_1v80_27c     8 / 4                  2 / 0                  0
ss_1v62_m40c    10 / 4                 4 / 0                  0
ff_1v98_85c     4 / 2                  0 / 0                  5
==============  =====================  =====================  ===============

Every decision the search relies on is right at every corner. The half-step
cases are still turned by the reset kick at ff (5 of 12), so half a step
there lies inside the comparator's resolution after a firing. This is left
open.

tests/test_logic.py runs the FSM against a comparator that carries a fraction
of the previous trial's difference. At 0.1 and 0.15 of it, four balances just
past the trial after the 32 step end within one step, equal to the reference
arithmetic with the same memory, where the former schedule misses by more
than a step. A calibration fires the comparator 3 times for each of its 7
decisions a pass and never in a held slot.

The calibration bench was run at each corner with two mismatch samples
(``signoff sim`` of calib with ``--samples 2 -j 2``,
revision e13d2db). Every run finished in 84.078 calibration clocks. The table
below gives the trim codes and errors, with trim_error_pct of revision
d390700 where that was run. Errors are in percent.

================  ================  ===============  ===============  ===========
Corner, sample    Codes             trim_error_pct   d390700          spread_pct
================  ================  ===============  ===============  ===========
tt_1v80_27c, 1    133 142 130 128   0.0881           not run          0.7052
tt_1v80_27c, 2    132 117 136 108   0.1182           not run          0.8861
ss_1v62_m40c, 1   133 144 129 128   0.1444           0.1430           0.7836
ss_1v62_m40c, 2   133 114 137 108   0.0599           0.0614           0.9650
ff_1v98_85c, 1    134 140 129 127   0.0506           not run          0.6531
ff_1v98_85c, 2    132 116 135 109   0.1106           not run          0.8225
================  ================  ===============  ===============  ===========

At ss the codes equal those of revision d390700 on both samples. The largest
error after trim is 0.144 %, against the 0.25 % of the specification.

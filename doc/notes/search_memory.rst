=====================================================
Note: the search decided on an unsettled preamplifier
=====================================================

1. Failure
==========

The former search took seven binary decisions a pass, each the majority of
three firings 40, 50 and 60 ns after the trial code changed. The comparator
bench was given cases in which one trial's difference is held for 120 ns and
then steps to the next trial's, firing as the FSM fires (signoff sim of
comparator, schematic, working copy before revision bab7e3d). When the
difference stepped from 31 search steps to one step of the other sign, the
decision was wrong in every case at ss_1v62_m40c and tt_1v80_27c, with SWAP
low and high. The table below counts the wrong firings and decisions of those
four cases and of sixteen cases that end two to nine steps from balance.

==============  ==================  ==================  ========================
Corner          32-step cases,      Other cases,        Half-step cases,
                firings / decisions firings / decisions decisions
==============  ==================  ==================  ========================
tt_1v80_27c     10 of 12 / 4 of 4   0 of 48 / 0 of 16   2 of 12
ss_1v62_m40c    12 of 12 / 4 of 4   0 of 48 / 0 of 16   0 of 12
ff_1v98_85c     7 of 12 / 2 of 4    8 of 48 / 4 of 16   5 of 12
==============  ==================  ==================  ========================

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
there. The half-step cases show the same kick at every corner.

3. Fix
======

Each pass now takes eight decisions, on trial steps of 32, 12, 8, 5, 3, 2 and
1 from 64 and a last decision by one code. The steps sum to 63, so the result
spans 0 to 127 as before and equals the binary result for an ideal
comparator at every balance. A wrong decision at the second, third or fourth
position is taken back while its trial lies within 8, 4 or 2 steps of
balance, which covers the residue of about 3.2 steps after the 32 step with
more than twice the margin. A cell takes 18 calibration clocks, so the
transistor bench finishes in 76 clocks and the 31 cells in 562, against 160
and 4096.

The three firings now come 30, 50 and 70 ns after the code change, 20 ns
apart, to let the kick of each reset decay for two chain time constants at
ff before the next firing. The middle firing is unchanged, so the residue
that sets the majority stays that of the 50 ns firing.

4. Results
==========

The comparator bench of revision bab7e3d fires at 30, 50 and 70 ns. Its
relied-on cases end one step outside the slack of each trial step (9 steps
after the 32 step, 5 after 12, 3 after 8 and 2 after 5), with SWAP low and
high. The table below gives its figures (signoff sim of comparator,
schematic).

==============  =====================  =====================  ==================
Corner          largest_firings_wrong  relied_firings_wrong   decisions_wrong
                / largest_decisions    / relied_decisions     (half step)
==============  =====================  =====================  ==================
tt_1v80_27c     8 / 4                  0 / 0                  1
ss_1v62_m40c    10 / 4                 0 / 0                  0
ff_1v98_85c     4 / 0                  0 / 0                  4
==============  =====================  =====================  ==================

The 32-step cases stay wrong at tt and ss, as the slack allows. The half-step
cases fire 30, 50 and 70 ns after each change as well, and half a step is
still turned by the reset kick at ff (4 of 12) and once at tt. Half a step
lies inside the last decision's resolution, so this sets the final error to
within a step but does not move the search further.

tests/test_logic.py runs the FSM against a comparator that carries a fraction
of the previous trial's difference. At 0.1 and 0.2 of it, four balances just
past the trial after the 32 step end within one step, equal to the reference
arithmetic with the same memory, where the former binary search misses by
more than a step. A decision forced wrong at position 2, 3 or 4 within its
slack leaves the trim codes unchanged, and one forced wrong at position 2
beyond the slack moves them.

.. ==============================================================================
.. crossings.rst : block benches at the crossings of the ranges
.. ==============================================================================

==============================
Block benches at the crossings
==============================

1. Design
=========

caldac is signed off at three corners (tt_1v80_27c, ss_1v62_m40c with
resistors and capacitors high, ff_1v98_85c with resistors and capacitors low).
The specification allows VDDA and VDDD from 1.62 to 1.98 V, -40 to 85 C, and
tt, ss or ff transistors with the kit's resistors and capacitors low or high,
so some combinations fall between the corners. The shortest bench of each
block was run once at four such crossings, outside CI, on the shared working tree
as it stood during the runs. VDDA and VDDD are equal in every run.

The crossings are listed below.

==========  =======  ===========  ======  =========  ======================
Crossing    Process  VDDA, VDDD   Temp    Res, cap   Corner used
==========  =======  ===========  ======  =========  ======================
ss_cold     ss       1.62 V       -40 C   high       ss_1v62_m40c
ff_hot_low  ff       1.62 V       85 C    low        ff_1v98_85c, vdd 1.62
ss_rclow    ss       1.62 V       -40 C   low        ss_1v62_m40c_rclow
ff_rchigh   ff       1.98 V       85 C    high       ff_1v98_85c_rchigh
==========  =======  ===========  ======  =========  ======================

ss_cold is the corner ss_1v62_m40c itself. ff_hot_low is ff_1v98_85c with its
supply moved to 1.62 V, and it keeps that corner's low resistors and
capacitors. The two passive crossings hold the supply and temperature of the
corner whose transistors they share.

2. Runs
=======

Every run is signoff sim with one thread and one ngspice process, at most two
runs at a time, and each run has its own folder build/signoff/cross_BENCH_CROSSING.
The runs predate two later changes of the trim DAC at revision 5637c04: its
decoder became a block of its own, which changes no figure, and the
capacitors on its divider's X nodes were removed, which moves the start-up
time at ss_1v62_m40c from 1.84 to 1.90 us (startup, signoff sim at that
revision).
cell_op is run on the schematic (--schematic), because it reads device
operating points. zout, startup and step simulate the Magic extraction of
the drawn array (build/layout/cell_array.gds from make all), and every other
cell is its schematic.

signoff sim --at sets vdd, temp or a deck parameter only. Given res or cap it
stops with "the deck of bench cell_op never uses {cap}", so the passive
crossings cannot be reached with --at. They were run from a configuration
outside the project's files, build/cross/caldac_cross.toml, which includes
signoff/caldac.toml (and with it the locked limits) and adds two corners:

.. code-block:: toml

   include = "signoff/caldac.toml"
   name    = "caldac_cross"

   [[corner]]
   name    = "ss_1v62_m40c_rclow"
   process = "ss"
   vdd     = 1.62
   temp    = -40
   res     = "low"
   cap     = "low"

   [[corner]]
   name    = "ff_1v98_85c_rchigh"
   process = "ff"
   vdd     = 1.98
   temp    = 85
   res     = "high"
   cap     = "high"

signoff swaps the kit's res and cap sections into the ss and ff model
sections (the decks load rescap/res_low__cap_low.spice and
res_high__cap_high.spice). The swap reaches only kit devices, which in these
benches are the res_high_po resistors of the sense block and the preamp and
the MIM capacitors of the sense block. The extracted array's capacitances are
fixed numbers. trim_dac, zout, startup and step therefore give exactly the
same figures at ss_rclow as at ss_cold, and only cell_op and comparator see
the passive corner.

The step runs simulated spice/driver.spice while it was being edited. The
ss_cold and ff_hot_low runs read the version with md5sum
82b28229b5e430071dfc79bb2110f84e, and the ss_rclow and ff_rchigh runs read
55bfc75f989ece86cd18aa4525a423dc. The two versions differ in comments and
spacing only, and the driver subcircuit in every run's cells.spice is the
same card for card.

3. Results
==========

The table below gives every bench at every crossing with its main figures.
Each figure is judged against its row in signoff/caldac.limits.toml or
against the block's target in the bench and doc/datasheet.rst. The command
column omits the leading "signoff sim" and the trailing
"--out build/signoff/cross_BENCH_CROSSING", which every run carries.

.. list-table::
   :header-rows: 1
   :widths: 10 11 43 8 28

   * - Bench
     - Crossing
     - Main figures
     - Result
     - Command
   * - cell_op
     - ss_cold
     - M1 0.109 V, M2 0.077 V, M8 parked 0.191 V margin, IBIAS 0.79 V,
       parked current error -0.017 %, parked COM 12.7 mV above output COM
     - pass
     - ``signoff/caldac.toml cell_op --schematic -j 1 --corner ss_1v62_m40c
       --at vdd=1.62 --at temp=-40``
   * - cell_op
     - ff_hot_low
     - M1 0.142 V, M2 0.143 V, M8 parked -0.180 V margin, IBIAS 0.70 V,
       parked current error -0.037 %, parked COM 52.4 mV above output COM
     - miss
     - ``signoff/caldac.toml cell_op --schematic -j 1 --corner ff_1v98_85c
       --at vdd=1.62 --at temp=85``
   * - cell_op
     - ss_rclow
     - M1 0.109 V, M2 0.077 V, M8 parked 0.288 V margin, IBIAS 0.79 V,
       parked current error -0.006 %, parked COM 5.1 mV above output COM
     - pass
     - ``build/cross/caldac_cross.toml cell_op --schematic -j 1 --corner
       ss_1v62_m40c_rclow --at vdd=1.62 --at temp=-40``
   * - cell_op
     - ff_rchigh
     - M1 0.161 V, M2 0.489 V, M8 parked -0.259 V margin, IBIAS 0.70 V,
       parked current error -0.029 %, parked COM 92.3 mV above output COM
     - miss
     - ``build/cross/caldac_cross.toml cell_op --schematic -j 1 --corner
       ff_1v98_85c_rchigh --at vdd=1.98 --at temp=85``
   * - trim_dac
     - ss_cold
     - LSB 15.67 nA, range 3.99 uA, DNL 0.008 LSB, INL 0.065 LSB,
       compliance 0.04 LSB
     - pass
     - ``signoff/caldac.toml trim_dac -j 1 --corner ss_1v62_m40c
       --at vdd=1.62 --at temp=-40``
   * - trim_dac
     - ff_hot_low
     - LSB 16.23 nA, range 4.14 uA, DNL 0.009 LSB, INL 0.048 LSB,
       compliance 1.20 LSB
     - pass
     - ``signoff/caldac.toml trim_dac -j 1 --corner ff_1v98_85c
       --at vdd=1.62 --at temp=85``
   * - trim_dac
     - ss_rclow
     - as ss_cold
     - pass
     - ``build/cross/caldac_cross.toml trim_dac -j 1 --corner
       ss_1v62_m40c_rclow --at vdd=1.62 --at temp=-40``
   * - trim_dac
     - ff_rchigh
     - LSB 16.67 nA, range 4.25 uA, DNL 0.012 LSB, INL 0.041 LSB,
       compliance 0.34 LSB
     - pass
     - ``build/cross/caldac_cross.toml trim_dac -j 1 --corner
       ff_1v98_85c_rchigh --at vdd=1.98 --at temp=85``
   * - startup
     - ss_cold
     - settle 1.842 us, unit 32.05 uA, trim 1.99 uA, VBP ring 0 %
     - pass
     - ``signoff/caldac.toml startup -j 1 --corner ss_1v62_m40c
       --at vdd=1.62 --at temp=-40``
   * - startup
     - ff_hot_low
     - settle 1.764 us, unit 32.29 uA, trim 2.06 uA, VBP ring 0 %
     - pass
     - ``signoff/caldac.toml startup -j 1 --corner ff_1v98_85c
       --at vdd=1.62 --at temp=85``
   * - startup
     - ss_rclow
     - as ss_cold
     - pass
     - ``build/cross/caldac_cross.toml startup -j 1 --corner
       ss_1v62_m40c_rclow --at vdd=1.62 --at temp=-40``
   * - startup
     - ff_rchigh
     - settle 1.035 us, unit 32.89 uA, trim 2.12 uA, VBP ring 0.006 %
     - pass
     - ``build/cross/caldac_cross.toml startup -j 1 --corner
       ff_1v98_85c_rchigh --at vdd=1.98 --at temp=85``
   * - comparator
     - ss_cold
     - 0 of 12 decisions wrong, decision 0.76 ns, preamp gain 25.9,
       chain time constant 17.1 ns, sense level 0.356 V
     - pass
     - ``signoff/caldac.toml comparator -j 1 --corner ss_1v62_m40c
       --at vdd=1.62 --at temp=-40``
   * - comparator
     - ff_hot_low
     - 0 of 12 decisions wrong, decision 0.58 ns, preamp gain 11.9,
       chain time constant 9.7 ns, sense level 0.286 V
     - pass
     - ``signoff/caldac.toml comparator -j 1 --corner ff_1v98_85c
       --at vdd=1.62 --at temp=85``
   * - comparator
     - ss_rclow
     - 0 of 12 decisions wrong, decision 0.74 ns, preamp gain 21.4,
       chain time constant 12.7 ns, sense level 0.266 V
     - pass
     - ``build/cross/caldac_cross.toml comparator -j 1 --corner
       ss_1v62_m40c_rclow --at vdd=1.62 --at temp=-40``
   * - comparator
     - ff_rchigh
     - 0 of 12 decisions wrong, decision 0.41 ns, preamp gain 11.3,
       chain time constant 10.2 ns, sense level 0.382 V
     - pass
     - ``build/cross/caldac_cross.toml comparator -j 1 --corner
       ff_1v98_85c_rchigh --at vdd=1.98 --at temp=85``
   * - zout
     - ss_cold
     - 749 kohm (200 kohm min)
     - pass
     - ``signoff/caldac.toml zout -j 1 --corner ss_1v62_m40c
       --at vdd=1.62 --at temp=-40``
   * - zout
     - ff_hot_low
     - 416 kohm
     - pass
     - ``signoff/caldac.toml zout -j 1 --corner ff_1v98_85c
       --at vdd=1.62 --at temp=85``
   * - zout
     - ss_rclow
     - 749 kohm, as ss_cold
     - pass
     - ``build/cross/caldac_cross.toml zout -j 1 --corner
       ss_1v62_m40c_rclow --at vdd=1.62 --at temp=-40``
   * - zout
     - ff_rchigh
     - 388 kohm
     - pass
     - ``build/cross/caldac_cross.toml zout -j 1 --corner
       ff_1v98_85c_rchigh --at vdd=1.98 --at temp=85``
   * - step
     - ss_cold
     - settle 1.490 ns (1.5 ns max), rise 1.467 ns, fall 1.490 ns,
       tree delay 0.34 ns
     - pass
     - ``signoff/caldac.toml step -j 1 --corner ss_1v62_m40c
       --at vdd=1.62 --at temp=-40``
   * - step
     - ff_hot_low
     - settle 1.743 ns, rise 1.714 ns, fall 1.743 ns, tree delay 0.22 ns
     - miss
     - ``signoff/caldac.toml step -j 1 --corner ff_1v98_85c
       --at vdd=1.62 --at temp=85``
   * - step
     - ss_rclow
     - 1.490 ns, as ss_cold
     - pass
     - ``build/cross/caldac_cross.toml step -j 1 --corner
       ss_1v62_m40c_rclow --at vdd=1.62 --at temp=-40``
   * - step
     - ff_rchigh
     - settle 1.783 ns, rise 1.750 ns, fall 1.783 ns, tree delay 0.18 ns
     - miss
     - ``build/cross/caldac_cross.toml step -j 1 --corner
       ff_1v98_85c_rchigh --at vdd=1.98 --at temp=85``

The cell_op margins are VSD minus VDSAT, against 50 mV for M1, M2 and M8. M2
is the smaller of its output and parked figures. The parked COM is judged
against 50 mV above the output COM, and the parked current error against the
0.02 % budget line. The switch drop (M3) is 52 to 61 mV at the four
crossings, above its 50 mV target by the same amount as at the sign-off
corners, and it is not counted as a miss here. The trim DAC compliance has no
limit of its own (section 4.3). For comparison, cell_op at ff_1v98_85c on the
same tree gives an M8 margin of -0.173 V, a parked COM 49.3 mV above the
output one and a parked current error of -0.015 % (run cross_cell_op_ref_ff).

4. Misses
=========

4.1 Unit cell at ff, 85 C
-------------------------

At ff_hot_low and ff_rchigh the calibration cascode M8 of the parked cell is
out of saturation, with VSD 0.18 V and 0.26 V below VDSAT, so the parked
common node follows CALA. This is item D4 of the design review, which stands
at -0.17 V at ff_1v98_85c and was left open because the parked current error
stayed inside the 0.02 % budget line and the parked COM within 50 mV of the
output one (R2). The crossings break both. With high resistors the sense
level rises from 0.29 V to 0.38 V, which lifts the parked COM 92 mV above the
output COM and gives a parked current error of -0.029 %. At 1.62 V the sense
level and COM are unchanged, but the trim node is 0.34 V lower than at 1.98 V, so M2 keeps only
0.09 V of margin when parked (0.44 V at 1.98 V). Its output resistance then
turns a 52 mV shift of COM into a parked current error of -0.037 %. In both
cases calibration trims a current that differs from the output current by
more than the 0.02 % budget line, which eats into the 0.25 % trim error
row. M1, M2, M5 and the IBIAS pin keep their margins at every crossing.

4.2 Full-scale step at 85 C
---------------------------

The settling row misses at both hot crossings, 1.743 ns at ff_hot_low and
1.783 ns at ff_rchigh against 1.5 ns, with the falling step the slower. The
ff_rchigh figure is the same as ff_1v98_85c in the settling note, which is
expected because the step path holds no kit resistor or capacitor. Lowering
the supply to 1.62 V at ff lowers the driver's high level from 1.27 V to
0.97 V and lengthens the tree delay from 0.18 ns to 0.22 ns, and the step
still settles only 0.04 ns faster. The bench records only the output
currents, so the runs cannot show where the time goes. The settling note
(doc/notes/settling.rst) and the pending row of the settling spec place it in
the recovery of COM and SP through the output cascode after the switches
change over, which the lower high level does not remove. ss_cold meets the row by 10 ps on the falling step, as at the
sign-off corner.

4.3 Trim DAC compliance at ff, 1.62 V
-------------------------------------

This is not a miss, but it is the figure that moved most. The code-0 sink
changes by 1.20 LSB at ff_hot_low over the bench's trim node window (VDDA
less 0.7 V to VDDA less 0.3 V), against 0.04 LSB at ss_cold. A copy of the
same deck that prints the whole sweep (build/cross/probe_trim_ff_hot_low)
shows the change is confined to the bottom of the window. The sink
is within 0.03 LSB of its top value down to 0.56 V below VDDA and falls by
0.08 LSB at 0.60 V and 0.77 LSB at 0.68 V. cell_op puts the trim node 0.55 V
below VDDA at that crossing, so the cells keep about 50 mV to the knee.

5. Step at the hot crossings after the cell change
===================================================

The unit cell, the driver and the array extraction changed after the runs
above (wider bleeds and output cascodes, the latch PMOS at W 2 um, M8 gated
by GC and the n-well sidewalls, settling note section 8). The step was run
again at both hot crossings on the tree committed as revision 9449b5c (signoff sim, 2026-12-21, runs
build/signoff/caldac_cross.sim.step, one after the other). ss_cold is the
sign-off point ss_1v62_m40c, -40 C, which gave 1.49 ns on the same revision.

============  ============  ==========  ======
Crossing      settle_ns     Limit       Status
============  ============  ==========  ======
ff_hot_low    1.386         1.5 ns      pass
ff_rchigh     1.282         1.5 ns      pass
============  ============  ==========  ======

The misses of section 4.2 are therefore closed. cell_op was run again at
the same two crossings (signoff sim --schematic, runs
build/signoff/caldac_cross.sim.cell_op). M8 is 0.19 V (ff_hot_low) and
0.27 V (ff_rchigh) out of saturation, and the parked current differs from
the output current by -0.023 % and -0.025 %, against -0.037 % and -0.029 %
before the change and the 0.02 % budget line, so the misses of section 4.1
are smaller but remain. The other blocks' benches were not run again at the
crossings on revision 9449b5c.

6. Changed blocks after the repairs of the drawn revision
=========================================================

The clock tree, the bias and the preamplifier changed at revision cd832fd
(settling note sections 9 and 10, the note on the unit current following
VDDA, and the note on the comparator clock kick), so their shortest benches
were run again at the crossings (signoff sim from
build/cross/caldac_cross.toml, one run at a time, runs
build/signoff/cross_BENCH_CROSSING). step reads settle_ns on the load's own
current, and startup reads its final values from the settled operating
point.

The comparator figures are given below. relied_decisions_wrong counts the
wrong decisions among those that the search's schedule relies on, and
decisions_wrong those of the half-step alternation.

============  ===========  ============  ===============  ======================
Crossing      Gain         Chain tau     decisions_wrong  relied_decisions_wrong
============  ===========  ============  ===============  ======================
ss_cold       28.4         14.8 ns       0                0
ff_hot_low    17.4         12.6 ns       0                0
ss_rclow      22.6         12.2 ns       0                0
ff_rchigh     23.6         15.0 ns       0                0
============  ===========  ============  ===============  ======================

cell_op gives a parked-current error of -0.0004 % (ss_cold), -0.022 %
(ff_hot_low), +0.007 % (ss_rclow) and -0.022 % (ff_rchigh), with M8
0.18 V and 0.28 V in saturation at the ss crossings and 0.19 V and 0.26 V
out of it at the ff crossings, so the misses of section 4.1 remain as listed.
startup settles in 1.78 us at ff_hot_low against 2 us, and the step settles
in 1.32 ns there against 1.5 ns. Each run took 0.5 to 1 minute, and the step
run about 3 minutes.

7. Limitations
==============

Every bench ran to the end at every crossing, and no run failed to give its
figures. Each bench ran once, without mismatch samples, so DNL and INL are
the nominal ones and lie well below the mismatch figures in the datasheet.
The passive corner reaches the sense and preamp resistors and the MIM
capacitors only. The extracted wiring and well capacitance of the array does
not move with it, so the passive crossings do not cover the array's
parasitics. The crossing "ff, 1.62 V, 85 C" was run with the low passives of
ff_1v98_85c, and ff with high passives at 1.62 V was not run.

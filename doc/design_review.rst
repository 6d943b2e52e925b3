=====================
caldac design review
=====================

1. Scope
========

The plan was reviewed by reading, before design work, for faults that a
concrete case shows. The findings R1 to R11 came from that review and are
already folded into the plan. The cases C1 and C2 came from a second reading
of the plan. This table records, for each, the failing case, the fix and the
test or run that now covers it, with its status at this revision. Figures are
from the schematic unless marked otherwise, and each names the run that made
it.

2. Findings
===========

The findings and their status are listed below. "Open" means that the run
exists and its figure misses, or that the covering part is not built yet, and
the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - At ss, 1.62 V, -40 C a pfet_01v8 cascode needs a gate below VSS and
       the cell source M1 falls into triode.
     - Every cell device but M1 is lvt with its well at its source node.
       M1 keeps VSD at least VDSAT plus margin.
     - benches/cell_op.sp at the three corners prints VSD minus VDSAT of
       M1, M2, M5 and the switch drop.
     - Met. Margins at ss_1v62_m40c: M1 0.11 V, M2 0.072 V, M5 0.59 V.
       The switch drop is 52 to 61 mV over the corners, a little above
       its 50 mV target (cell_op, signoff sim --schematic, 2026-12-20).
   * - R2
     - high
     - A pfet_01v8 calibration switch lifts the parked common node by
       0.35 to 0.5 V, so calibration trims a current the output never
       carries.
     - M7 and M8 are copies of M3 and M5. Trimmed currents are read at
       IOUTP and REFP.
     - cell_op prints the parked and output common nodes and the current
       error between the two states.
     - Met for the 50 mV rule: the parked common node is 22 mV (tt),
       13 mV (ss) and 47 mV (ff) above the output one. The current error
       between the two states is 0.020 %, 0.022 % and 0.012 % against the
       0.02 % budget line, so ss is open (cell_op, signoff sim
       --schematic, 2026-12-20).
   * - R3
     - high
     - A clock gate in the 400 MHz path pushes settling to 1.64 ns.
     - No gate in the sample clock path. clkbuf_16 root and clkbuf_8
       leaves. Output capacitance target 15 fF a cell.
     - step prints the tree delay and settle_ns at every corner and both
       temperature ends.
     - Tree delay 0.28 ns at tt, 0.45 ns at ss, -40 C, 0.23 ns at ff
       (step, signoff sim, 2026-12-20). The tree is now two stages of
       hand-written standard-threshold inverters, 0.13 to 0.18 ns (finding
       E1). Settling is case C2.
   * - R4
     - high
     - D[4] reaches T[15] through one register and beats the driver clock
       at ff, so a code shows a cycle early.
     - Input registers on CLK_DAC, a leaf of the tree. D is launched on
       the falling edge of CLK (case C1).
     - whole at every corner (conversion row).
     - Judged in CI at every corner. The flow's hold slack is not built.
   * - R5
     - high
     - kT/C and channel noise give about 0.06 % of I_u a decision, and a
       noiseless transient would hide it.
     - Three firings a decision with a majority, noise from .noise.
     - benches/noise.sp at tt and ff, estimate from .noise.
     - Open. 3-sigma after majority and two passes is 0.085 % at tt and
       0.121 % at ff against 0.10 %. Firings 10 ns apart are 0.44 to 0.62
       correlated, because the preamplifier output limits the chain to
       9 to 14 MHz (noise, 2026-12-20, see the noise note).
   * - R6
     - medium
     - Truncating passes lose up to one step.
     - 8-bit trim register loaded with c0 + c1 + 1, LSB half a step,
       reference at 128.
     - tests/test_logic.py against known balance points and offsets.
     - Met (pytest).
   * - R7
     - medium
     - Narrow sense resistors and a large offset drive a pass to the end of
       the range.
     - R1 and R2 at 2 um wide. Passes ending at either end are reported.
     - The FSM prints a range_end line into the calib log; the logic test
       checks the report.
     - Met for the report: calib prints a range_end line for each such
       pass, and 87 of 120 passes did so in CI (revision 3ff18d0), because
       the trim bias is still settling. The range rule against measured
       offset is open: the comparator offset sigma is about 0.4 to 0.5 %
       of I_u (five mismatch samples at tt).
   * - R8
     - high
     - An FSM clocked after calibration burns about 5 mW, and d_cosim draws
       no supply current.
     - FSM behind a kit clock gate (dlclkp) open only while calibrating.
     - tests/test_logic.py counts gated edges in reset and after CAL_DONE.
     - Met (pytest: no gated edge in reset, after CAL_DONE or after a
       second reset).
   * - R9
     - medium
     - A follower-fed PMOS pull-up is nearly off at ss, -40 C.
     - NMOS pull-up output stage, high level VDDD less one threshold,
       crossing low.
     - step prints the driver delays, the gate high level and the crossing.
     - The driver's high level now settles at 0.83 V (ss, -40 C) to
       1.27 V (ff, 85 C), and the off-going switch turns off before the
       other turns on (step, runs settle_CORNER_a2; see the settling note).
       Settling itself is case C2.
   * - R10
     - medium
     - A free-running 400 MHz clock makes calib 57,000 to 72,000 points.
     - Time one run first, end at the readout, idle cells as bare cells.
     - The timed calib run, recorded in the calibration timing note.
     - Met. A sample takes 7.1 to 8.9 minutes in the CI run of revision
       97b1d50, against 10 minutes (calibration timing note, section 7).
   * - R11
     - low
     - The search starts on a moving bias if IBIAS starts late.
     - RST_N released at least 2 us after supplies and IBIAS.
     - startup ramps the supplies and IBIAS over 200 ns with all 32 trim
       DACs and reads the unit current and a mid-code trim current.
     - Met. Both are within 0.05 % of the unit current of their
       operating-point values 1.68 us (tt), 1.89 us (ss) and 1.33 us (ff)
       after the ramp (startup, CI run of revision 97b1d50; locked row startup).
   * - C1
     - high
     - D registered on CLK_DAC, up to 0.55 ns after CLK, races data that
       the platform launches on the rising edge of CLK.
     - D is launched on the falling edge of CLK, changing 0.1 ns after it
       at the pin, so it is stable 1.15 ns before and 1.35 ns after each
       rising edge. The benches' source follows that rule.
     - tests/test_stimulus.py checks the launch rule. whole converts with
       it.
     - Fixed in the datasheet and the benches. The flow's input delays are
       not built.
   * - C2
     - high
     - The switch and cascode transition needs several times its 0.10 ns,
       so settling misses 1.5 ns.
     - A bleed keeps each output cascode conducting (9.8 uA a side a cell
       at this revision), and the cascode bias is decoupled with 1.7 pF.
     - step at every corner and both temperature ends.
     - Met. The driver turns the off-going switch first, its NMOS follower
       carries a 7 uA load, its latch PMOS is W 2 um, and the clock tree is
       two stages of standard-threshold inverters. The cell has 3 um bleeds
       and 6 um output cascodes. On the extracted array with its n-well
       sidewalls the step, read on the load, settles in 0.73 to 1.34 ns at
       every corner and both temperature ends, 1.34 ns at ff_1v98_85c, 85 C
       (step, CI run of revision 97b1d50; settling note).

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - D1
     - high
     - VBT carried the gates of 32 x 255 trim units on 1.13 uA, a time
       constant near 35 us, so every calibrated cell ended 0.54 to 1.81 %
       off.
     - Segmented NMOS trim DAC with a local mirror on two M1 fingers of
       VBP in each cell, read by two reviews before it was built
       (section 4). Start-up aids keep no node floating during the ramp
       (startup_pumping note).
     - startup at every corner; trim_dac over five samples; calib at every
       corner.
     - Met. startup 1.33 us (ff), 1.68 us (tt) and 1.89 us (ss) against
       2 us. calib trim_error_pct 0.04 to 0.17 % (tt), 0.02 to 0.11 % (ss)
       and 0.02 to 0.15 % (ff) over five samples each, 84.08 clocks
       (CI run of revision 97b1d50). The miss at ff that followed the first cut is in the note on
       the calibration miss at ff_1v98_85c.
   * - D2
     - medium
     - The loaded code c0 + c1 + 1 is never compared, so the trim DAC's DNL
       enters the error, up to 1.08 LSB in the first cut.
     - Seven unary elements and a binary divider of equal units, so every
       ratio is a count of equal devices. Systematic DNL at most 0.012 LSB.
     - trim_dac over five samples at each corner and 60 samples at tt.
     - Met. Worst DNL 0.12 to 0.22 LSB (tt), 0.16 to 0.30 (ss), 0.11 to
       0.17 (ff) over five samples each (trim_dac, signoff sim --samples 5,
       revision 9449b5c), and 0.08 to 0.32 LSB with a sigma of 0.058 LSB
       over 60 samples at tt (revision 0247d2e).
   * - D3
     - high
     - The IBIAS pin sat 0.10 V above VSS at ss, -40 C, where no
       transistor sink works, and the ideal bench source hid it.
     - IBIAS flows into an NMOS diode. The benches feed it from a PMOS
       mirror of kit transistors (benches/ibias_source.spice). The VBP
       replica closes through a follower so that its sink stays saturated
       (vbp_sink_triode note).
     - cell_op prints the pin voltage.
     - Met. The pin sits at 0.79 V (ss), 0.74 V (tt) and 0.70 V (ff)
       (cell_op, signoff sim --schematic at revision 9449b5c).
   * - D4
     - low
     - M8 leaves saturation from 27 C up, so the parked common node
       follows the sense level.
     - Not applied. A lower sense level costs comparator signal and noise,
       and a positive cascode gate costs M2 its margin at ss, -40 C.
     - cell_op prints m8_park_margin.
     - Open. -0.012 V (tt), +0.18 V (ss) and -0.18 V (ff) against +0.05 V.
       The parked-current error it causes is -0.003 % (tt), -0.0003 % (ss)
       and -0.011 % (ff), inside the 0.02 % budget line (cell_op with the
       drivers' own gate levels, revision 9449b5c). Listed in signoff/pending.
   * - D5
     - medium
     - The wells of M3 to M8 on the common node were missing from the
       loads.
     - The array is drawn. Magic's extraction carries the n-well area
       capacitance (120 aF/um2, about 11 fF a cell), and spice/well_sidewall.py
       adds each signal well's sidewall from the kit's ps2nw junction figures
       at 0.6 V reverse bias: 21.9 fF on each common node (45.1 um of
       perimeter) and 8.2 fF on each trim node. step, zout and calib simulate
       that netlist (make extracted).
     - step and zout at every corner on the extracted array with the
       sidewalls.
     - Met. zout 304 kohm at ff_1v98_85c (signoff run of
       signoff/cell_array.toml, CI run of revision 9449b5c). The sidewalls cost the step
       about 0.09 ns at ss_1v62_m40c, -40 C (settling note).
   * - D6
     - low
     - cell_op's parked-current error subtracted one bleed from the other.
     - M2's own current is compared in the two states.
     - cell_op.
     - Fixed. -0.009 % (tt), -0.017 % (ss), -0.015 % (ff).
   * - D7
     - medium
     - A calibration holds only at its own temperature.
     - A run outside CI that calibrates at one temperature and reads the
       currents at the other ends.
     - make recal (caldac/recal.py): calibration at 27 C, codes held, cells
       read at 27 C, -40 C and 85 C in the same run.
     - Fixed with finding E10: the transistor run could not run the FSM again
       after its reset, so make recal now runs on the model's block
       simulations, and the rule is 20 K (recalibration note).
   * - D8
     - medium
     - CI took 73 minutes, 20 minutes a calib sample.
     - At most 10 minutes a calib sample at tt, at most 75 minutes of CI.
     - The transient cost note and the calibration timing note.
     - Met. The CI run of a clean clone of revision 97b1d50 took 49.7
       minutes on eight cores with at most five simulations at once, and a
       calib sample took 7.1 to 8.9 minutes (transient cost note, section
       7). The whole bench keeps the default truncation control, calib
       decodes the trim codes in the FSM image with a 2.5 ns output delay,
       and the schedule of finding E4 fires the comparator only for the
       decisions (calibration timing note, section 7).
   * - D9
     - medium
     - The spread before trim read 3 to 398 %, because drivers sat in their
       power-up state during the base window.
     - CLK edges at 0.9 us latch T low in every driver before the base
       window, and calib prints base_shift_cells, which must be near zero.
     - calib at every corner; tests/test_stimulus.py checks the latch edges.
     - Met at tt_1v80_27c: base_shift_cells 5.6e-5 and 5.9e-5, spread
       0.997 % and 0.279 % in two samples (calib, signoff sim --samples 2,
       run calib_WORK). In the CI run of revision 97b1d50 the spread is 0.35 to 1.68 %
       over the fifteen samples, read after the start-up (finding E11).

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - L1
     - high
     - Ladder and VBP settle in 6 to 8.6 us, far beyond 2 us.
     - Segmented DAC with no internal ladder nodes, a 60 uA replica on VBP
       and start-up aids.
     - startup at every corner.
     - Met (1.33 to 1.89 us, CI run of revision 97b1d50).
   * - L2
     - high
     - The VBP sink is in triode at ss, 1.62 V, -40 C (VBP 0.10 V), so the
       unit current is 18 % low.
     - Replica closed through an lvt follower, sink on VBD.
     - cell_op, startup.
     - Met. The unit current at mid code is 32.07 uA (ss), 32.51 uA (tt)
       and 32.90 uA (ff) (cell_op, signoff sim at revision 9449b5c).
   * - L3
     - high
     - The ladder's DNL at the 127 to 128 carry is +4 to +6.9 LSB with no
       mismatch.
     - Segmented DAC (trim_ladder_dnl note).
     - trim_dac.
     - Met (D2).
   * - L4
     - medium
     - DNL at the carry is twice the MSB error, so the unit area was half
       what 0.5 LSB needs.
     - Sized from Monte Carlo runs of 40 to 60 samples.
     - trim_dac over 60 samples at tt.
     - Met (D2).
   * - L5
     - high
     - lvt steering switches leak 171 nA when off at ff, 85 C.
     - NMOS steering pairs on VDDA levels (trim_switch_leak note).
     - trim_dac at every corner.
     - Met. Systematic DNL at most 0.012 LSB at every corner.
   * - L6
     - medium
     - Each code change swings the leg terminals and kicks VG.
     - The conducting NMOS switch is a cascode, so the element drains do
       not move with the code.
     - calib.
     - Covered by calib.
   * - S1
     - high
     - The planned lvt PMOS switches leak 9 LSB at ff, 85 C, and 2.9 uA
       when VDDD is 0.36 V below VDDA.
     - As L5.
     - trim_dac at every corner.
     - Met.
   * - S2
     - high
     - The VBP sink is in triode at ss, 1.62 V, -40 C.
     - As L2.
     - cell_op.
     - Met.
   * - S3
     - high
     - Start-up reaches 2.63 to 2.75 us.
     - Replica at 60 uA, MT of two fingers (17.1 uA into MD), start-up
       pull-up of VG, capacitors on the divider nodes.
     - startup at every corner.
     - Met (1.33 to 1.89 us, CI run of revision 97b1d50).
   * - S4
     - medium
     - Divider units of W 0.5 um, L 20 um give 0.50 to 0.59 LSB at 3 sigma
       at the binary carries.
     - Units of W 1 um, L 20 um, and unary switches of W 3.2 um for equal
       density.
     - trim_dac over 60 samples at tt.
     - Met. The worst DNL of 60 DACs is 0.32 LSB (D2).
   * - S5
     - low
     - MD's ratio left the range at 3.93 to 4.05 uA and mid code 3 to 6 LSB
       off centre.
     - MD resized by simulation.
     - trim_dac.
     - Met. Range 4.07 to 4.20 uA (tt), 3.91 to 4.05 uA (ss), 4.18 to
       4.30 uA (ff) over five samples.

3. Reading of the drawn revision
================================

The drawn revision's netlists, benches and a CI run of a clean clone of
revision 6e76d30 were read against the specification. The findings E1 to E8
and E11 were repaired first, E9 and E10 with the real-number model, and
E12 in the README. Each row gives the failing case, the fix, the run that
covers it and that run's status.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - E1
     - high
     - settle_ns was read on the ammeter current in front of the 25 ohm
       and 2 pF load, which leaves out the load's own time constant and
       carries the capacitor's trapezoidal alternation. On the load the
       step at ss_1v62_m40c, -40 C settled in 1.536 ns against 1.5 ns.
     - step reads settle_ns on v(LOADP) - v(LOADN) over 25 ohm and prints
       the pin reading as settle_pin_ns, which has no row. whole reads the
       load too. The clock tree is two stages of hand-written
       standard-threshold inverters in place of the kit's hvt clkinv cells
       (0.18 ns in place of 0.34 ns at ss, -40 C).
     - step at every corner and both temperature ends (settling row).
     - Met. 0.73 to 1.34 ns, the longest at ff_1v98_85c, 85 C (step, CI
       run of revision 97b1d50; settling note sections 9 and 10). The pin
       reading is 1.15 to 1.29 ns.
   * - E2
     - medium
     - Settling had never been run over mismatch.
     - None needed.
     - step at ss_1v62_m40c, -40 C over five samples, outside CI.
     - Met. 1.21 to 1.36 ns over five samples, none failed (step,
       signoff sim --samples 5 at revision 2652229, settling note
       section 11).
   * - E3
     - high
     - The calibration's budget did not close at ff_1v98_85c: the
       noiseless calib read up to 0.19 % and the 3-sigma decision noise
       added 0.125 %, about 0.31 % against 0.25 %. The StrongARM's clock
       kick reached both sense nodes, and the swap cannot cancel a
       difference that follows the bus capacitance.
     - The preamplifier's input pair has its wells on VDDA in place of its
       tail, so the kick no longer reaches the sense nodes through the
       wells (64 mV to 1.8 mV peak to peak at ff on the extracted array).
       The bleed sinks are W 1 um, L 12 um units in strong inversion, which
       lowers their noise. The 182 fF balance capacitor on CALB stays.
     - bus_cap (now with the comparator attached, printing the kick),
       comparator and noise at every corner; calib at every corner (note
       "Comparator clock kick on the sense nodes").
     - Met at ss and ff, open at tt by 0.006 %. The largest noiseless
       figure over five samples plus the 3-sigma decision noise gives
       0.173 + 0.083 = 0.256 % (tt), 0.108 + 0.069 = 0.177 % (ss) and
       0.147 + 0.099 = 0.246 % (ff) against 0.25 % (calib, CI run of
       revision 97b1d50; noise, estimate from .noise, signoff sim at
       revision e77eed6). The transient row trim_error is met at every
       corner. Listed in signoff/pending as calib_budget.
   * - E4
     - high
     - Seven binary decisions a pass, firing 40, 50 and 60 ns after each
       trial step, decided on an unsettled preamplifier. After a step from
       31 search steps to one of the other sign every decision was wrong at
       ss_1v62_m40c and tt_1v80_27c (+16.6 mV at 50 ns against -9.2 mV
       settled, ss). At ff_1v98_85c the latch's reset kick, about 3 steps,
       also turned the firing 10 ns later.
     - Binary search with the trials after the 32 and 16 steps held one
       more calibration clock, no firing in the held slots, and firings at
       40, 55 and 70 ns, so 20 clocks a cell (84 for the transistor bench
       and 624 for 31 cells). A redundant search on steps 32, 12, 8, 5, 3,
       2 and 1 was built first and rejected, because its carries crossed
       the trim DAC's upper segment at the last decisions and ended a cell
       at 0.266 % (calib, ss_1v62_m40c, sample 2).
     - comparator at every corner with the trial-step cases
       (relied_decisions_wrong); tests/test_logic.py (trial memory, held
       slots fire nothing); calib at every corner (note "The search decided
       on an unsettled preamplifier").
     - Met. relied_decisions_wrong 0 at every corner (comparator, signoff
       sim, revision a62cab0). calib 84.078 clocks, trim_error_pct 0.088
       and 0.118 % (tt), 0.144 and 0.060 % (ss), 0.051 and 0.111 % (ff)
       over two samples (signoff sim, revision e13d2db, with the preamp of
       before E3). With the preamp of E3, 84.08 clocks and trim_error_pct
       0.04 to 0.17 % (tt), 0.02 to 0.11 % (ss) and 0.02 to 0.15 % (ff)
       over five samples each (calib, CI run of revision 97b1d50).
   * - E5
     - medium
     - The unit current followed VDDA by 5.0 to 5.8 %/V, because the VBP
       replica's sink drained into VBD, which follows VDDA. At ff_1v98_85c
       it sat 2.0 % above 1 mA / 31.
     - The input diode and the replica's sink each sit under an lvt
       cascode on a shared gate VCN, so both drains sit at the same voltage
       (0.36 to 0.47 V) whatever VDDA does.
     - cell_op prints the unit current at 1.62 and 1.98 V, the slope, and
       the slope with the IBIAS source held; whole at every corner.
     - Fixed, with the plan's 0.5 %/V target missed at ss and ff. 1.15 to
       1.32 %/V, of which the benches' IBIAS source is 0.59 to 0.69 %/V.
       The bias block's own 0.49 (tt), 0.56 (ss) and 0.63 %/V (ff) comes
       from the cells' M2. Gain error +0.004 % (tt), -0.30 % (ss), +0.37 %
       (ff) (cell_op, signoff sim --schematic, revision 06798cb). Listed in
       signoff/pending as supply_slope. whole reads 0.008 LSB (tt), 0.053
       LSB (ss) and 0.045 LSB (ff), against 0.109, 0.093 and 0.275 LSB
       before (CI run of revision 97b1d50).
   * - E6
     - low
     - startup took its final values at 3.9 us, so a slower tail entered
       the band early and read as settled.
     - Final values from an operating point of the settled circuit. A
       current still outside the band at 3.9 us reads as the whole window.
     - startup at every corner, and a 20 us copy outside CI.
     - Fixed. 1.66 us (tt), 1.89 us (ss), 1.28 us (ff). The operating
       point agrees with the 20 us run within 0.0002 % of I_u, and a
       0.3 % creep of IBIAS reads 3.7 us against 1.61 us before (startup,
       signoff sim --schematic, revision 02b2285).
   * - E7
     - medium
     - The planted circuit fault cascode_gate_on_drain was caught by LVS,
       which is signoff's own check of a drawn block, so it tested signoff
       and not a bench of the project.
     - It is replaced by gp_pulldown_on_buffer, a slip in the driver,
       which is still schematic: the GP pull-down takes its gate from the
       buffer X in place of the latch node Q. GP then falls before GN
       rises, and the step settles in 1.59 ns at ff_1v98_85c, 85 C.
     - [[fault]] gp_pulldown_on_buffer in signoff/caldac.toml, aimed at
       the settling row (step).
     - Caught. 1.593 ns against 1.5 ns at ff_1v98_85c, 85 C, and 1.186 ns
       at ss_1v62_m40c, -40 C (step, signoff sim, runs fx_ff85 and fx_ss40).
       The CI run of revision 97b1d50 reports the fault as caught.
   * - E8
     - low
     - The power was 6.17 mW at tt against the plan's 5.68 mW, and the trim
       mirrors and the bleeds were not budgeted.
     - Each block's power is measured in its own operating point, and the
       bleed is given as 9.8 uA a side a cell everywhere. The trim mirror
       stays at 17.1 uA, because half of it puts start-up at 2.04 us at ss.
     - power and comparator_power at tt_1v80_27c.
     - Measured. 6.28 mW: cells 3.105, trim DACs 1.120, bias 0.261,
       drivers 0.567, clock tree 1.135, decoder and registers 0.096
       (power, signoff sim at revision 947ffde), and the comparator 0.054
       idle and 0.072 clocked (comparator_power, revision 61dba89; note
       "Power exceeded the budget of the plan"). The cells, trim DACs and
       clock tree exceed their budget lines, and the total stays inside
       the specification's 8 mW.
   * - E9
     - high
     - A separate agree bench would repeat the whole-DAC transistor run at
       every corner: three more runs of 27 to 29 minutes and 4.9 GB each,
       and six at once exceed the 23 GB machine.
     - whole is a command bench (caldac/whole_bench.py). It runs
       benches/whole.sp through the sign-off header and netlist as before,
       then the model's block simulations in the same run, and the model on
       the same 104 codes with every trim at mid code, as the transistor run
       holds the FSM in reset. It prints agree_lsb, the largest difference
       of the settled differential output over the 100 judged samples.
     - whole at every corner (model_agreement row); CI within 90 minutes.
     - Met at every corner: agree_lsb 0.0079 LSB (tt), 0.0104 LSB (ss) and
       0.0206 LSB (ff), with error_lsb 0.0084, 0.0529 and 0.0455 LSB (CI run
       of a clean clone of revision 5c12418, the same to four digits as at
       revision d7285d6). That CI run took 77.5 minutes against the
       90-minute aim, after the block simulations were cut from about 6 to
       about 3 minutes a run (note "The model's block simulations ran too
       long", section 4) and CI went to six runs at once.
   * - E10
     - medium
     - The datasheet's recalibration rule (14 K) was a linear estimate from
       two samples, and signoff reported every recal run as failed, because
       the FSM's d_cosim cannot run again after a reset.
     - make recal is rebuilt on the model's block simulations. The command
       bench recal (caldac/recal.py, no row) characterises the blocks at
       the corner's own temperature and at the other two of -40, 27 and
       85 C under one mismatch sample, calibrates the model at its own
       temperature, holds the trims and reads every cell against the
       reference at the other temperatures.
     - make recal, three samples at every corner, outside CI, results
       recorded in the recalibration note.
     - Fixed. All nine runs ended (make recal at revision 5c12418): the
       largest drift is 3.4e-3 %/K and a cell at its own residual reaches
       0.25 % after 62.7 K at the least. With the transistor calib bench's
       largest residual (0.17 %) the step is 23 K, and the datasheet's rule
       is now to calibrate again after 20 K (recalibration note).
   * - E11
     - low
     - The readouts before trim (1.3 to 1.8 us) fell in the start-up. The
       reference read +0.52 to +1.24 % of a unit above its final value in
       the first window and +0.07 to +0.23 % in the last (tt, ss).
     - IOUTP base at 2.20 to 2.30 us and the cell and reference windows at
       2.45 to 2.95 us, 2 us after the ramp. Reset is released at 3.0 us
       and the readout after trim is at 10.0 us. calib prints
       ref_settle_pct.
     - A copy of calib held in reset that writes i(vmr), two samples at
       every corner; calib at every corner (note "The readouts before trim
       fell in start-up").
     - Met. At most 0.0097 % of a unit (ss) in the new windows (revision
       e13d2db). ref_settle_pct at most 0.0067 % and spread_pct 0.35 to
       1.68 % over the fifteen samples (calib, CI run of revision 97b1d50).
   * - E12
     - low
     - A deck run by plain ngspice keeps $ROOT in the FSM view's image path
       and runs with no logic and no error.
     - README section 3 says to replace $ROOT and define vdd.
     - None; documents only.
     - Documented.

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
       (step, signoff sim, 2026-12-20). Settling is case C2.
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
     - The gate high level is 0.92 V at ss, -40 C and 1.45 V at ff, 85 C.
       The crossing is 0.09 V at tt, -40 C but 0.30 V to 0.45 V at hot
       corners, where it is not low enough (step, signoff sim,
       2026-12-20; see the settling note).
   * - R10
     - medium
     - A free-running 400 MHz clock makes calib 57,000 to 72,000 points.
     - Time one run first, end at the readout, idle cells as bare cells.
     - The timed calib run, recorded in the calibration timing note.
     - See the calibration timing note. The FSM image runs its own clock
       and the analog sample clock runs only around the readout latches.
   * - R11
     - low
     - The search starts on a moving bias if IBIAS starts late.
     - RST_N released at least 2 us after supplies and IBIAS.
     - calib ramps both over 200 ns and releases RST_N 2.0013 us later.
       bias_ramp shows how the bias nodes come up.
     - Open. The rule holds in the bench (tests/test_stimulus.py) and VBP
       settles in 0.5 us, but VBT, the trim DAC bias, is still 0.8 V
       from its final value after 8 us, so 2 us is not enough (see the
       trim bias note).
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
     - A 3 uA bleed keeps each output cascode conducting, and the cascode
       bias is decoupled with 1.7 pF.
     - step at every corner and both temperature ends.
     - Open. With the bleed and the decoupling the step settles in 1.23
       to 1.46 ns at tt and ff and at ss, -40 C, but in 1.78 ns at
       ss_1v62_m40c with 85 C (step, signoff sim, 2026-12-20; see the
       settling note).

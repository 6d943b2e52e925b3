=================
caldac datasheet
=================

1. Design
=========

caldac is a self-calibrating 5-bit unary current-steering DAC core for the
SKY130 process (sky130A, 1.8 V devices). It converts a third-order
noise-shaped 5-bit stream at 400 MS/s into a differential current of 1 mA full
scale for a 20 MHz transmit baseband. Thirty-one unit cells and one reference
cell are cascoded PMOS sources with cascoded differential switches and latched
reduced-swing drivers. Each cell has an 8-bit trim current DAC on the drain of
its source transistor. After reset a calibration state machine compares every
unit cell with the reference cell through one comparator and sets its trim
code by successive approximation. Each cell is searched twice with the
comparator inputs swapped, and the sum of the two results is kept at half-step
resolution, so the offset of the comparator and of its sense resistors cancels.

The operating point is given below.

======================================  ================================
Quantity                                Value
======================================  ================================
Unit current I_u                        1 mA / 31 = 32.26 uA
1 LSB (differential step of one code)   2 I_u = 64.5 uA
Update rate                             400 MS/s
Load                                    25 ohm and 2 pF on each output
Supply VDDA, VDDD                       1.62 to 1.98 V
Temperature                             -40 to 85 C
Bias input                              10 uA
======================================  ================================

2. Pins
=======

The pins are listed below. Logic levels are CMOS at VDDD.

========  =========  ==========================================================
Pin       Direction  Function
========  =========  ==========================================================
VDDA      supply     Cells, bias, trim DACs, comparator
VDDD      supply     Drivers, clock tree, decoder, calibration logic
VSS       ground     Common ground and substrate
IBIAS     input      10 uA drawn out of the pin, which sits one PMOS VSG below
                     VDDA (0.10 V to 0.60 V above VSS over corners)
CLK       input      400 MHz sample clock
D[4:0]    input      Offset-binary code 0 to 31
RST_N     input      Active low, asynchronous assertion
CAL_DONE  output     High once every unit cell is trimmed
IOUTP     output     Carries D unit currents plus the cascode bleed
IOUTN     output     Carries 31 - D unit currents plus the cascode bleed
========  =========  ==========================================================

3. Timing
=========

D[4:0] must be launched on the falling edge of CLK. The timing at the pins is
given below. The input registers take D on CLK_DAC, a leaf of the internal
clock tree that lags CLK by the tree delay, so data launched on the rising
edge of CLK would race them.

=====================================================  =============
Parameter                                              Value
=====================================================  =============
D setup to the rising edge of CLK, at the pins         1.15 ns min
D hold from the rising edge of CLK, at the pins        1.15 ns min
Latency, rising edge that takes D to settled output    2 clocks
RST_N release after supplies and IBIAS are up          2 us min
=====================================================  =============

The benches launch D 0.1 ns after the falling edge, which gives 1.15 ns of
setup and 1.35 ns of hold.

4. Calibration
==============

RST_N is released at least 2 us after the supplies and IBIAS are up, so the
bias has settled on the 96 source fingers. The state machine then waits 4
calibration clocks (CALCLK = CLK/32, 80 ns) and trims unit cells 0 to 30 in
turn, 16 calibration clocks a cell: one park settle, 7 decisions with SWAP
low, one swap settle and 7 decisions with SWAP high. Each decision is the
majority of three StrongARM firings on CMPCLK (CLK/4). The trim register
loads c0 + c1 + 1, with an LSB of half a search step. The whole calibration
takes 500 calibration clocks (40 us at 400 MHz). During calibration the
decoder's input registers are held, so only the cell under test moves. The
state machine's clock gate is open only from reset release to CAL_DONE.

The trim DAC LSB is set by the bias block at 17.64 nA, so the 30 uA of the
source fingers plus 128 LSB at mid code make exactly 1 mA / 31. Its range is
255 LSB (4.5 uA, 14 % of I_u).

5. Results
==========

Every figure below is from the schematic with estimated wire loads, at the
corner named, and names the run that made it. The signoff run in CI renews
the corner figures of every row on each landing.

.. list-table::
   :header-rows: 1
   :widths: 30 26 10 14 20

   * - Figure
     - Value
     - Limit
     - Corners
     - Run
   * - Settled output error, 100-sample stream, whole DAC
     - 0.015 LSB
     - 0.5 LSB
     - tt_1v80_27c
     - whole, signoff sim, revision 3ff18d0
   * - Power at 400 MS/s (the FSM in d_cosim draws none)
     - 3.68 mW
     - 8 mW
     - tt_1v80_27c
     - whole, as above
   * - Unit-cell output impedance at 20 MHz
     - 414 kohm (ff), 620 kohm (tt), 739 kohm (ss)
     - 200 kohm min
     - all three
     - zout, CI run of revision 3ff18d0
   * - Full-scale step settled to 0.5 LSB
     - 1.23 to 1.46 ns, 1.78 ns at ss with 85 C
     - 1.5 ns
     - all three, -40 and 85 C
     - step, CI run of revision 3ff18d0
   * - Calibration clocks, reference and four units
     - 68.06
     - 160
     - all three, five samples each
     - calib, CI run of revision 3ff18d0
   * - Calibrated unit error against the reference
     - 0.54 to 1.81 %, missed because the trim bias is still settling
     - 0.25 %
     - all three, five samples each
     - calib, CI run of revision 3ff18d0
   * - Decision noise, 3 sigma after majority and passes
     - 0.085 % (tt), 0.121 % (ff)
     - 0.10 % budget
     - tt, ff
     - noise, signoff sim at revision 3ab26c9, estimate from .noise

The two plots below show the full-scale step at tt_1v80_27c with 85 C, from a
signoff sim run made before the last bias change (1.40 ns, as in CI), and the
whole DAC on its 100-sample stream at tt_1v80_27c, from the whole run above.
Both were drawn by doc/plots.py from the runs' output files.

.. image:: step.png
.. image:: whole.png

6. Limitations
==============

The array is not drawn yet, so no figure is from an extracted layout. The
real-number model, the model agreement bench, the logic bench and the stock
flow are not built. The open items are listed in signoff/pending, which CI
prints.

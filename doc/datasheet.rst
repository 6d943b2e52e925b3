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
reduced-swing drivers. Each cell has an 8-bit trim current DAC that sinks
current from the drain of its source transistor. After reset a calibration state machine compares every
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
IBIAS     input      10 uA into the pin, which sits one NMOS VGS above VSS
                     (0.70 V to 0.79 V over corners, section 5)
CLK       input      400 MHz sample clock
D[4:0]    input      Offset-binary code 0 to 31
RST_N     input      Active low, asynchronous assertion
CAL_DONE  output     High once every unit cell is trimmed
IOUTP     output     Carries D unit currents plus the cascode bleeds (0.31 mA)
IOUTN     output     Carries 31 - D unit currents plus the cascode bleeds
                     (0.31 mA)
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
bias has settled on the 128 source fingers and the 32 trim DACs. The state
machine then waits 4 calibration clocks (CALCLK = CLK/32, 80 ns) and trims
unit cells 0 to 30 in turn, 20 calibration clocks a cell: one park settle,
seven binary decisions with SWAP low, one swap settle and seven decisions
with SWAP high. In each pass the trials after the 32 and 16 steps are held
for one more clock without a firing, so that the preamplifier has settled
from the largest trial steps before it decides. Each decision is the
majority of three StrongARM firings on CMPCLK (CLK/4), 40, 55 and 70 ns
after the trial code changes. The firings are 15 ns apart because the
latch's reset kicks the preamplifier outputs by about 11 mV at ff_1v98_85c.
The trim register loads c0 + c1 + 1, with an LSB of half a search step. The
whole calibration takes 624 calibration clocks (49.9 us at 400 MHz). During
calibration the decoder's input registers are held, so only the cell under
test moves. The state machine's clock gate is open only from reset release
to CAL_DONE.

A parked cell reaches its bus through M7 and M8, whose gates both follow GC,
so the 30 idle cells keep their calibration paths off. A MIM capacitor of
182 fF on CALB, inside the sense block, makes up for the wiring and drains of
the longer CALA bus. The preamplifier's input pair has its wells on VDDA, so
the StrongARM's clock kick reaches the sense nodes only through the gate
overlap, 1.1 mV (tt), 0.5 mV (ss) and 1.8 mV (ff) peak to peak over a
decision. With the comparator attached, the buses carry 444 and 443 fF (tt),
389 and 413 fF (ss), and 484 and 460 fF (ff) on the extracted array (bus_cap,
signoff sim, revision e77eed6).

A calibration holds at its own temperature. With the trims held, the
calibrated cells drift against the reference by up to 3.4e-3 % a kelvin:
the model's calibration of all 31 cells, held and read on block simulations
at -40 C, 27 C and 85 C, at every corner over three samples (make recal at
revision 5c12418, recalibration note). A cell at the largest calibrated
error of the transistor calib bench (0.17 %, tt_1v80_27c) reaches the
0.25 % limit after 23 K, so the DAC must be calibrated again after a
temperature change of more than 20 K. The drift is taken as linear between
those three temperatures, and no transistor run has read it at every
corner.

The trim DAC of each cell takes its range from two source fingers on VBP, so
the trim step tracks the unit current over process, supply and temperature.
Its local NMOS mirror feeds seven unary elements of 32 LSB for bits 7 to 5
and an eighth element that a divider of equal units splits into bits 4 to 0.
Each element is steered by a pair of NMOS switches, to the cell's trim node
(where it subtracts from the source's current) or to VDDA, so the cell current
rises with the code. The source fingers carry the unit current plus the
127 LSB that mid code sinks, and the reference cell's DAC is tied to mid code.
The figures below are from the trim_dac bench on the bias block over five
mismatch samples at each corner (signoff sim --samples 5, schematic,
revision 9449b5c).

======================  ===================  ===================  ===================
Figure                  ss_1v62_m40c         tt_1v80_27c          ff_1v98_85c
======================  ===================  ===================  ===================
LSB                     15.42 to 15.84 nA    16.01 to 16.41 nA    16.44 to 16.83 nA
Range (255 LSB)         3.93 to 4.04 uA      4.08 to 4.19 uA      4.19 to 4.29 uA
Worst DNL               0.16 to 0.30 LSB     0.12 to 0.22 LSB     0.11 to 0.17 LSB
Worst INL               0.22 to 0.34 LSB     0.16 to 0.26 LSB     0.13 to 0.22 LSB
======================  ===================  ===================  ===================

The range is about 12.7 % of the unit current, or +-6.4 % about mid code,
against a pre-trim spread that calib reports (section 7) and a comparator and
sense resistor offset of about 0.64 % at 3 sigma.

5. Bias input
=============

IBIAS flows into an NMOS diode of ten 1 uA units, so the pin sits one NMOS
VGS above VSS. The source that feeds it must hold 10 uA between 0.6 V and
0.9 V. The benches feed it from a PMOS mirror of kit transistors
(benches/ibias_source.spice), so a pin outside that range would show as a
wrong current. The pin voltages below are from cell_op (signoff sim
--schematic, revision 9449b5c).

=============  ============
Corner         IBIAS pin
=============  ============
ss_1v62_m40c   0.79 V
tt_1v80_27c    0.74 V
ff_1v98_85c    0.70 V
=============  ============

VBP comes from a replica of seven source fingers and a copy of M2 at 60 uA,
whose diode closes through an lvt NMOS follower, so that the replica's sink
sits 0.7 V above VBP. The input diode and the replica's sink each sit under
an lvt cascode on a shared gate, so both drains stay at the same voltage
(0.36 to 0.47 V) whatever VDDA does. After a 200 ns ramp of the supplies and
IBIAS, the unit current and a mid-code trim current are within 0.05 % of the
unit current of their operating-point values within 1.89 us at every corner
(startup, section 7).

The full-scale current and its supply sensitivity are given below (cell_op,
signoff sim --schematic, revision 06798cb). The full scale is 31 times the
current of one cell steered to IOUTP at the corner's own supply. The
sensitivity is taken between 1.62 V and 1.98 V, with the benches' IBIAS
source on VDDA and with that source held at 1.8 V, which leaves the bias
block's own share.

=============  ===========  ===========  ==================  ==================
Corner         Full scale   Gain error   Sensitivity         Held source
=============  ===========  ===========  ==================  ==================
ss_1v62_m40c   0.9970 mA    -0.30 %      1.15 %/V            0.56 %/V
tt_1v80_27c    1.0000 mA    +0.004 %     1.15 %/V            0.49 %/V
ff_1v98_85c    1.0037 mA    +0.37 %      1.32 %/V            0.63 %/V
=============  ===========  ===========  ==================  ==================

The held figures at ss and ff miss the plan's 0.5 %/V target line, because
the cells' source cascode drains into the fixed common node while the
replica's copy drains into VBD, which follows VDDA. The item is listed in
signoff/pending.

6. Power
========

The power of each block at tt_1v80_27c, each block on its own supply and
converting the first 120 ns of the whole bench's stream, is given below
beside the plan's budget (power and comparator_power, signoff sim). The
cascode bleeds (9.8 uA a side a cell) and the trim DACs' local mirrors
(17.1 uA a cell, for start-up speed) were not in the budget.

==============================================  ===========  ============
Block                                           Budget (mW)  Measured (mW)
==============================================  ===========  ============
Cell array: 32 sources, bleeds and trim sink    1.86         3.105
Trim DACs: local mirrors and dump current       0.12         1.120
Bias                                            0.15         0.261
32 drivers at 400 MS/s                          1.50         0.567
Clock tree                                      1.00         1.135
Input registers and decoder                     1.00         0.096
cal_fsm behind its closed clock gate            0.05         not measured
Comparator, CMPCLK stopped (0.072 clocked)      0            0.054
Total                                           5.68         6.34
==============================================  ===========  ============

The blocks other than the comparator come from the power bench at revision
947ffde, and the comparator from comparator_power at revision 61dba89. The
FSM runs as a d_cosim image, which draws no supply current.

7. Real-number model
====================

The real-number model (model/caldac_model.sv) holds the analog blocks around
the logic's own RTL: the thermometer decoder and cal_fsm run unchanged inside
it, so the calibration of all 31 cells is the state machine's own search. Its
parameters come from block simulations that the model and whole benches make
at their own corner and mismatch sample, through the sign-off header and
netlist, so the drawn array enters with its extraction. No bench reads
another's results. The blocks and what each gives the model are listed below.

==============================  ==================================  ==========================================
Block simulation                Circuit                             Model parameters
==============================  ==================================  ==========================================
Array, DC sweeps                Drawn array, bias, comparator;      Each unit's current on the output and when
                                unit trim nodes at the mid-code     parked, the reference's, the bleeds on
                                sink, unit 0 and the reference on   IOUTP and IOUTN, the comparator's
                                their own DACs                      threshold with SWAP low and high
Array, AC at 6.1 and 20 MHz     The same, 0 and 31 units on IOUTP   Conductance and capacitance of the array
                                                                    at IOUTP against the code
Comparator, AC and .noise       The same, unit 0 and the reference  Sense-node and preamplifier poles, noise
                                parked                              of one firing and its correlation 15 ns on
Trim deck, DC sweep             All 31 unit trim DACs into the      The current of each of the 12 elements of
                                trim node's voltage, 13 codes       every unit's DAC, with its sign
Switching transient             Eight cells on leaf CK0 with their  Effective delay of a cell's current
                                drivers and the clock tree          turning on and off, from the load charge
==============================  ==================================  ==========================================

The comparator's noise is an estimate from .noise, because the transient is
noiseless. The model draws it for each firing, seeded from the mismatch
sample, and correlates it between the three firings of a decision. The
latch's own offset is divided by the preamplifier gain and is not in the
model, and the latch decides 1 ns after CMPCLK rises.

Each period the model adds the steered unit currents and the bleed on each
output, divides them between the 25 ohm load and the array's conductance,
and takes from the load's charge what the load and the array capacitance
store as the output moves, and what each switching cell's delay withholds.
The record holds the settled load currents at the end of each period and
the charge each load took over it.

The spectrum is taken from the differential charge per period of the
noise-shaped 6.1 MHz stream at -1 dBFS, once with every trim at mid code and
once after calibration, by caldac/spectrum.py. The rules are given below.

=============================  ==============================================
Item                           Value
=============================  ==============================================
Samples                        16,000 after 1,000 warm-up samples (244 tone
                               periods, coherent)
Window                         Periodic Hann
Bin                            25 kHz; band up to 20 MHz is bins 3 to 800
Tone power                     Its bin and one either side
Bins left out of the search    0 to 2 (DC) and the tone bin +-2
Spur power                     A local maximum and one bin either side
=============================  ==============================================

The ideal stream alone reads 86.1 dBc at 16,000 samples, set by the shaped
noise near 19.8 MHz.

The model bench's figures over three mismatch samples at each corner are
given below (model, CI run of a clean clone of revision 5c12418, extracted
array). The
transistor calib bench's calibrated error of its four units over five
samples stands beside the model's error of all 31 cells, which carries the
decision noise. The spectrum after calibration is set at every corner by the
shaped noise near 19.8 MHz, the same bin as the ideal stream's, and before
calibration by the second or third harmonic.

===============================  ==================  ==================  ==================
Figure                           tt_1v80_27c         ss_1v62_m40c        ff_1v98_85c
===============================  ==================  ==================  ==================
Calibration clocks, 31 cells     624.05              624.05              624.05
SFDR after calibration (dBc)     86.07 to 86.20      86.05 to 86.19      86.06 to 86.24
SFDR with trims at mid code      58.7 to 74.2        57.7 to 73.3        59.4 to 74.9
Largest calibrated error, 31     0.062 to 0.071 %    0.059 to 0.108 %    0.063 to 0.091 %
cells, noise in (model)
Calibrated error, four units     0.04 to 0.17 %      0.02 to 0.11 %      0.02 to 0.15 %
(calib, transistors)
Unit spread before trim          1.08 to 1.89 %      1.21 to 2.10 %      1.00 to 1.75 %
Comparator threshold, SWAP low   -0.11 to +0.66 %    -0.15 to +0.63 %    -0.06 to +0.70 %
Noise of one firing, 1 sigma     0.041 to 0.043 %    0.034 %             0.050 to 0.052 %
Passes ending at a range end     0                   0                   0
===============================  ==================  ==================  ==================

The thresholds with SWAP high are the same within 0.003 % of I_u with the
opposite sign, so the chopped search cancels them. Percentages are of the
reference cell's current. A unit's parked current exceeds its output current
by 0.037 to 0.074 % over these runs, and the reference's exceeded its own by
0.052 % in a tt sample outside them, so the difference largely cancels in the
trim. The model bench prints the reference's figure as ref_park_delta_pct.

.. image:: spectrum.png

8. Results
==========

The cell array is drawn, so the zout, step, startup and calib benches simulate
its capacitance extraction with the n-well sidewalls added, and every other
block is the schematic with estimated wire loads. The calibration FSM runs as
a d_cosim image of its RTL in calib and whole, and in calib the image also
decodes the trim codes, whose transistor decoder the whole and trim_dac
benches hold. Every output figure is read on the current that the 25 ohm
loads take. The figures below come from the CI run of a clean clone of
revision 97b1d50 unless the run column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 26 10 14 20

   * - Figure
     - Value
     - Limit
     - Corners
     - Run
   * - Settled output error, 100-sample stream, whole DAC
     - 0.053 LSB (ss), 0.008 LSB (tt), 0.045 LSB (ff)
     - 0.5 LSB
     - all three
     - whole
   * - Power at 400 MS/s (the FSM in d_cosim draws none)
     - 6.37 mW (tt; 5.45 mW at ss, 7.49 mW at ff)
     - 8 mW
     - tt_1v80_27c
     - whole
   * - Unit-cell output impedance at 20 MHz, 31 times the impedance at
       IOUTP with every unit steered there, so that every capacitance a cell
       and its wiring hang on the output counts
     - 303 kohm (ff), 497 kohm (tt), 629 kohm (ss)
     - 200 kohm min
     - all three
     - zout, extracted array
   * - Full-scale step settled to 0.5 LSB on the load
     - 0.73 to 1.34 ns, the longest at ff_1v98_85c and 85 C
     - 1.5 ns
     - all three, -40 and 85 C
     - step, extracted array
   * - The same step read on the pin current, no row
     - 1.15 to 1.29 ns
     - none
     - all three, -40 and 85 C
     - step, extracted array
   * - Step over five mismatch samples
     - 1.21 to 1.36 ns
     - 1.5 ns
     - ss_1v62_m40c, -40 C
     - step, signoff sim --samples 5, revision 2652229
   * - Unit current and mid-code trim current settled after a 200 ns ramp
     - 1.33 us (ff), 1.68 us (tt), 1.89 us (ss)
     - 2 us
     - all three
     - startup, extracted array
   * - Calibration clocks, reference and four units
     - 84.08
     - 160
     - all three, five samples each
     - calib, extracted array
   * - Calibrated unit error against the reference
     - 0.04 to 0.17 % (tt), 0.02 to 0.11 % (ss), 0.02 to 0.15 % (ff)
     - 0.25 %
     - all three, five samples each
     - calib, extracted array
   * - Unit error before trim, read after the start-up
     - 0.35 to 1.68 %
     - reported
     - all three, five samples each
     - calib, extracted array
   * - Settled output, model against transistors, 100 samples
     - 0.0079 LSB (tt), 0.0104 LSB (ss), 0.0206 LSB (ff)
     - 0.2 LSB
     - all three
     - whole, CI run of revision 5c12418
   * - Calibration clocks, all 31 cells
     - 624.05
     - 4096
     - all three, three samples each
     - model, CI run of revision 5c12418
   * - In-band SFDR after calibration, 6.1 MHz at -1 dBFS
     - 86.05 to 86.24 dBc
     - 60 dBc (66 dBc stretch)
     - all three, three samples each
     - model, CI run of revision 5c12418
   * - The same with every trim at mid code, no row
     - 57.7 to 74.9 dBc
     - none
     - all three, three samples each
     - model, CI run of revision 5c12418
   * - Largest calibrated error of the 31 cells, decision noise in
     - 0.059 to 0.108 %
     - none
     - all three, three samples each
     - model, CI run of revision 5c12418
   * - Decision noise, 3 sigma after majority and passes
     - 0.069 % (ss), 0.083 % (tt), 0.099 % (ff)
     - 0.10 % budget
     - all three
     - noise, signoff sim at revision e77eed6, estimate from .noise

The calibration error budget adds the largest calibrated error of the
noiseless transient and the 3-sigma decision noise at each corner, against
the 0.25 % limit. The transient figures are those of the table above, and
the noise is the estimate from .noise.

=============  =====================  ====================  ==========  =======
Corner         Noiseless calib error  Decision noise (3 s)  Sum         Limit
=============  =====================  ====================  ==========  =======
tt_1v80_27c    0.173 %                0.083 %               0.256 %     0.25 %
ss_1v62_m40c   0.108 %                0.069 %               0.177 %     0.25 %
ff_1v98_85c    0.147 %                0.099 %               0.246 %     0.25 %
=============  =====================  ====================  ==========  =======

The sum misses the limit at tt_1v80_27c by 0.006 %, set by one of the five
samples, and this budget line is listed in signoff/pending.

The plots below are drawn by doc/plots.py from the CI run of revision
97b1d50, both read on the load: the full-scale step at ff_1v98_85c and 85 C,
the slowest case, and the whole DAC on its 100-sample stream at tt_1v80_27c,
both with the extracted array. The layout of the array is drawn by
doc/layout_png.py.

.. image:: step.png
.. image:: whole.png
.. image:: cell_array.png

9. Limitations
==============

The drivers, trim DACs and comparator stay schematic with estimated wire
loads. The model's decision noise is an estimate from .noise, and the model
leaves out the latch's own offset and the clock skew between cells. The n-well sidewalls of the array are added to Magic's extraction from
the kit's junction figures at one reverse bias (0.6 V), so they do not follow
the voltage of their nodes. The recalibration step of section 4 takes the
model's drift with the transistor bench's residual. The logic bench and the stock flow are not built. The open items are listed in signoff/pending, which CI prints.

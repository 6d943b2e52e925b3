# caldac

caldac is a self-calibrating 5-bit unary current-steering DAC core for the
SKY130 process (sky130A, 1.8 V devices). It turns a third-order noise-shaped
5-bit stream at 400 MS/s into a 1 mA differential current for the 20 MHz
baseband of a radio transmitter. Thirty-one unit cells and a reference cell
are cascoded PMOS sources with cascoded switches and latched reduced-swing
drivers. At start-up a calibration state machine sets each unit cell's 8-bit
trim DAC against the reference cell through one comparator, searching twice
with the comparator inputs swapped so that its offset cancels.

## 1. Block diagram

```
 D[4:0] ──► input registers ──► thermometer decoder ──T[30:0]──► 32 latched drivers
 CLK ─────► clock tree (no gate) ──CLK_DAC──► input registers, drivers   │ GP GN GC
 IBIAS ───► bias ──► VBP VBC VBA                                         ▼
                      │   32 trim decoders and DACs ──► cell array (31 units + reference) ──► IOUTP IOUTN
                      │                                   │ CALA   │ CALB
                      ▼                                   ▼        ▼
                  preamp ◄── sense (R1 R2, swap) ◄────────┴────────┘
                      │
                      ▼
                  StrongARM ──CMP──► calibration FSM (clock gate, search, trim registers)
 RST_N ──────────────────────────────► TRIM, PARK, SWAP, HOLD, CMPCLK, CAL_DONE
```

## 2. Results

The table below holds the main figures. The cell array is drawn, so zout,
step, startup and calib simulate its capacitance extraction with the n-well
sidewalls added, and every other block is the schematic with estimated wire
loads. The calibration FSM runs as a d_cosim image of its RTL, which in calib
also decodes the trim codes. Every output figure is read on the current that
the 25 ohm loads take. Unless a row says otherwise, the figures come from the
CI run of a clean clone of revision 97b1d50 (2026-12-22), which took 49.7
minutes on eight cores.

| Figure | Value | Limit | Corners | Source |
|---|---|---|---|---|
| Settled output error, 100-sample stream, whole DAC | 0.053 LSB (ss), 0.008 LSB (tt), 0.045 LSB (ff) | 0.5 LSB | all three | whole, schematic with extracted array |
| Power at 400 MS/s (the FSM in d_cosim draws none) | 6.37 mW (tt; 5.45 mW at ss, 7.49 mW at ff) | 8 mW | tt_1v80_27c | whole |
| Unit-cell output impedance at 20 MHz | 303 kohm (ff), 497 kohm (tt), 629 kohm (ss) | 200 kohm min | all three | zout, extracted array |
| Full-scale step settled to 0.5 LSB, on the load | 0.73 to 1.34 ns, the longest at ff and 85 C | 1.5 ns | all three, -40 and 85 C | step, extracted array |
| Bias and trim start-up after a 200 ns supply ramp | 1.33 us (ff), 1.68 us (tt), 1.89 us (ss) | 2 us | all three | startup, extracted array |
| Calibration clocks, reference and four units | 84.08 | 160 | all three, five mismatch samples each | calib, extracted array |
| Calibrated unit error against the reference | 0.04 to 0.17 % (tt), 0.02 to 0.11 % (ss), 0.02 to 0.15 % (ff) | 0.25 % | all three, five mismatch samples each | calib, extracted array |
| Unit error before trim, reported | 0.35 to 1.68 % | none | all three, five samples each | calib, extracted array |
| Trim DAC worst DNL | 0.08 to 0.32 LSB over 60 samples (tt) | 0.5 LSB budget | tt_1v80_27c | trim_dac, `signoff sim --samples 60`, revision 0247d2e, schematic |
| Model against transistors, settled output over 100 samples | 0.0079 LSB (tt), 0.0104 LSB (ss), 0.0206 LSB (ff) | 0.2 LSB | all three | whole, CI run of revision 5c12418 |
| Calibration clocks, all 31 cells | 624.05 | 4096 | all three, three samples each | model, CI run of revision 5c12418 |
| In-band SFDR after calibration, 6.1 MHz at -1 dBFS | 86.05 to 86.24 dBc (58 to 75 dBc with trims at mid code) | 60 dBc (66 dBc stretch) | all three, three samples each | model, CI run of revision 5c12418 |
| Largest calibrated error of the 31 cells, decision noise in | 0.059 to 0.108 % | none (0.25 % for the four units on transistors) | all three, three samples each | model, CI run of revision 5c12418 |
| Recalibration step | 20 K (23 K from a drift of 3.4e-3 %/K and a residual of 0.17 %) | none | all three, three samples each | make recal at revision 5c12418, model block simulations (recalibration note) |
| IBIAS pin voltage | 0.70 V (ff), 0.74 V (tt), 0.79 V (ss) | 0.6 to 0.9 V compliance | all three | cell_op, `signoff sim --schematic`, revision 06798cb |
| Full-scale supply sensitivity | 1.15 %/V (ss, tt), 1.32 %/V (ff), 0.49 to 0.63 %/V with the IBIAS source held | none | all three | cell_op, `signoff sim --schematic`, revision 06798cb |

The specification's rows that are not met yet and the parts not built yet
(the logic bench, the stock flow) are listed in `signoff/pending`, which CI
prints. The datasheet is
doc/datasheet.rst, the review record doc/design_review.rst, the runs at the
crossings of the ranges doc/crossings.rst, and each design failure has a note
under doc/notes.

## 3. Use

On a fresh machine of this kind (sky130A under `$PDK_ROOT`, ngspice,
Icarus Verilog and Yosys on the path), run from the project root:

```
make whole    # the whole DAC on transistors at tt_1v80_27c, then the model on its stream
make test     # builds from source and runs the unit tests
```

Both install the Debian and PyPI packages the project uses first
(libopenblas-dev, numpy, scipy, pytest, pydsm, klayout and matplotlib).
`make whole` takes 15 to 30 minutes on one core, with the machine's load, and 5 GB of memory. `make layout`
draws the cell array into build/layout, and `make extracted` writes the
array's extraction with its n-well sidewalls, which the benches simulate.
`make recal` calibrates the model at each corner's own temperature from its
block simulations and reads the held trims at the other two of -40 C, 27 C
and 85 C, over three samples a corner (recalibration note).

The calibration FSM's d_cosim subcircuits in build/logic name their image as
$ROOT/build/logic/cal_fsm_nN.vvp. Replace $ROOT with the project's absolute
path before a deck includes them, because ngspice does not expand it and
without the image runs with no logic and no error. Their bridges take their
levels from the parameter vdd, which must equal VDDD.

## 4. Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine. CI runs `signoff run` on signoff/caldac.toml and signoff/cell_array.toml
(the drawn array: DRC, LVS, extraction and zout) over every bench at the
three corners, with fixed-seed mismatch samples where the specification asks
for them. The planted faults are a driver slip that the step bench must catch and a
trim DAC slip that the model bench's SFDR row must catch (both in
signoff/caldac.toml), and a missing via in the drawn array that LVS must
catch (in signoff/cell_array.toml). Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. The CI run of a clean clone of revision 5c12418 took
77.5 minutes on eight cores with six simulations at once, and the run time
of each bench is recorded in the transient-cost note.

## 5. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a file; `netlists.py` writes the array, the top and the step, zout, startup and power decks, and `well_sidewall.py` adds the n-well sidewalls to the array extraction |
| rtl/ | SystemVerilog of the decoder and the calibration FSM, and the scripts that turn them into kit-cell SPICE and a d_cosim image |
| benches/ | ngspice testbenches |
| caldac/ | Python package: stream, stimulus writer, measurements and spectrum, the model's block simulations, and the model and whole benches |
| model/ | Real-number SystemVerilog model of the core around the logic's RTL, and its run harness |
| layout/ | The klayout.db script of the cell array, and the configuration with which `make extracted` has the array extracted |
| tb/ | SystemVerilog testbenches of the logic |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, project-written cases and the planted faults |
| doc/ | Datasheet, design review, design notes and plots |

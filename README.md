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
 IBIAS ───► bias ──► VBP VBC VBT VBA                                     ▼
                      │             32 trim DACs ──► cell array (31 units + reference) ──► IOUTP IOUTN
                      │                                   │ CALA   │ CALB
                      ▼                                   ▼        ▼
                  preamp ◄── sense (R1 R2, swap) ◄────────┴────────┘
                      │
                      ▼
                  StrongARM ──CMP──► calibration FSM (clock gate, search, trim registers)
 RST_N ──────────────────────────────► TRIM, PARK, SWAP, HOLD, CMPCLK, CAL_DONE
```

## 2. Results

The table below holds the main figures, all from the schematic with estimated
wire loads (no block is drawn yet). Each names the bench and the run that made
it, on 2026-12-20: a `signoff sim` run at a named revision, or the CI run of a
clean clone of revision 3ff18d0. The clock tree delay is from a `signoff sim`
run made before the last change to the bias block (a cascode removed from its
internal copy), which does not touch the clock path.

| Figure | Value | Limit | Corners | Run |
|---|---|---|---|---|
| Settled output error, 100-sample stream, whole DAC | 0.015 LSB | 0.5 LSB | tt_1v80_27c | whole, `signoff sim`, revision 3ff18d0 |
| Power at 400 MS/s (the FSM in d_cosim draws none) | 3.68 mW | 8 mW | tt_1v80_27c | whole, as above |
| Unit-cell output impedance at 20 MHz | 414 kohm (ff), 620 kohm (tt), 739 kohm (ss) | 200 kohm min | all three | zout, CI run of revision 3ff18d0 |
| Full-scale step settled to 0.5 LSB | 1.23 to 1.46 ns; 1.78 ns at ss with 85 C | 1.5 ns | all three, -40 and 85 C | step, CI run of revision 3ff18d0 |
| Unit current, output state | 32.28 uA (tt), 32.19 uA (ss), 32.32 uA (ff) | 32.26 uA nominal | all three | cell_op, `signoff sim --schematic` |
| Calibration clocks, reference and four units | 68.06 | 160 | all three, five mismatch samples each | calib, CI run of revision 3ff18d0 |
| Calibrated unit error against the reference | 0.54 to 1.81 %, missed: the trim bias is still settling during calibration (doc/notes/trim_bias_settling.rst) | 0.25 % | all three, five mismatch samples each | calib, CI run of revision 3ff18d0 |
| Comparator decision noise, 3 sigma after majority and passes | 0.085 % (tt), 0.121 % (ff) | 0.10 % budget | tt, ff | noise, `signoff sim`, revision 3ab26c9, estimate from .noise |
| Clock tree delay, CLK to driver clock | 0.23 ns (ff) to 0.45 ns (ss, -40 C) | 0.55 ns budget | all three | step, `signoff sim` before the last bias change |

The specification's rows that are not met yet, and the parts not built yet
(the real-number model and its benches, the logic bench, the stock flow, the
array layout), are listed in `signoff/pending`, which CI prints. The datasheet
is doc/datasheet.rst and the review of the plan is doc/design_review.rst.

## 3. Use

On a fresh machine of this kind (sky130A under `$PDK_ROOT`, ngspice,
Icarus Verilog and Yosys on the path), run from the project root:

```
make whole    # the whole DAC on transistors at tt_1v80_27c, figures printed
make test     # builds from source and runs the unit tests
```

Both install the Debian and PyPI packages the project uses first
(libopenblas-dev, numpy, scipy, pytest and pydsm). `make whole` takes about
half an hour on one core.

## 4. Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine. CI runs `signoff run signoff/caldac.toml` over every bench at the
three corners, with fixed-seed mismatch samples where the specification asks
for them. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

## 5. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a file; `netlists.py` writes the array, the top and two decks |
| rtl/ | SystemVerilog of the decoder and the calibration FSM, and the scripts that turn them into kit-cell SPICE and a d_cosim image |
| benches/ | ngspice testbenches |
| caldac/ | Python package: stream, stimulus writer and measurements |
| tb/ | SystemVerilog testbenches of the logic |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, project-written cases and the planted fault |
| doc/ | Datasheet, design review, design notes and plots |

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

The table below holds the main figures of this revision, all from the
schematic with estimated wire loads (no block is drawn yet). Each names the
run that made it; `signoff sim` runs were made on 2026-12-20 from this
revision, and CI renews every corner on each landing.

RESULTS_TABLE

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

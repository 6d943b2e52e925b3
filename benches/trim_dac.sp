trim_dac testbench: transfer, linearity and output compliance
* ==============================================================================
* trim_dac.sp : trim DAC codes, DNL and compliance
* ==============================================================================

.include ../spice/trim_dac.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}

* VBT diode as the bias block will reproduce it: 64 units at 64 LSB
xdiode VBT VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibt VBT 0 1.032u

* ------------------------------------------------------------------------------
* Bits from logic outputs
* ------------------------------------------------------------------------------
* bit k of the swept code, 0 or VDDD
vcode CODE 0 0
bb7 S7 0 v = v(VDDD) * (floor((v(CODE) + 0.5) / 128) - 2 * floor((v(CODE) + 0.5) / 256))
bb6 S6 0 v = v(VDDD) * (floor((v(CODE) + 0.5) / 64) - 2 * floor((v(CODE) + 0.5) / 128))
bb5 S5 0 v = v(VDDD) * (floor((v(CODE) + 0.5) / 32) - 2 * floor((v(CODE) + 0.5) / 64))
bb4 S4 0 v = v(VDDD) * (floor((v(CODE) + 0.5) / 16) - 2 * floor((v(CODE) + 0.5) / 32))
bb3 S3 0 v = v(VDDD) * (floor((v(CODE) + 0.5) / 8) - 2 * floor((v(CODE) + 0.5) / 16))
bb2 S2 0 v = v(VDDD) * (floor((v(CODE) + 0.5) / 4) - 2 * floor((v(CODE) + 0.5) / 8))
bb1 S1 0 v = v(VDDD) * (floor((v(CODE) + 0.5) / 2) - 2 * floor((v(CODE) + 0.5) / 4))
bb0 S0 0 v = v(VDDD) * (floor((v(CODE) + 0.5) / 1) - 2 * floor((v(CODE) + 0.5) / 2))
rb7 S7 B7 1k
rb6 S6 B6 1k
rb5 S5 B5 1k
rb4 S4 B4 1k
rb3 S3 B3 1k
rb2 S2 B2 1k
rb1 S1 B1 1k
rb0 S0 B0 1k

* ------------------------------------------------------------------------------
* Trim node held by a bench source
* ------------------------------------------------------------------------------
vtrim TRIM 0 {vdd-0.5}

xdut VDDA VDDD 0 VBT B7 B6 B5 B4 B3 B2 B1 B0 TRIM trim_dac

.control
set noaskquit

* every code at the nominal trim node
dc vcode 0 255 1
let current = i(vtrim)
let lsb = (current[255] - current[0]) / 255
let step = current[1,255] - current[0,254]
let dnl = step / lsb - 1
let ideal = current[0] + lsb * vector(256)
let inl = (current - ideal) / lsb
let dnl_worst = vecmax(abs(dnl))
let inl_worst = vecmax(abs(inl))
let lsb_na = lsb * 1e9
let zero_code_na = current[0] * 1e9
let full_scale_ua = current[255] * 1e6
let mid_code_ua = current[128] * 1e6
echo "lsb_na = $&lsb_na"
echo "zero_code_na = $&zero_code_na"
echo "full_scale_ua = $&full_scale_ua"
echo "mid_code_ua = $&mid_code_ua"
echo "dnl_worst_lsb = $&dnl_worst"
echo "inl_worst_lsb = $&inl_worst"
set lsb_value = $&lsb

* full scale against the trim node, 1.15 V to VDDA - 0.35 V
alter vcode dc = 255
op
let trim_top = v(vdda) - 0.35
set trim_top = $&trim_top
dc vtrim 1.15 $trim_top 0.01
let current = i(vtrim)
let last = length(current) - 1
let compliance_lsb = (current[0] - current[last]) / $lsb_value
echo "compliance_lsb = $&compliance_lsb"
.endc

.end

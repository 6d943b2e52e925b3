trim_dac: codes, DNL and compliance of one trim DAC on the bias block
* ==============================================================================
* trim_dac.sp : trim DAC codes, DNL and compliance
* ==============================================================================

.include ibias_source.spice
.include ../spice/bias.spice
.include ../spice/trim_dac.spice
.include ../spice/trim_decoder.spice

* ------------------------------------------------------------------------------
* Supplies, bias and the load of the array on VBP
* ------------------------------------------------------------------------------
vss  VSS  0 0
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
iref IBREF 0 10u
xsource VDDA IBREF IBIAS ibias_source
xbias VDDA VSS IBIAS VBP VBC VBA bias
xvbpload VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 m=128 mult=128 ad=0.995 as=0.995 pd=7.44 ps=7.44

* ------------------------------------------------------------------------------
* Bits from logic outputs
* ------------------------------------------------------------------------------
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
* Trim node held at the cells' level
* ------------------------------------------------------------------------------
vtrim TRIM 0 {vdd-0.44}

xdecoder VDDA VSS B7 B6 B5 B4 B3 B2 B1 B0
+ U0 U0N U1 U1N U2 U2N U3 U3N U4 U4N U5 U5N U6 U6N L4 L4N L3 L3N L2 L2N L1 L1N L0 L0N trim_decoder
xdut VDDA VSS VBP U0 U0N U1 U1N U2 U2N U3 U3N U4 U4N U5 U5N U6 U6N L4 L4N L3 L3N L2 L2N L1 L1N L0 L0N TRIM trim_dac

.control
set noaskquit

* every code, cell current rising as the sink falls
dc vcode 0 255 1
let cell = i(vtrim)
let lsb = (cell[255] - cell[0]) / 255
let step = cell[1,255] - cell[0,254]
let dnl = step / lsb - 1
let ideal = cell[0] + lsb * vector(256)
let inl = (cell - ideal) / lsb
let dnl_worst_lsb = vecmax(abs(dnl))
let inl_worst_lsb = vecmax(abs(inl))
let lsb_na = lsb * 1e9
let range_ua = (cell[255] - cell[0]) * 1e6
let mid_sink_ua = -cell[128] * 1e6
print lsb_na range_ua mid_sink_ua dnl_worst_lsb inl_worst_lsb
set lsb_value = $&lsb

* code 0 against the trim node, VDDA - 0.7 V to VDDA - 0.3 V
* The cells hold it at VDDA - 0.44 V to VDDA - 0.58 V over the corners.
alter vcode dc = 0
op
let trim_low = v(vdda) - 0.7
let trim_top = v(vdda) - 0.3
set trim_low = $&trim_low
set trim_top = $&trim_top
dc vtrim $trim_low $trim_top 0.01
let sink = -i(vtrim)
let last = length(sink) - 1
let compliance_lsb = abs(sink[0] - sink[last]) / $lsb_value
print compliance_lsb
.endc

.end

comparator testbench: sense, preamp and StrongARM with swapped inputs
* ==============================================================================
* comparator.sp : chained comparator decisions at half a step
* ==============================================================================

.include ../spice/sense.spice
.include ../spice/preamp.spice
.include ../spice/strongarm.spice

.option reltol=1e-4 vntol=1e-7 abstol=1e-13

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}

* VBA diode as the bias block will reproduce it
xdiode VBA VBA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
iba VBA 0 10u

* ------------------------------------------------------------------------------
* Cell and reference stand-ins
* ------------------------------------------------------------------------------
* I_u each, with a floating source that moves half the difference from one to
* the other: +0.05 % of I_u up to 160 ns and -0.05 % after
.param iu = 32.258u
.param half = {0.0005 * iu / 2}
ia VDDA NA dc {iu} ac 1
ib VDDA NB dc {iu} ac 1 180
idelta NB NA pwl(0 0 0.5n 0 0.6n {half} 159.95n {half} 160.05n {-half} 320n {-half})
cna NA 0 50f
cnb NB 0 50f

* switch and output cascode copies with gates at VSS, wells at the common node
xma7 NA7 0 NA  NA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
xma8 CALA 0 NA7 NA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xmb7 NB7 0 NB  NB sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
xmb8 CALB 0 NB7 NB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* ------------------------------------------------------------------------------
* SWAP and CMPCLK from logic outputs
* ------------------------------------------------------------------------------
vswap SWAPS 0 pwl(0 0 79.95n 0 80.05n {vdd} 239.95n {vdd} 240.05n 0)
rswap SWAPS SWAP 500
vclk CLKS 0 pwl(
+ 0 0
+ 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0
+ 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0
+ 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0
+ 119.95n 0 120.05n {vdd} 124.95n {vdd} 125.05n 0
+ 129.95n 0 130.05n {vdd} 134.95n {vdd} 135.05n 0
+ 139.95n 0 140.05n {vdd} 144.95n {vdd} 145.05n 0
+ 199.95n 0 200.05n {vdd} 204.95n {vdd} 205.05n 0
+ 209.95n 0 210.05n {vdd} 214.95n {vdd} 215.05n 0
+ 219.95n 0 220.05n {vdd} 224.95n {vdd} 225.05n 0
+ 279.95n 0 280.05n {vdd} 284.95n {vdd} 285.05n 0
+ 289.95n 0 290.05n {vdd} 294.95n {vdd} 295.05n 0
+ 299.95n 0 300.05n {vdd} 304.95n {vdd} 305.05n 0
+ )
rclk CLKS CLK 500

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
xsense  VDDA VDDD 0 CALA CALB SWAP SA SB sense
xpre    VDDA 0 VBA SA SB PP PN preamp
xlatch  VDDA 0 CLK PP PN CMP strongarm

* logic input as the load of CMP
xlp CMPB CMP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln CMPB CMP 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.nodeset v(xlatch.Q)=0 v(xlatch.QB)={vdd}

.control
set noaskquit

* operating point with equal currents
op
let vsup = v(vdda)
let sense_v = v(sa)
let sense_diff = v(sa) - v(sb)
let pre_diff = v(pp) - v(pn)
let pre_cm = (v(pp) + v(pn)) / 2
echo "sense_v = $&sense_v"
echo "preamp_cm_v = $&pre_cm"
set sense_diff = $&sense_diff
set pre_diff = $&pre_diff
set sense_v = $&sense_v

* gain and sense time constant from a differential AC current
ac dec 40 1k 10g
let zdiff = mag(v(sa) - v(sb))
let gain_curve = mag(v(pp) - v(pn)) / zdiff
let preamp_gain = gain_curve[0]
let zcorner = zdiff[0] / sqrt(2)
meas ac f_sense when zdiff=$&zcorner fall=1
let sense_tau_ns = 1e9 / (2 * pi * f_sense)
echo "preamp_gain = $&preamp_gain"
let gcorner = preamp_gain / sqrt(2)
meas ac f_chain when gain_curve=$&gcorner fall=1
let chain_tau_ns = 1e9 / (2 * pi * f_chain)
echo "chain_tau_ns = $&chain_tau_ns"
echo "sense_tau_ns = $&sense_tau_ns"
set gain = $&preamp_gain

* input-referred offset at equal currents, in uV at the sense nodes
let offset_uv = 1e6 * $pre_diff / $gain
let offset_pct = 100 * $pre_diff / $gain / $sense_v
let resistor_offset_uv = 1e6 * $sense_diff
echo "offset_uv = $&offset_uv"
echo "offset_pct = $&offset_pct"
echo "resistor_offset_uv = $&resistor_offset_uv"

* Pelgrom estimate from the kit's lvt coefficient (10.89 mV um): preamp pair
* of 120 um^2 and latch pair of 2 um^2 divided by the preamp gain
let pair_sigma = sqrt(2) * 10.89e-3 / sqrt(120)
let latch_sigma = sqrt(2) * 10.89e-3 / sqrt(2) / $gain
let offset_sigma_est_uv = 1e6 * sqrt(pair_sigma^2 + latch_sigma^2)
echo "offset_sigma_est_uv = $&offset_sigma_est_uv"

* twelve decisions, three per phase, expected 1 1 1 0 0 0 1 1 1 0 0 0
tran 10p 320n 0 20p
let level = v(vdda)[0] / 2
set level = $&level
let vsup_tran = v(vdda)[0]
meas tran sample1 find v(cmp) at=49.9n
meas tran sample2 find v(cmp) at=59.9n
meas tran sample3 find v(cmp) at=69.9n
meas tran sample4 find v(cmp) at=129.9n
meas tran sample5 find v(cmp) at=139.9n
meas tran sample6 find v(cmp) at=149.9n
meas tran sample7 find v(cmp) at=209.9n
meas tran sample8 find v(cmp) at=219.9n
meas tran sample9 find v(cmp) at=229.9n
meas tran sample10 find v(cmp) at=289.9n
meas tran sample11 find v(cmp) at=299.9n
meas tran sample12 find v(cmp) at=309.9n
let wrong = abs(floor(sample1 / vsup_tran + 0.5) - 1) + abs(floor(sample2 / vsup_tran + 0.5) - 1) + abs(floor(sample3 / vsup_tran + 0.5) - 1) + abs(floor(sample4 / vsup_tran + 0.5) - 0) + abs(floor(sample5 / vsup_tran + 0.5) - 0) + abs(floor(sample6 / vsup_tran + 0.5) - 0) + abs(floor(sample7 / vsup_tran + 0.5) - 1) + abs(floor(sample8 / vsup_tran + 0.5) - 1) + abs(floor(sample9 / vsup_tran + 0.5) - 1) + abs(floor(sample10 / vsup_tran + 0.5) - 0) + abs(floor(sample11 / vsup_tran + 0.5) - 0) + abs(floor(sample12 / vsup_tran + 0.5) - 0)
echo "decisions_wrong = $&wrong"

* decision time from CLK to half a supply of latch output difference, which
* shows even where CMP holds its level
let either = abs(v(xlatch.outa) - v(xlatch.outb))
let worst = 0
foreach t 39.9n 119.9n 199.9n 279.9n
  meas tran delay trig v(clk) val=$level rise=1 td=$t targ either val=$level rise=1 td=$t
  if delay > worst
    let worst = delay
  end
end
let decision_ns = worst * 1e9
echo "decision_ns = $&decision_ns"

* preamp output at the first firing, the latch's input signal
meas tran latch_in find v(pp) at=39.9n
meas tran latch_ref find v(pn) at=39.9n
let latch_input_mv = 1e3 * (latch_in - latch_ref)
echo "latch_input_mv = $&latch_input_mv"
.endc

.end

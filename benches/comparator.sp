comparator testbench: sense, preamp and StrongARM with swapped inputs
* ==============================================================================
* comparator.sp : chained comparator decisions and trial-step memory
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
* the other: +0.05 % of I_u up to 160 ns and -0.05 % after. From 320 ns each
* case holds one trial's difference for 120 ns, then steps to the next trial's
* for 80 ns and fires 30, 50 and 70 ns after the step as the FSM does. A search
* step is 0.1 % of I_u of difference.
.param iu = 32.258u
.param half = {0.0005 * iu / 2}
.param step = {0.001 * iu / 2}
ia VDDA NA dc {iu} ac 1
ib VDDA NB dc {iu} ac 1 180
idelta NB NA pwl(
+ 0n 0 0.5n 0 0.6n {half} 159.95n {half}
+ 160.05n {-half} 319.95n {-half} 320.05n {31*step} 439.95n {31*step}
+ 440.05n {-1*step} 519.95n {-1*step} 520.05n {-31*step} 639.95n {-31*step}
+ 640.05n {1*step} 719.95n {1*step} 720.05n {23*step} 839.95n {23*step}
+ 840.05n {-9*step} 919.95n {-9*step} 920.05n {-23*step} 1039.95n {-23*step}
+ 1040.05n {9*step} 1119.95n {9*step} 1120.05n {7*step} 1239.95n {7*step}
+ 1240.05n {-5*step} 1319.95n {-5*step} 1320.05n {-7*step} 1439.95n {-7*step}
+ 1440.05n {5*step} 1519.95n {5*step} 1520.05n {5*step} 1639.95n {5*step}
+ 1640.05n {-3*step} 1719.95n {-3*step} 1720.05n {-5*step} 1839.95n {-5*step}
+ 1840.05n {3*step} 1919.95n {3*step} 1920.05n {3*step} 2039.95n {3*step}
+ 2040.05n {-2*step} 2119.95n {-2*step} 2120.05n {-3*step} 2239.95n {-3*step}
+ 2240.05n {2*step} 2319.95n {2*step} 2320.05n {31*step} 2439.95n {31*step}
+ 2440.05n {-1*step} 2519.95n {-1*step} 2520.05n {-31*step} 2639.95n {-31*step}
+ 2640.05n {1*step} 2719.95n {1*step} 2720.05n {23*step} 2839.95n {23*step}
+ 2840.05n {-9*step} 2919.95n {-9*step} 2920.05n {-23*step} 3039.95n {-23*step}
+ 3040.05n {9*step} 3119.95n {9*step} 3120.05n {7*step} 3239.95n {7*step}
+ 3240.05n {-5*step} 3319.95n {-5*step} 3320.05n {-7*step} 3439.95n {-7*step}
+ 3440.05n {5*step} 3519.95n {5*step} 3520.05n {5*step} 3639.95n {5*step}
+ 3640.05n {-3*step} 3719.95n {-3*step} 3720.05n {-5*step} 3839.95n {-5*step}
+ 3840.05n {3*step} 3919.95n {3*step} 3920.05n {3*step} 4039.95n {3*step}
+ 4040.05n {-2*step} 4119.95n {-2*step} 4120.05n {-3*step} 4239.95n {-3*step}
+ 4240.05n {2*step}
+ )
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
vswap SWAPS 0 pwl(0 0 79.95n 0 80.05n {vdd} 239.95n {vdd} 240.05n 0 2319.95n 0 2320.05n {vdd})
rswap SWAPS SWAP 500
vclk CLKS 0 pwl(
+ 0 0
+ 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0
+ 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0
+ 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0
+ 109.95n 0 110.05n {vdd} 114.95n {vdd} 115.05n 0
+ 129.95n 0 130.05n {vdd} 134.95n {vdd} 135.05n 0
+ 149.95n 0 150.05n {vdd} 154.95n {vdd} 155.05n 0
+ 189.95n 0 190.05n {vdd} 194.95n {vdd} 195.05n 0
+ 209.95n 0 210.05n {vdd} 214.95n {vdd} 215.05n 0
+ 229.95n 0 230.05n {vdd} 234.95n {vdd} 235.05n 0
+ 269.95n 0 270.05n {vdd} 274.95n {vdd} 275.05n 0
+ 289.95n 0 290.05n {vdd} 294.95n {vdd} 295.05n 0
+ 309.95n 0 310.05n {vdd} 314.95n {vdd} 315.05n 0
+ 469.95n 0 470.05n {vdd} 474.95n {vdd} 475.05n 0
+ 489.95n 0 490.05n {vdd} 494.95n {vdd} 495.05n 0
+ 509.95n 0 510.05n {vdd} 514.95n {vdd} 515.05n 0
+ 669.95n 0 670.05n {vdd} 674.95n {vdd} 675.05n 0
+ 689.95n 0 690.05n {vdd} 694.95n {vdd} 695.05n 0
+ 709.95n 0 710.05n {vdd} 714.95n {vdd} 715.05n 0
+ 869.95n 0 870.05n {vdd} 874.95n {vdd} 875.05n 0
+ 889.95n 0 890.05n {vdd} 894.95n {vdd} 895.05n 0
+ 909.95n 0 910.05n {vdd} 914.95n {vdd} 915.05n 0
+ 1069.95n 0 1070.05n {vdd} 1074.95n {vdd} 1075.05n 0
+ 1089.95n 0 1090.05n {vdd} 1094.95n {vdd} 1095.05n 0
+ 1109.95n 0 1110.05n {vdd} 1114.95n {vdd} 1115.05n 0
+ 1269.95n 0 1270.05n {vdd} 1274.95n {vdd} 1275.05n 0
+ 1289.95n 0 1290.05n {vdd} 1294.95n {vdd} 1295.05n 0
+ 1309.95n 0 1310.05n {vdd} 1314.95n {vdd} 1315.05n 0
+ 1469.95n 0 1470.05n {vdd} 1474.95n {vdd} 1475.05n 0
+ 1489.95n 0 1490.05n {vdd} 1494.95n {vdd} 1495.05n 0
+ 1509.95n 0 1510.05n {vdd} 1514.95n {vdd} 1515.05n 0
+ 1669.95n 0 1670.05n {vdd} 1674.95n {vdd} 1675.05n 0
+ 1689.95n 0 1690.05n {vdd} 1694.95n {vdd} 1695.05n 0
+ 1709.95n 0 1710.05n {vdd} 1714.95n {vdd} 1715.05n 0
+ 1869.95n 0 1870.05n {vdd} 1874.95n {vdd} 1875.05n 0
+ 1889.95n 0 1890.05n {vdd} 1894.95n {vdd} 1895.05n 0
+ 1909.95n 0 1910.05n {vdd} 1914.95n {vdd} 1915.05n 0
+ 2069.95n 0 2070.05n {vdd} 2074.95n {vdd} 2075.05n 0
+ 2089.95n 0 2090.05n {vdd} 2094.95n {vdd} 2095.05n 0
+ 2109.95n 0 2110.05n {vdd} 2114.95n {vdd} 2115.05n 0
+ 2269.95n 0 2270.05n {vdd} 2274.95n {vdd} 2275.05n 0
+ 2289.95n 0 2290.05n {vdd} 2294.95n {vdd} 2295.05n 0
+ 2309.95n 0 2310.05n {vdd} 2314.95n {vdd} 2315.05n 0
+ 2469.95n 0 2470.05n {vdd} 2474.95n {vdd} 2475.05n 0
+ 2489.95n 0 2490.05n {vdd} 2494.95n {vdd} 2495.05n 0
+ 2509.95n 0 2510.05n {vdd} 2514.95n {vdd} 2515.05n 0
+ 2669.95n 0 2670.05n {vdd} 2674.95n {vdd} 2675.05n 0
+ 2689.95n 0 2690.05n {vdd} 2694.95n {vdd} 2695.05n 0
+ 2709.95n 0 2710.05n {vdd} 2714.95n {vdd} 2715.05n 0
+ 2869.95n 0 2870.05n {vdd} 2874.95n {vdd} 2875.05n 0
+ 2889.95n 0 2890.05n {vdd} 2894.95n {vdd} 2895.05n 0
+ 2909.95n 0 2910.05n {vdd} 2914.95n {vdd} 2915.05n 0
+ 3069.95n 0 3070.05n {vdd} 3074.95n {vdd} 3075.05n 0
+ 3089.95n 0 3090.05n {vdd} 3094.95n {vdd} 3095.05n 0
+ 3109.95n 0 3110.05n {vdd} 3114.95n {vdd} 3115.05n 0
+ 3269.95n 0 3270.05n {vdd} 3274.95n {vdd} 3275.05n 0
+ 3289.95n 0 3290.05n {vdd} 3294.95n {vdd} 3295.05n 0
+ 3309.95n 0 3310.05n {vdd} 3314.95n {vdd} 3315.05n 0
+ 3469.95n 0 3470.05n {vdd} 3474.95n {vdd} 3475.05n 0
+ 3489.95n 0 3490.05n {vdd} 3494.95n {vdd} 3495.05n 0
+ 3509.95n 0 3510.05n {vdd} 3514.95n {vdd} 3515.05n 0
+ 3669.95n 0 3670.05n {vdd} 3674.95n {vdd} 3675.05n 0
+ 3689.95n 0 3690.05n {vdd} 3694.95n {vdd} 3695.05n 0
+ 3709.95n 0 3710.05n {vdd} 3714.95n {vdd} 3715.05n 0
+ 3869.95n 0 3870.05n {vdd} 3874.95n {vdd} 3875.05n 0
+ 3889.95n 0 3890.05n {vdd} 3894.95n {vdd} 3895.05n 0
+ 3909.95n 0 3910.05n {vdd} 3914.95n {vdd} 3915.05n 0
+ 4069.95n 0 4070.05n {vdd} 4074.95n {vdd} 4075.05n 0
+ 4089.95n 0 4090.05n {vdd} 4094.95n {vdd} 4095.05n 0
+ 4109.95n 0 4110.05n {vdd} 4114.95n {vdd} 4115.05n 0
+ 4269.95n 0 4270.05n {vdd} 4274.95n {vdd} 4275.05n 0
+ 4289.95n 0 4290.05n {vdd} 4294.95n {vdd} 4295.05n 0
+ 4309.95n 0 4310.05n {vdd} 4314.95n {vdd} 4315.05n 0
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
tran 10p 4325n 0 20p
let level = v(vdda)[0] / 2
set level = $&level
let vsup_tran = v(vdda)[0]
meas tran sample1 find v(cmp) at=39.9n
meas tran sample2 find v(cmp) at=59.9n
meas tran sample3 find v(cmp) at=79.9n
meas tran sample4 find v(cmp) at=119.9n
meas tran sample5 find v(cmp) at=139.9n
meas tran sample6 find v(cmp) at=159.9n
meas tran sample7 find v(cmp) at=199.9n
meas tran sample8 find v(cmp) at=219.9n
meas tran sample9 find v(cmp) at=239.9n
meas tran sample10 find v(cmp) at=279.9n
meas tran sample11 find v(cmp) at=299.9n
meas tran sample12 find v(cmp) at=319.9n
let wrong = abs(floor(sample1 / vsup_tran + 0.5) - 1) + abs(floor(sample2 / vsup_tran + 0.5) - 1) + abs(floor(sample3 / vsup_tran + 0.5) - 1) + abs(floor(sample4 / vsup_tran + 0.5) - 0) + abs(floor(sample5 / vsup_tran + 0.5) - 0) + abs(floor(sample6 / vsup_tran + 0.5) - 0) + abs(floor(sample7 / vsup_tran + 0.5) - 1) + abs(floor(sample8 / vsup_tran + 0.5) - 1) + abs(floor(sample9 / vsup_tran + 0.5) - 1) + abs(floor(sample10 / vsup_tran + 0.5) - 0) + abs(floor(sample11 / vsup_tran + 0.5) - 0) + abs(floor(sample12 / vsup_tran + 0.5) - 0)
echo "decisions_wrong = $&wrong"

* Trial-step cases, SWAP low then high. The 32-step change to one step from
* balance may be decided wrong, since the redundant search takes back a wrong
* decision within 8 steps of balance there. The other cases end one search
* step beyond that slack after each trial step (32, 12, 8 and 5) and must be
* right.
compose case_at values 479.9n 679.9n 879.9n 1079.9n 1279.9n 1479.9n 1679.9n 1879.9n 2079.9n 2279.9n 2479.9n 2679.9n 2879.9n 3079.9n 3279.9n 3479.9n 3679.9n 3879.9n 4079.9n 4279.9n
compose case_expect values 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0
compose case_largest values 1 1 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0
let largest_firings_wrong = 0
let largest_decisions_wrong = 0
let relied_firings_wrong = 0
let relied_decisions_wrong = 0
let index = 0
while index < length(case_at)
  let ones = 0
  let firings_wrong = 0
  foreach offset 0 20n 40n
    let at = case_at[index] + $offset
    meas tran fired find v(cmp) at=$&at
    let high = fired gt vsup_tran / 2
    let ones = ones + high
    let firings_wrong = firings_wrong + abs(high - case_expect[index])
  end
  let decision_wrong = abs((ones gt 1) - case_expect[index])
  let largest_firings_wrong = largest_firings_wrong + case_largest[index] * firings_wrong
  let largest_decisions_wrong = largest_decisions_wrong + case_largest[index] * decision_wrong
  let relied_firings_wrong = relied_firings_wrong + (1 - case_largest[index]) * firings_wrong
  let relied_decisions_wrong = relied_decisions_wrong + (1 - case_largest[index]) * decision_wrong
  let index = index + 1
end
echo "largest_firings_wrong = $&largest_firings_wrong"
echo "largest_decisions_wrong = $&largest_decisions_wrong"
echo "relied_firings_wrong = $&relied_firings_wrong"
echo "relied_decisions_wrong = $&relied_decisions_wrong"

* decision time from CLK to half a supply of latch output difference, which
* shows even where CMP holds its level
let either = abs(v(xlatch.outa) - v(xlatch.outb))
let worst = 0
foreach t 29.9n 109.9n 189.9n 269.9n
  meas tran delay trig v(clk) val=$level rise=1 td=$t targ either val=$level rise=1 td=$t
  if delay > worst
    let worst = delay
  end
end
let decision_ns = worst * 1e9
echo "decision_ns = $&decision_ns"

* preamp output at the first firing, the latch's input signal
meas tran latch_in find v(pp) at=29.9n
meas tran latch_ref find v(pn) at=29.9n
let latch_input_mv = 1e3 * (latch_in - latch_ref)
echo "latch_input_mv = $&latch_input_mv"
.endc

.end

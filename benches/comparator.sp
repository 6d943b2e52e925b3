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
* and fires 40, 55 and 70 ns later, or 80 ns later still where the FSM holds
* the trial for a slot. A search step is 0.1 % of I_u of difference.
.param iu = 32.258u
.param half = {0.0005 * iu / 2}
.param step = {0.001 * iu / 2}
ia VDDA NA dc {iu} ac 1
ib VDDA NB dc {iu} ac 1 180
idelta NB NA pwl(
+ 0n 0 0.5n 0 0.6n {half} 159.95n {half}
+ 160.05n {-half} 319.95n {-half} 320.05n {31*step} 439.95n {31*step}
+ 440.05n {-1*step} 519.95n {-1*step} 520.05n {-31*step} 639.95n {-31*step}
+ 640.05n {1*step} 719.95n {1*step} 720.05n {31*step} 839.95n {31*step}
+ 840.05n {-1*step} 999.95n {-1*step} 1000.05n {-31*step} 1119.95n {-31*step}
+ 1120.05n {1*step} 1279.95n {1*step} 1280.05n {15*step} 1399.95n {15*step}
+ 1400.05n {-1*step} 1559.95n {-1*step} 1560.05n {-15*step} 1679.95n {-15*step}
+ 1680.05n {1*step} 1839.95n {1*step} 1840.05n {7*step} 1959.95n {7*step}
+ 1960.05n {-1*step} 2039.95n {-1*step} 2040.05n {-7*step} 2159.95n {-7*step}
+ 2160.05n {1*step} 2239.95n {1*step} 2240.05n {3*step} 2359.95n {3*step}
+ 2360.05n {-1*step} 2439.95n {-1*step} 2440.05n {-3*step} 2559.95n {-3*step}
+ 2560.05n {1*step} 2639.95n {1*step} 2640.05n {1*step} 2759.95n {1*step}
+ 2760.05n {-1*step} 2839.95n {-1*step} 2840.05n {-1*step} 2959.95n {-1*step}
+ 2960.05n {1*step} 3039.95n {1*step} 3040.05n {31*step} 3159.95n {31*step}
+ 3160.05n {-1*step} 3239.95n {-1*step} 3240.05n {-31*step} 3359.95n {-31*step}
+ 3360.05n {1*step} 3439.95n {1*step} 3440.05n {31*step} 3559.95n {31*step}
+ 3560.05n {-1*step} 3719.95n {-1*step} 3720.05n {-31*step} 3839.95n {-31*step}
+ 3840.05n {1*step} 3999.95n {1*step} 4000.05n {15*step} 4119.95n {15*step}
+ 4120.05n {-1*step} 4279.95n {-1*step} 4280.05n {-15*step} 4399.95n {-15*step}
+ 4400.05n {1*step} 4559.95n {1*step} 4560.05n {7*step} 4679.95n {7*step}
+ 4680.05n {-1*step} 4759.95n {-1*step} 4760.05n {-7*step} 4879.95n {-7*step}
+ 4880.05n {1*step} 4959.95n {1*step} 4960.05n {3*step} 5079.95n {3*step}
+ 5080.05n {-1*step} 5159.95n {-1*step} 5160.05n {-3*step} 5279.95n {-3*step}
+ 5280.05n {1*step} 5359.95n {1*step} 5360.05n {1*step} 5479.95n {1*step}
+ 5480.05n {-1*step} 5559.95n {-1*step} 5560.05n {-1*step} 5679.95n {-1*step}
+ 5680.05n {1*step}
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
vswap SWAPS 0 pwl(0 0 79.95n 0 80.05n {vdd} 239.95n {vdd} 240.05n 0 3039.95n 0 3040.05n {vdd})
rswap SWAPS SWAP 500
vclk CLKS 0 pwl(
+ 0 0
+ 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0
+ 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0
+ 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0
+ 119.95n 0 120.05n {vdd} 124.95n {vdd} 125.05n 0
+ 134.95n 0 135.05n {vdd} 139.95n {vdd} 140.05n 0
+ 149.95n 0 150.05n {vdd} 154.95n {vdd} 155.05n 0
+ 199.95n 0 200.05n {vdd} 204.95n {vdd} 205.05n 0
+ 214.95n 0 215.05n {vdd} 219.95n {vdd} 220.05n 0
+ 229.95n 0 230.05n {vdd} 234.95n {vdd} 235.05n 0
+ 279.95n 0 280.05n {vdd} 284.95n {vdd} 285.05n 0
+ 294.95n 0 295.05n {vdd} 299.95n {vdd} 300.05n 0
+ 309.95n 0 310.05n {vdd} 314.95n {vdd} 315.05n 0
+ 479.95n 0 480.05n {vdd} 484.95n {vdd} 485.05n 0
+ 494.95n 0 495.05n {vdd} 499.95n {vdd} 500.05n 0
+ 509.95n 0 510.05n {vdd} 514.95n {vdd} 515.05n 0
+ 679.95n 0 680.05n {vdd} 684.95n {vdd} 685.05n 0
+ 694.95n 0 695.05n {vdd} 699.95n {vdd} 700.05n 0
+ 709.95n 0 710.05n {vdd} 714.95n {vdd} 715.05n 0
+ 959.95n 0 960.05n {vdd} 964.95n {vdd} 965.05n 0
+ 974.95n 0 975.05n {vdd} 979.95n {vdd} 980.05n 0
+ 989.95n 0 990.05n {vdd} 994.95n {vdd} 995.05n 0
+ 1239.95n 0 1240.05n {vdd} 1244.95n {vdd} 1245.05n 0
+ 1254.95n 0 1255.05n {vdd} 1259.95n {vdd} 1260.05n 0
+ 1269.95n 0 1270.05n {vdd} 1274.95n {vdd} 1275.05n 0
+ 1519.95n 0 1520.05n {vdd} 1524.95n {vdd} 1525.05n 0
+ 1534.95n 0 1535.05n {vdd} 1539.95n {vdd} 1540.05n 0
+ 1549.95n 0 1550.05n {vdd} 1554.95n {vdd} 1555.05n 0
+ 1799.95n 0 1800.05n {vdd} 1804.95n {vdd} 1805.05n 0
+ 1814.95n 0 1815.05n {vdd} 1819.95n {vdd} 1820.05n 0
+ 1829.95n 0 1830.05n {vdd} 1834.95n {vdd} 1835.05n 0
+ 1999.95n 0 2000.05n {vdd} 2004.95n {vdd} 2005.05n 0
+ 2014.95n 0 2015.05n {vdd} 2019.95n {vdd} 2020.05n 0
+ 2029.95n 0 2030.05n {vdd} 2034.95n {vdd} 2035.05n 0
+ 2199.95n 0 2200.05n {vdd} 2204.95n {vdd} 2205.05n 0
+ 2214.95n 0 2215.05n {vdd} 2219.95n {vdd} 2220.05n 0
+ 2229.95n 0 2230.05n {vdd} 2234.95n {vdd} 2235.05n 0
+ 2399.95n 0 2400.05n {vdd} 2404.95n {vdd} 2405.05n 0
+ 2414.95n 0 2415.05n {vdd} 2419.95n {vdd} 2420.05n 0
+ 2429.95n 0 2430.05n {vdd} 2434.95n {vdd} 2435.05n 0
+ 2599.95n 0 2600.05n {vdd} 2604.95n {vdd} 2605.05n 0
+ 2614.95n 0 2615.05n {vdd} 2619.95n {vdd} 2620.05n 0
+ 2629.95n 0 2630.05n {vdd} 2634.95n {vdd} 2635.05n 0
+ 2799.95n 0 2800.05n {vdd} 2804.95n {vdd} 2805.05n 0
+ 2814.95n 0 2815.05n {vdd} 2819.95n {vdd} 2820.05n 0
+ 2829.95n 0 2830.05n {vdd} 2834.95n {vdd} 2835.05n 0
+ 2999.95n 0 3000.05n {vdd} 3004.95n {vdd} 3005.05n 0
+ 3014.95n 0 3015.05n {vdd} 3019.95n {vdd} 3020.05n 0
+ 3029.95n 0 3030.05n {vdd} 3034.95n {vdd} 3035.05n 0
+ 3199.95n 0 3200.05n {vdd} 3204.95n {vdd} 3205.05n 0
+ 3214.95n 0 3215.05n {vdd} 3219.95n {vdd} 3220.05n 0
+ 3229.95n 0 3230.05n {vdd} 3234.95n {vdd} 3235.05n 0
+ 3399.95n 0 3400.05n {vdd} 3404.95n {vdd} 3405.05n 0
+ 3414.95n 0 3415.05n {vdd} 3419.95n {vdd} 3420.05n 0
+ 3429.95n 0 3430.05n {vdd} 3434.95n {vdd} 3435.05n 0
+ 3679.95n 0 3680.05n {vdd} 3684.95n {vdd} 3685.05n 0
+ 3694.95n 0 3695.05n {vdd} 3699.95n {vdd} 3700.05n 0
+ 3709.95n 0 3710.05n {vdd} 3714.95n {vdd} 3715.05n 0
+ 3959.95n 0 3960.05n {vdd} 3964.95n {vdd} 3965.05n 0
+ 3974.95n 0 3975.05n {vdd} 3979.95n {vdd} 3980.05n 0
+ 3989.95n 0 3990.05n {vdd} 3994.95n {vdd} 3995.05n 0
+ 4239.95n 0 4240.05n {vdd} 4244.95n {vdd} 4245.05n 0
+ 4254.95n 0 4255.05n {vdd} 4259.95n {vdd} 4260.05n 0
+ 4269.95n 0 4270.05n {vdd} 4274.95n {vdd} 4275.05n 0
+ 4519.95n 0 4520.05n {vdd} 4524.95n {vdd} 4525.05n 0
+ 4534.95n 0 4535.05n {vdd} 4539.95n {vdd} 4540.05n 0
+ 4549.95n 0 4550.05n {vdd} 4554.95n {vdd} 4555.05n 0
+ 4719.95n 0 4720.05n {vdd} 4724.95n {vdd} 4725.05n 0
+ 4734.95n 0 4735.05n {vdd} 4739.95n {vdd} 4740.05n 0
+ 4749.95n 0 4750.05n {vdd} 4754.95n {vdd} 4755.05n 0
+ 4919.95n 0 4920.05n {vdd} 4924.95n {vdd} 4925.05n 0
+ 4934.95n 0 4935.05n {vdd} 4939.95n {vdd} 4940.05n 0
+ 4949.95n 0 4950.05n {vdd} 4954.95n {vdd} 4955.05n 0
+ 5119.95n 0 5120.05n {vdd} 5124.95n {vdd} 5125.05n 0
+ 5134.95n 0 5135.05n {vdd} 5139.95n {vdd} 5140.05n 0
+ 5149.95n 0 5150.05n {vdd} 5154.95n {vdd} 5155.05n 0
+ 5319.95n 0 5320.05n {vdd} 5324.95n {vdd} 5325.05n 0
+ 5334.95n 0 5335.05n {vdd} 5339.95n {vdd} 5340.05n 0
+ 5349.95n 0 5350.05n {vdd} 5354.95n {vdd} 5355.05n 0
+ 5519.95n 0 5520.05n {vdd} 5524.95n {vdd} 5525.05n 0
+ 5534.95n 0 5535.05n {vdd} 5539.95n {vdd} 5540.05n 0
+ 5549.95n 0 5550.05n {vdd} 5554.95n {vdd} 5555.05n 0
+ 5719.95n 0 5720.05n {vdd} 5724.95n {vdd} 5725.05n 0
+ 5734.95n 0 5735.05n {vdd} 5739.95n {vdd} 5740.05n 0
+ 5749.95n 0 5750.05n {vdd} 5754.95n {vdd} 5755.05n 0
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
tran 10p 5765n 0 20p
let level = v(vdda)[0] / 2
set level = $&level
let vsup_tran = v(vdda)[0]
meas tran sample1 find v(cmp) at=49.9n
meas tran sample2 find v(cmp) at=64.9n
meas tran sample3 find v(cmp) at=79.9n
meas tran sample4 find v(cmp) at=129.9n
meas tran sample5 find v(cmp) at=144.9n
meas tran sample6 find v(cmp) at=159.9n
meas tran sample7 find v(cmp) at=209.9n
meas tran sample8 find v(cmp) at=224.9n
meas tran sample9 find v(cmp) at=239.9n
meas tran sample10 find v(cmp) at=289.9n
meas tran sample11 find v(cmp) at=304.9n
meas tran sample12 find v(cmp) at=319.9n
let wrong = abs(floor(sample1 / vsup_tran + 0.5) - 1) + abs(floor(sample2 / vsup_tran + 0.5) - 1) + abs(floor(sample3 / vsup_tran + 0.5) - 1) + abs(floor(sample4 / vsup_tran + 0.5) - 0) + abs(floor(sample5 / vsup_tran + 0.5) - 0) + abs(floor(sample6 / vsup_tran + 0.5) - 0) + abs(floor(sample7 / vsup_tran + 0.5) - 1) + abs(floor(sample8 / vsup_tran + 0.5) - 1) + abs(floor(sample9 / vsup_tran + 0.5) - 1) + abs(floor(sample10 / vsup_tran + 0.5) - 0) + abs(floor(sample11 / vsup_tran + 0.5) - 0) + abs(floor(sample12 / vsup_tran + 0.5) - 0)
echo "decisions_wrong = $&wrong"

* Trial-step cases, SWAP low then high, each ending one search step from
* balance. The largest cases step by 32 and fire at once, as the former FSM
* did, and may be wrong. The relied-on cases are those the FSM meets: the 32
* and 16 steps with the held slot, then the 8, 4 and 2 steps at once.
compose case_at values 489.9n 689.9n 969.9n 1249.9n 1529.9n 1809.9n 2009.9n 2209.9n 2409.9n 2609.9n 2809.9n 3009.9n 3209.9n 3409.9n 3689.9n 3969.9n 4249.9n 4529.9n 4729.9n 4929.9n 5129.9n 5329.9n 5529.9n 5729.9n
compose case_expect values 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0
compose case_largest values 1 1 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0
let largest_firings_wrong = 0
let largest_decisions_wrong = 0
let relied_firings_wrong = 0
let relied_decisions_wrong = 0
let index = 0
while index < length(case_at)
  let ones = 0
  let firings_wrong = 0
  foreach offset 0 15n 30n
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

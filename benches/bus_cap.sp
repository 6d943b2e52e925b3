bus_cap: capacitance of the calibration buses and the clock kick on them
* ==============================================================================
* bus_cap.sp : calibration bus capacitance and comparator kick
* ==============================================================================

.include ibias_source.spice
.include ../spice/bias.spice
.include ../spice/unit_cell.spice
.include ../spice/cell_array.spice
.include ../spice/sense.spice
.include ../spice/preamp.spice
.include ../spice/strongarm.spice

* Supplies and bias
vvss  VSS  0 0
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
iref IBREF 0 10u
xsource VDDA IBREF IBIAS ibias_source
xbias VDDA VSS IBIAS VBP VBC VBA bias

* Cell 0 and the reference parked, the other units steered to IOUTN
xarray VDDA VSS VBP VBC
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TR9 TR10 TR11 TR12 TR13 TR14 TR15 TR16 TR17 TR18 TR19 TR20 TR21 TR22 TR23 TR24 TR25 TR26 TR27 TR28 TR29 TR30 TR31
+ VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD
+ VDDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDDD
+ VSS VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VSS
+ IOUTP IOUTN REFP REFN CALA CALB cell_array
* Loads and the AC drive
rlp IOUTP VSS 25
rln IOUTN VSS 25
rrp REFP VSS 25
rrn REFN VSS 25
ia VSS CALA dc 0 ac 1
ib VSS CALB dc 0 ac 0

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
vswap SWAPS VSS 0
rswap SWAPS SWAP 500
vclk CLKS VSS pwl(
+ 0 0
+ 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0
+ 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0
+ 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0
+ 100n 0
+ )
rclk CLKS CLK 500

xsense VDDA VDDD VSS CALA CALB SWAP SA SB sense
xpre   VDDA VSS VBA SA SB PP PN preamp
xlatch VDDA VSS CLK PP PN CMP strongarm

xlp CMPB CMP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln CMPB CMP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.nodeset v(xlatch.Q)=0 v(xlatch.QB)={vdd}

* The kick's share of SA minus SB is a few uV
.option reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
op
let sense_a = v(CALA)
let sense_b = v(CALB)
print sense_a sense_b
ac lin 1 10meg 10meg
let ya = 1/v(CALA)
let bus_cala_ff = 1e15*imag(ya)/(2*pi*10e6)
print bus_cala_ff
alter ia acmag=0
alter ib acmag=1
ac lin 1 10meg 10meg
let yb = 1/v(CALB)
let bus_calb_ff = 1e15*imag(yb)/(2*pi*10e6)
print bus_calb_ff
let bus_imbalance_ff = ac1.bus_cala_ff - bus_calb_ff
print bus_imbalance_ff

* ------------------------------------------------------------------------------
* Clock kick, one decision of three firings in each SWAP state
* ------------------------------------------------------------------------------
* Kicks are peak to peak over the decision. The kick's share of the CALA side
* minus the CALB side, just before the second and third firings, is printed in
* percent of the SA level. The swap cannot cancel it where it keeps its sign
* in both states.
let supply = op1.v(vddd)
set supply = $&supply
set side = 1
save v(sa) v(sb) v(clk)
foreach state 0 1
  if $state = 1
    alter vswap dc = $supply
    set side = -1
  end
  tran 10p 71n 0 20p
  let diff = $side * (v(sa) - v(sb))
  meas tran sa_rest find v(sa) at=39.9n
  meas tran sb_rest find v(sb) at=39.9n
  meas tran sa_top max v(sa) from=40n to=70n
  meas tran sb_top max v(sb) from=40n to=70n
  meas tran sa_bottom min v(sa) from=40n to=70n
  meas tran sb_bottom min v(sb) from=40n to=70n
  meas tran diff_rest find diff at=39.9n
  meas tran diff_second find diff at=49.9n
  meas tran diff_third find diff at=59.9n
  let kick_sa_mv = 1e3 * (sa_top - sa_bottom)
  let kick_sb_mv = 1e3 * (sb_top - sb_bottom)
  let kick_second_pct = 100 * (diff_second - diff_rest) / sa_rest
  let kick_third_pct = 100 * (diff_third - diff_rest) / sa_rest
  echo "kick_sa_mv_swap$state = $&kick_sa_mv"
  echo "kick_sb_mv_swap$state = $&kick_sb_mv"
  echo "kick_second_pct_swap$state = $&kick_second_pct"
  echo "kick_third_pct_swap$state = $&kick_third_pct"
end
quit
.endc
.end

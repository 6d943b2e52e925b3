cell_op: unit cell operating point, output and parked states

.include ../spice/bias.spice
.include ../spice/unit_cell.spice

* Supplies and bias input
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
ibias IBIAS 0 10u
rbias IBIAS 0 50meg

xbias VDDA 0 IBIAS VBP VBC VBT VBA bias

* Trim at mid code, a bench stand-in until the trim DAC is placed
itr1 VDDA TR1 2.258u
itr2 VDDA TR2 2.258u

* Cell steered to IOUTP, cell parked into a 10 kohm sense load
xon  VDDA 0 VBP VBC TR1 0 VDDD VDDD OUTP1 OUTN1 CAL1 unit_cell
xpark VDDA 0 VBP VBC TR2 VDDD VDDD 0 OUTP2 OUTN2 CAL2 unit_cell
rlp1 OUTP1 0 25
rln1 OUTN1 0 25
rlp2 OUTP2 0 25
rln2 OUTN2 0 25
rcal1 CAL1 0 10k
rcal2 CAL2 0 10k
vmon OUTP1 OUTP1M 0
rmon OUTP1M 0 1g

.control
op
let iout = v(OUTP1)/25
let ipark = v(CAL2)/10k
print iout ipark
let com_on = v(xon.COM)
let com_park = v(xpark.COM)
let com_delta_mv = 1000*(com_park - com_on)
print com_on com_park com_delta_mv
let tr_on = v(TR1)
let vbp = v(VBP)
let vbc = v(VBC)
let vbt = v(VBT)
let vba = v(VBA)
let sp_on = v(xon.SP)
print tr_on vbp vbc vbt vba sp_on
let m1_margin = (v(VDDA) - v(TR1)) - @m.xon.xm1a.msky130_fd_pr__pfet_01v8[vdsat]
let m2_margin = (v(TR1) - v(xon.COM)) - @m.xon.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m3_vsd = v(xon.COM) - v(xon.SP)
let m5_margin = (v(xon.SP) - v(OUTP1)) - @m.xon.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m1p_margin = (v(VDDA) - v(TR2)) - @m.xpark.xm1a.msky130_fd_pr__pfet_01v8[vdsat]
let m2p_margin = (v(TR2) - v(xpark.COM)) - @m.xpark.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m8p_margin = (v(xpark.SC) - v(CAL2)) - @m.xpark.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print m1_margin m2_margin m3_vsd m5_margin m1p_margin m2p_margin m8p_margin
.endc
.end

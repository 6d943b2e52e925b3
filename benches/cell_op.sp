cell_op: unit cell operating point in the output and parked states

.include ibias_source.spice
.include ../spice/bias.spice
.include ../spice/unit_cell.spice
.include ../spice/trim_dac.spice
.include ../spice/sense.spice

* Supplies and bias input
vvss  VSS  0 0
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
iref IBREF 0 10u
xsource VDDA IBREF IBIAS ibias_source

xbias VDDA VSS IBIAS VBP VBC VBA bias

* Trim DACs at mid code
xtrim1 VDDA VSS VBP VDDA VSS VDDA VSS VDDA VSS VDDA VSS VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA TR1 trim_dac
xtrim2 VDDA VSS VBP VDDA VSS VDDA VSS VDDA VSS VDDA VSS VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA TR2 trim_dac
xtrim3 VDDA VSS VBP VDDA VSS VDDA VSS VDDA VSS VDDA VSS VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA TR3 trim_dac

* Driver levels: GP low on, GN at the driver's high level, GC high
egate GHI VSS VDDD VSS 0.72
rgp GLO VSS 1k

* Cell steered to IOUTP, cell parked into CALA, reference parked into CALB
xon   VDDA VSS VBP VBC TR1 GLO GHI VDDD OUTP1 OUTN1 CALX unit_cell
xpark VDDA VSS VBP VBC TR2 GHI GHI GLO OUTP2 OUTN2 CALP unit_cell
vmpark CALP CALA 0
xref  VDDA VSS VBP VBC TR3 GHI GHI GLO OUTP3 OUTN3 CALB unit_cell
rlp1 OUTP1 VSS 25
rln1 OUTN1 VSS 25
rlp2 OUTP2 VSS 25
rln2 OUTN2 VSS 25
rlp3 OUTP3 VSS 25
rln3 OUTN3 VSS 25
rcx CALX VSS 10k
xsense VDDA VDDD VSS CALA CALB VSS SA SB sense

.control
op
* The cell's own current is M2's in both states. The bleeds reach the
* outputs but never CAL, so an output-side difference would mix them in.
let i_out_ua = 1e6*abs(@m.xon.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_park_ua = 1e6*abs(@m.xpark.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_cal_ua = 1e6*i(vmpark)
let com_out = v(xon.COM)
let com_park = v(xpark.COM)
let com_delta_mv = 1000*(com_park - com_out)
let sense_v = v(SA)
let park_error_pct = 100*(i_park_ua/i_out_ua - 1)
let ibias_pin = v(IBIAS)
print i_out_ua i_park_ua i_cal_ua park_error_pct com_out com_park com_delta_mv sense_v ibias_pin
let vbp = v(VBP)
let vbc = v(VBC)
let trim_node = v(TR1)
print vbp vbc trim_node
let m1_margin = (v(VDDA) - v(TR1)) - @m.xon.xm1a.msky130_fd_pr__pfet_01v8[vdsat]
let m2_margin = (v(TR1) - v(xon.COM)) - @m.xon.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m3_drop = v(xon.COM) - v(xon.SP)
* M3 is meant to sit in triode, so its margin is negative by design
let m3_margin = m3_drop - @m.xon.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m5_margin = (v(xon.SP) - v(OUTP1)) - @m.xon.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m1_park_margin = (v(VDDA) - v(TR2)) - @m.xpark.xm1a.msky130_fd_pr__pfet_01v8[vdsat]
let m2_park_margin = (v(TR2) - v(xpark.COM)) - @m.xpark.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m7_drop = v(xpark.COM) - v(xpark.SC)
let m8_park_margin = (v(xpark.SC) - v(CALA)) - @m.xpark.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print m1_margin m2_margin m3_drop m3_margin m5_margin m1_park_margin m2_park_margin m7_drop m8_park_margin
.endc
.end

cell_op: unit cell operating point in the output and parked states, and its supply slope

.include ibias_source.spice
.include ../spice/bias.spice
.include ../spice/unit_cell.spice
.include ../spice/trim_dac.spice
.include ../spice/sense.spice
.include ../spice/driver.spice

* Supplies and bias input
* The IBIAS source has its own supply VDDS, so that the slope pass can hold it
* while VDDA moves.
.param vsupply = {vdd}
.param vsource = {vdd}
vvss  VSS  0 0
vvdda VDDA 0 {vsupply}
vvddd VDDD 0 {vsupply}
vvdds VDDS 0 {vsource}
iref IBREF 0 10u
xsource VDDS IBREF IBIAS ibias_source

xbias VDDA VSS IBIAS VBP VBC VBA bias

* Trim DACs at mid code
xtrim1 VDDA VSS VBP VDDA VSS VDDA VSS VDDA VSS VDDA VSS VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA TR1 trim_dac
xtrim2 VDDA VSS VBP VDDA VSS VDDA VSS VDDA VSS VDDA VSS VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA TR2 trim_dac
xtrim3 VDDA VSS VBP VDDA VSS VDDA VSS VDDA VSS VDDA VSS VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA TR3 trim_dac

* Drivers in their static states
* CLK is tied high, so each master latch only holds. Its state is set by .ic
* to the T that it would have latched, and the slave follows through its
* clocked stacks. A nodeset is lost once ngspice falls back to gmin stepping,
* which it does here, and the latches then settled either way. The parked
* unit holds T low as after the state latch of calib, the reference T high.
xdon   VDDD VSS VDDD VDDD VSS  GP1 GN1 GC1 driver
xdpark VDDD VSS VDDD VSS  VDDD GP2 GN2 GC2 driver
xdref  VDDD VSS VDDD VDDD VDDD GP3 GN3 GC3 driver
.ic v(xdon.M)={vsupply} v(xdon.MB)=0
.ic v(xdpark.M)=0   v(xdpark.MB)={vsupply}
.ic v(xdref.M)={vsupply} v(xdref.MB)=0

* Cell steered to IOUTP, cell parked into CALA, reference parked into CALB
xon   VDDA VSS VBP VBC TR1 GP1 GN1 GC1 OUTP1 OUTN1 CALX unit_cell
xpark VDDA VSS VBP VBC TR2 GP2 GN2 GC2 OUTP2 OUTN2 CALP unit_cell
vmpark CALP CALA 0
xref  VDDA VSS VBP VBC TR3 GP3 GN3 GC3 OUTP3 OUTN3 CALB unit_cell
rlp1 OUTP1 VSS 25
rln1 OUTN1 VSS 25
rlp2 OUTP2 VSS 25
rln2 OUTN2 VSS 25
rlp3 OUTP3 VSS 25
rln3 OUTN3 VSS 25
rcx CALX VSS 10k
xsense VDDA VDDD VSS CALA CALB VSS SA SB sense

.control
* .ic holds only in the operating point of a transient. The latches are
* released after it, and 10 ns shows that they keep their state. Every figure
* is read at the last point.
save v(VDDA) v(VDDD) v(IBIAS) v(VBP) v(VBC) v(TR1) v(TR2) v(SA) v(CALA) v(OUTP1) i(vmpark) v(xon.COM) v(xon.SP) v(xpark.COM) v(xpark.SC) v(GP1) v(GN1) v(GC1) v(GP2) v(GN2) v(GC2) v(GP3) v(GN3)
tran 0.1n 10n
let last = length(time) - 1

* The cell's own current is M2's in both states. The bleeds reach the
* outputs but never CAL, so an output-side difference would mix them in.
let i_out_ua = 1e6*abs(@m.xon.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_park_ua = 1e6*abs(@m.xpark.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_cal_ua = 1e6*i(vmpark)[last]
let com_out = v(xon.COM)[last]
let com_park = v(xpark.COM)[last]
let com_delta_mv = 1000*(com_park - com_out)
let sense_v = v(SA)[last]
let park_error_pct = 100*(i_park_ua/i_out_ua - 1)
let ibias_pin = v(IBIAS)[last]
print i_out_ua i_park_ua i_cal_ua park_error_pct com_out com_park com_delta_mv sense_v ibias_pin

* Cascode bleeds of the cell steered to IOUTP, on the on and off sides
let bleed_on_ua = 1e6*abs(@m.xon.xm9.msky130_fd_pr__pfet_01v8[id])
let bleed_off_ua = 1e6*abs(@m.xon.xm10.msky130_fd_pr__pfet_01v8[id])
print bleed_on_ua bleed_off_ua
let vbp = v(VBP)[last]
let vbc = v(VBC)[last]
let trim_node = v(TR1)[last]
print vbp vbc trim_node
let m1_margin = (v(VDDA)[last] - v(TR1)[last]) - @m.xon.xm1a.msky130_fd_pr__pfet_01v8[vdsat]
let m2_margin = (v(TR1)[last] - v(xon.COM)[last]) - @m.xon.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m3_drop = v(xon.COM)[last] - v(xon.SP)[last]
* M3 is meant to sit in triode, so its margin is negative by design
let m3_margin = m3_drop - @m.xon.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m5_margin = (v(xon.SP)[last] - v(OUTP1)[last]) - @m.xon.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m1_park_margin = (v(VDDA)[last] - v(TR2)[last]) - @m.xpark.xm1a.msky130_fd_pr__pfet_01v8[vdsat]
let m2_park_margin = (v(TR2)[last] - v(xpark.COM)[last]) - @m.xpark.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m7_drop = v(xpark.COM)[last] - v(xpark.SC)[last]
let m8_park_margin = (v(xpark.SC)[last] - v(CALA)[last]) - @m.xpark.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print m1_margin m2_margin m3_drop m3_margin m5_margin m1_park_margin m2_park_margin m7_drop m8_park_margin

* Gate levels from the drivers, as a fraction of VDDD
let gp_on = v(GP1)[last]/v(VDDD)[last]
let gn_on = v(GN1)[last]/v(VDDD)[last]
let gc_on = v(GC1)[last]/v(VDDD)[last]
let gp_park = v(GP2)[last]/v(VDDD)[last]
let gn_park = v(GN2)[last]/v(VDDD)[last]
let gc_park = v(GC2)[last]/v(VDDD)[last]
let gp_ref = v(GP3)[last]/v(VDDD)[last]
let gn_ref = v(GN3)[last]/v(VDDD)[last]
print gp_on gn_on gc_on gp_park gn_park gc_park gp_ref gn_ref

* ------------------------------------------------------------------------------
* Unit current at both supply ends
* ------------------------------------------------------------------------------
* Full scale and gain error at the corner's supply
let full_scale_ma = 31e-3*i_out_ua
let gain_error_pct = 100*(i_out_ua*31e-3 - 1)
print full_scale_ma gain_error_pct

* With the IBIAS source on VDDA, as in every other bench
* Each pass is a new plot, so the currents are carried over in variables.
set unit_nominal = $&i_out_ua
alterparam vsupply = 1.62
alterparam vsource = 1.62
reset
tran 0.1n 10n
set unit_low = $&@m.xon.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
alterparam vsupply = 1.98
alterparam vsource = 1.98
reset
tran 0.1n 10n
set unit_high = $&@m.xon.xm2.msky130_fd_pr__pfet_01v8_lvt[id]

* With the IBIAS source held at 1.8 V, the bias block's own slope
alterparam vsupply = 1.62
alterparam vsource = 1.8
reset
tran 0.1n 10n
set unit_held_low = $&@m.xon.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
alterparam vsupply = 1.98
reset
tran 0.1n 10n
set unit_held_high = $&@m.xon.xm2.msky130_fd_pr__pfet_01v8_lvt[id]

let unit_low_ua = 1e6*abs($unit_low)
let unit_high_ua = 1e6*abs($unit_high)
let unit_held_low_ua = 1e6*abs($unit_held_low)
let unit_held_high_ua = 1e6*abs($unit_held_high)
let slope_pct_v = 100*(unit_high_ua - unit_low_ua)/$unit_nominal/0.36
let slope_held_pct_v = 100*(unit_held_high_ua - unit_held_low_ua)/$unit_nominal/0.36
let source_share_pct_v = slope_pct_v - slope_held_pct_v
print unit_low_ua unit_high_ua slope_pct_v unit_held_low_ua unit_held_high_ua slope_held_pct_v source_share_pct_v
.endc
.end

bias_ramp: start-up of the bias, five cells and five trim DACs

.include ../spice/bias.spice
.include ../spice/unit_cell.spice
.include ../spice/trim_dac.spice

* Supplies and IBIAS ramp together over 200 ns
vvss  VSS  0 0
vvdda VDDA 0 pwl(0 0 200n {vdd})
vvddd VDDD 0 pwl(0 0 200n {vdd})
ibias IBIAS VSS pwl(0 0 200n 10u)
rbias IBIAS VSS 50meg

xbias VDDA VSS IBIAS VBP VBC VBT VBA bias

* Trim DACs at mid code
xtrim1 VDDA VDDD VSS VBT VDDD VSS VSS VSS VSS VSS VSS VSS TR1 trim_dac
xtrim2 VDDA VDDD VSS VBT VDDD VSS VSS VSS VSS VSS VSS VSS TR2 trim_dac
xtrim3 VDDA VDDD VSS VBT VDDD VSS VSS VSS VSS VSS VSS VSS TR3 trim_dac
xtrim4 VDDA VDDD VSS VBT VDDD VSS VSS VSS VSS VSS VSS VSS TR4 trim_dac
xtrim5 VDDA VDDD VSS VBT VDDD VSS VSS VSS VSS VSS VSS VSS TR5 trim_dac

* Cells steered to IOUTP, the first behind an ammeter
xcell1 VDDA VSS VBP VBC TR1 VSS VDDD VDDD OUT1 OUTN1 CAL1 unit_cell
xcell2 VDDA VSS VBP VBC TR2 VSS VDDD VDDD OUT2 OUTN2 CAL2 unit_cell
xcell3 VDDA VSS VBP VBC TR3 VSS VDDD VDDD OUT3 OUTN3 CAL3 unit_cell
xcell4 VDDA VSS VBP VBC TR4 VSS VDDD VDDD OUT4 OUTN4 CAL4 unit_cell
xcell5 VDDA VSS VBP VBC TR5 VSS VDDD VDDD OUT5 OUTN5 CAL5 unit_cell
vmeter OUT1 VSS 0
rout2 OUT2 VSS 25
rout3 OUT3 VSS 25
rout4 OUT4 VSS 25
rout5 OUT5 VSS 25
routn1 OUTN1 VSS 25
routn2 OUTN2 VSS 25
routn3 OUTN3 VSS 25
routn4 OUTN4 VSS 25
routn5 OUTN5 VSS 25

.option klu
.tran 1n 8u 0 20n

.meas tran vbp_0u5 find v(VBP) at=0.5u
.meas tran vbp_8u  find v(VBP) at=8u
.meas tran vbt_1u  find v(VBT) at=1u
.meas tran vbt_2u  find v(VBT) at=2u
.meas tran vbt_8u  find v(VBT) at=8u
.meas tran cell_1u find i(vmeter) at=1u
.meas tran cell_8u find i(vmeter) at=8u

.control
run
* Without quit, batch mode runs the analysis a second time
quit
.endc
.end

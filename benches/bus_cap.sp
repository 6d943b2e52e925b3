bus_cap: capacitance of the calibration buses in the search state
* ==============================================================================
* bus_cap.sp : CALA and CALB capacitance, one unit and the reference parked
* ==============================================================================

.include ibias_source.spice
.include ../spice/bias.spice
.include ../spice/unit_cell.spice
.include ../spice/cell_array.spice
.include ../spice/sense.spice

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
* Loads, sense block with SWAP low, and the AC drive
rlp IOUTP VSS 25
rln IOUTN VSS 25
rrp REFP VSS 25
rrn REFN VSS 25
xsense VDDA VDDD VSS CALA CALB VSS SA SB sense
ia VSS CALA dc 0 ac 1
ib VSS CALB dc 0 ac 0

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
quit
.endc
.end

whole: the whole DAC converting a 100-sample stream, FSM held in reset

.include ibias_source.spice
.include ../spice/caldac_core.spice
.include ../build/stimulus/whole.spice

* Supplies
vvss  VSS  0 0
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}

xdac VDDA VDDD VSS IBIAS CLK D4 D3 D2 D1 D0 RST_N CAL_DONE IOUTP IOUTN caldac_core
* CAL_DONE into a logic input
ccal CAL_DONE VSS 5f

* Loads, 25 ohm and 2 pF a side, behind ammeters
vmp IOUTP LOADP 0
vmn IOUTN LOADN 0
rlp LOADP VSS 25
clp LOADP VSS 2p
rln LOADN VSS 25
cln LOADN VSS 2p

* KLU roughly halves the time a point of this netlist costs. The largest step
* stays under the 0.25 ns the conversion measurement accepts around a sample.
.option klu
.tran 10p {t_stop} 0 200p

* Power over the judged stream
.meas tran analog_current avg i(vvdda) from=20n to={t_stop}
.meas tran digital_current avg i(vvddd) from=20n to={t_stop}
.meas tran power_mw param='-1000*vdd*(analog_current+digital_current)'
.meas tran analog_mw param='-1000*vdd*analog_current'

.control
* ngspice cuts trtol from 7 to 1 for the whole netlist once it holds an XSPICE
* device (the FSM's d_cosim and its bridges). Those store no charge, so the
* analog part keeps the default truncation control, as in calib.
set xtrtol=7
save v(LOADP) v(LOADN) i(vvdda) i(vvddd)
run
set wr_singlescale
set wr_vecnames
* The output is the current that each 25 ohm load takes
let i_outp = v(LOADP) / 25
let i_outn = v(LOADN) / 25
wrdata whole_out.txt i_outp i_outn
* Without quit, batch mode runs the analysis a second time
quit
.endc
.end

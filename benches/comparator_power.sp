comparator_power: comparator supply power after and during calibration
* ==============================================================================
* comparator_power.sp : comparator power, idle and clocked
* ==============================================================================

.include ibias_source.spice
.include ../spice/bias.spice
.include ../spice/sense.spice
.include ../spice/preamp.spice
.include ../spice/strongarm.spice

* ------------------------------------------------------------------------------
* Supplies, one pair a comparator
* ------------------------------------------------------------------------------
vvss VSS 0 0
vvdda VDDA 0 {vdd}
vsupply_idle         VDDA_IDLE   0 {vdd}
vsupply_idle_logic   VDDD_IDLE   0 {vdd}
vsupply_active       VDDA_ACTIVE 0 {vdd}
vsupply_active_logic VDDD_ACTIVE 0 {vdd}
iref IBREF 0 10u
xsource VDDA IBREF IBIAS ibias_source
xbias VDDA VSS IBIAS VBP VBC VBA bias

* ------------------------------------------------------------------------------
* After calibration: no cell parked, CMPCLK held low
* ------------------------------------------------------------------------------
xsense  VDDA_IDLE VDDD_IDLE VSS CALA CALB VSS SA SB sense
xpreamp VDDA_IDLE VSS VBA SA SB PA PB preamp
xlatch  VDDA_IDLE VSS VSS PA PB CMP strongarm

* ------------------------------------------------------------------------------
* While calibrating: two cells parked, CMPCLK at 100 MHz
* ------------------------------------------------------------------------------
* Cell stand-ins of four M1 fingers each on the bench supply. The 10 Mohm
* takes 0.1 % from one of them, so every decision resolves the same way.
xcella CALX VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 m=4 mult=4 ad=0.995 as=0.995 pd=7.44 ps=7.44
xcellb CALY VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 m=4 mult=4 ad=0.995 as=0.995 pd=7.44 ps=7.44
rcellb CALY VSS 10meg

* CMPCLK from a logic output
vcmpclk CMPS VSS pulse(0 {vdd} 20.05n 50p 50p 4.95n 10n)
rcmpclk CMPS CMPCLK 500

xsenseon  VDDA_ACTIVE VDDD_ACTIVE VSS CALX CALY VSS SX SY sense
xpreampon VDDA_ACTIVE VSS VBA SX SY PX PY preamp
xlatchon  VDDA_ACTIVE VSS CMPCLK PX PY CMPX strongarm

.tran 10p 100n 0 50p

* ------------------------------------------------------------------------------
* Averages over eight CMPCLK periods
* ------------------------------------------------------------------------------
.meas tran current_idle         avg i(vsupply_idle)         from=20n to=100n
.meas tran current_idle_logic   avg i(vsupply_idle_logic)   from=20n to=100n
.meas tran current_active       avg i(vsupply_active)       from=20n to=100n
.meas tran current_active_logic avg i(vsupply_active_logic) from=20n to=100n
.meas tran idle_mw   param='-1000*vdd*(current_idle+current_idle_logic)'
.meas tran active_mw param='-1000*vdd*(current_active+current_active_logic)'
.meas tran decisions_high avg v(CMPX) from=20n to=100n

.control
save i(vsupply_idle) i(vsupply_idle_logic) i(vsupply_active) i(vsupply_active_logic) v(CMPX) v(CMPCLK) v(PX) v(PY)
run
set wr_singlescale
set wr_vecnames
wrdata comparator_power_waves.txt i(vsupply_active) v(CMPX) v(CMPCLK) v(PX) v(PY)
* Without quit, batch mode runs the analysis a second time
quit
.endc
.end

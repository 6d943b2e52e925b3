* ==============================================================================
* trim_dac.spice : segmented NMOS trim current DAC
* ==============================================================================

* OUT is the cell's trim node. Element k dumps to VDDA while Uk is high and
* sinks from OUT while UkN is high; bit j of the divider likewise on Lj and
* LjN. Every line swings VSS to VDDA (trim_decoder), so the cell current
* rises with the code: 127 LSB are sunk at mid code (128), none at 255.
* Element, 32 LSB (516 nA)
* Three W 3 L 20 in series: the kit's bins stop at L 20, and a single device
* stays in moderate inversion at 0.6 % sigma. The stack gives 0.28 %.
.subckt trim_element D VG VSS
xa A VG VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb B VG A   VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc D VG B   VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends trim_element

.subckt trim_dac VDDA VSS VBP U0 U0N U1 U1N U2 U2N U3 U3N U4 U4N U5 U5N U6 U6N L4 L4N L3 L3N L2 L2N L1 L1N L0 L0N OUT

* ------------------------------------------------------------------------------
* Trim source and local mirror
* ------------------------------------------------------------------------------
* Two M1 fingers on VBP, so the range tracks the unit current. The mirror
* runs at four times the range (17.1 uA into MD) so that VG settles in well
* under a microsecond after the bias.
xmt VG VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 m=2 mult=2 ad=0.995 as=0.995 pd=7.44 ps=7.44
* Start-up pull-up of VG while VBP still sits near VDDA. It is off once the
* bias has settled, because VBP then lies below VG at every corner.
xsu VDDA VBP VG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=28.6 l=20 ad=8.29 as=8.29 pd=57.78 ps=57.78

* ------------------------------------------------------------------------------
* Elements, 32 LSB (516 nA) each
* ------------------------------------------------------------------------------
xe0 D0 VG VSS trim_element
xe1 D1 VG VSS trim_element
xe2 D2 VG VSS trim_element
xe3 D3 VG VSS trim_element
xe4 D4 VG VSS trim_element
xe5 D5 VG VSS trim_element
xe6 D6 VG VSS trim_element
xe7 DF VG VSS trim_element

* ------------------------------------------------------------------------------
* Unary steering, bits 7 to 5
* ------------------------------------------------------------------------------
* The switch that conducts is a cascode with its gate at VDDA. W/L 1.6 equals
* the 32 binary units, so every element drain sits at the same voltage.
xs0 OUT U0N D0 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd0 VDDA U0 D0 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs1 OUT U1N D1 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd1 VDDA U1 D1 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs2 OUT U2N D2 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd2 VDDA U2 D2 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs3 OUT U3N D3 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd3 VDDA U3 D3 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs4 OUT U4N D4 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd4 VDDA U4 D4 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs5 OUT U5N D5 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd5 VDDA U5 D5 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs6 OUT U6N D6 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd6 VDDA U6 D6 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98

* ------------------------------------------------------------------------------
* Binary divider, bits 4 to 0
* ------------------------------------------------------------------------------
* Equal W 1 L 20 units with their gates on VDDA split the feed element's
* 32 LSB by count. The steering pair above each group is a wide cascode, so
* every unit sees the same drain voltage whichever side conducts.
xu4 X4 VDDA DF VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3 X3 VDDA DF VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8  mult=8  ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2 X2 VDDA DF VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4  mult=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1 X1 VDDA DF VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2  mult=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0 X0 VDDA DF VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1  mult=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xut XT VDDA DF VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1  mult=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steering, W/L 2.5 a unit so the switch's VGS is well below the unit's
xs4b OUT  L4N X4 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=16 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd4b VDDA L4  X4 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=16 ad=0.36 as=0.36 pd=3.08 ps=3.08
xs3b OUT  L3N X3 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=8  ad=0.36 as=0.36 pd=3.08 ps=3.08
xd3b VDDA L3  X3 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=8  ad=0.36 as=0.36 pd=3.08 ps=3.08
xs2b OUT  L2N X2 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=4  ad=0.36 as=0.36 pd=3.08 ps=3.08
xd2b VDDA L2  X2 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=4  ad=0.36 as=0.36 pd=3.08 ps=3.08
xs1b OUT  L1N X1 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=2  ad=0.36 as=0.36 pd=3.08 ps=3.08
xd1b VDDA L1  X1 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=2  ad=0.36 as=0.36 pd=3.08 ps=3.08
xs0b OUT  L0N X0 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=1  ad=0.36 as=0.36 pd=3.08 ps=3.08
xd0b VDDA L0  X0 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=1  ad=0.36 as=0.36 pd=3.08 ps=3.08
* Termination, always dumped through the same cascode
* Feed node capacitor
* Without it the model's channel charge lifts DF above VDDA during the supply
* ramp while the elements are still off, and the feed element's 516 nA then
* takes microseconds to pull it back.
xcf VSS DF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdt  VDDA VDDA XT VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=1  ad=0.36 as=0.36 pd=3.08 ps=3.08

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_out OUT VSS 5f
cw_vg  VG  VSS 5f
cw_df  DF  VSS 2f
.ends trim_dac

* ==============================================================================
* trim_dac.spice : segmented NMOS trim current DAC
* ==============================================================================

* OUT is the cell's trim node. Each element sinks from OUT when its line is
* low and dumps to VDDA when it is high, so the cell current rises with the
* code: 127 LSB are sunk at mid code (128), none at 255.
* Element, 32 LSB (516 nA)
* Three W 3 L 20 in series: the kit's bins stop at L 20, and a single device
* stays in moderate inversion at 0.6 % sigma. The stack gives 0.28 %.
.subckt trim_element D VG VSS
xa A VG VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb B VG A   VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc D VG B   VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends trim_element

* Inverter on VDDA
.subckt trim_inv A Y VDDA VSS
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_inv

.subckt trim_dac VDDA VSS VBP B7 B6 B5 B4 B3 B2 B1 B0 OUT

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
xs0 OUT S0B D0 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd0 VDDA S0 D0 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs1 OUT S1B D1 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd1 VDDA S1 D1 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs2 OUT S2B D2 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd2 VDDA S2 D2 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs3 OUT S3B D3 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd3 VDDA S3 D3 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs4 OUT S4B D4 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd4 VDDA S4 D4 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs5 OUT S5B D5 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd5 VDDA S5 D5 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xs6 OUT S6B D6 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xd6 VDDA S6 D6 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98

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
xs4b OUT  S4NB X4 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=16 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd4b VDDA S4N  X4 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=16 ad=0.36 as=0.36 pd=3.08 ps=3.08
xs3b OUT  S3NB X3 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=8  ad=0.36 as=0.36 pd=3.08 ps=3.08
xd3b VDDA S3N  X3 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=8  ad=0.36 as=0.36 pd=3.08 ps=3.08
xs2b OUT  S2NB X2 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=4  ad=0.36 as=0.36 pd=3.08 ps=3.08
xd2b VDDA S2N  X2 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=4  ad=0.36 as=0.36 pd=3.08 ps=3.08
xs1b OUT  S1NB X1 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=2  ad=0.36 as=0.36 pd=3.08 ps=3.08
xd1b VDDA S1N  X1 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=2  ad=0.36 as=0.36 pd=3.08 ps=3.08
xs0b OUT  S0NB X0 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=1  ad=0.36 as=0.36 pd=3.08 ps=3.08
xd0b VDDA S0N  X0 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=1  ad=0.36 as=0.36 pd=3.08 ps=3.08
* Termination, always dumped through the same cascode
* Node capacitors on DF and the X nodes
* Without them the model's channel charge lifts these nodes above VDDA during
* the supply ramp while the elements are still off, and the feed element's
* 516 nA then takes microseconds to pull them back.
xcf VSS DF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcx4 VSS X4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcx3 VSS X3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcx2 VSS X2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcx1 VSS X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcx0 VSS X0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxt VSS XT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdt  VDDA VDDA XT VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=1  ad=0.36 as=0.36 pd=3.08 ps=3.08

* ------------------------------------------------------------------------------
* Decoder on VDDA
* ------------------------------------------------------------------------------
* Every switch gate swings VSS to VDDA, so the conducting switches put all
* element drains at one voltage whatever VDDD is. Line k is high (dump) when
* B[7:5] > k.

* Line 0: B7 | B6 | B5
xp0a P0A B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp0b P0B B6 P0A  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp0c S0B B5 P0B  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn0a S0B B7 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0b S0B B6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0c S0B B5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0 S0B S0 VDDA VSS trim_inv

* Line 1: B7 | B6
xp1a P1A B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp1b S1B B6 P1A  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn1a S1B B7 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1b S1B B6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1 S1B S1 VDDA VSS trim_inv

* Line 2: B7 | (B6 & B5)
xp2a P2A B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp2b S2B B6 P2A  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp2c S2B B5 P2A  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn2a S2B B7 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2b S2B B6 N2B  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2c N2B B5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2 S2B S2 VDDA VSS trim_inv

* Line 3: B7
xi3a B7 S3B VDDA VSS trim_inv
xi3b S3B S3 VDDA VSS trim_inv

* Line 4: B7 & (B6 | B5)
xp4a S4B B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp4b S4B B6 P4B  VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42
xp4c P4B B5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42
xn4a S4B B7 N4A  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4b N4A B6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4c N4A B5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4 S4B S4 VDDA VSS trim_inv

* Line 5: B7 & B6
xp5a S5B B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp5b S5B B6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5a S5B B7 N5A  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5b N5A B6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi5 S5B S5 VDDA VSS trim_inv

* Line 6: B7 & B6 & B5
xp6a S6B B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp6b S6B B6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp6c S6B B5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn6a S6B B7 N6A  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn6b N6A B6 N6B  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn6c N6B B5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xi6 S6B S6 VDDA VSS trim_inv

* Binary lines, both polarities at VDDA levels
xib4 B4 S4NB VDDA VSS trim_inv
xic4 S4NB S4N VDDA VSS trim_inv
xib3 B3 S3NB VDDA VSS trim_inv
xic3 S3NB S3N VDDA VSS trim_inv
xib2 B2 S2NB VDDA VSS trim_inv
xic2 S2NB S2N VDDA VSS trim_inv
xib1 B1 S1NB VDDA VSS trim_inv
xic1 S1NB S1N VDDA VSS trim_inv
xib0 B0 S0NB VDDA VSS trim_inv
xic0 S0NB S0N VDDA VSS trim_inv

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_out OUT VSS 5f
cw_vg  VG  VSS 5f
cw_df  DF  VSS 2f
.ends trim_dac

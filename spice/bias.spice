* ==============================================================================
* bias.spice : wide-swing cascode bias from the 10 uA input
* ==============================================================================

* IBIAS is the gate and drain of a one-finger replica of the cell source, so
* the pin sits one PMOS VSG below VDDA and every cell finger carries 10 uA.
.subckt bias VDDA VSS IBIAS VBP VBC VBT VBA

* Replica of M1 and M2, diode through its cascode
xmr1 TRR IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Current density of the cell's M2, so TRR tracks the cells' trim node
xmr2 IBIAS VBC TRR TRR sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pin filter, with the gates of 96 source fingers (about 8 pF) as capacitor
xrf IBIAS VBP VSS sky130_fd_pr__res_high_po w=1.41 l=14

* 10 uA copy into the NMOS mirror
* No cascode here. A cascode on VBC would leave the copy, and so VBC itself,
* with no current when VBC starts at VDDA, a second operating point that a
* supply ramp finds. The copy runs about 1.5 % high for want of it.
xmp1 NG VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Ten 1 uA units
xnd NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode bias, lvt diode at 10 uA
* W/L 0.5 puts VSG 0.45 V above the cascode's own, which is the VSD that
* the source M1 gets (VDSAT 0.3 V plus margin at ss, -40 C).
xnc VBC NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc VBC VBC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.2 ad=0.17 as=0.17 pd=1.78 ps=1.78

* Trim DAC bias, 64 LSB units at 17.64 nA each
* 30 uA of fingers plus 128 LSB at mid code make exactly 1 mA / 31, so the
* sink is 1.129 units of the 1 uA mirror, set by width.
xnt VBT NG VSS VSS sky130_fd_pr__nfet_01v8 w=1.129 l=4 ad=0.33 as=0.33 pd=2.84 ps=2.84
xmt VBT VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Preamplifier tail bias, 10 uA
xna VBA NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma VBA VBA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cascode bias decoupling, 1.7 pF of PMOS gate to VDDA
* A full-scale step kicks the 32 cascode gates at once, and the diode alone
* (about 22 kohm) would take many nanoseconds to restore VBC.
xdc VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Estimated wire loads
cw_vbc VBC VSS 20f
cw_vbt VBT VSS 20f
cw_vba VBA VSS 5f
.ends bias

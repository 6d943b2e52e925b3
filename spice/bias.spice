* ==============================================================================
* bias.spice : wide-swing cascode bias from the 10 uA input
* ==============================================================================

* IBIAS flows into an NMOS diode, so the pin sits one NMOS VGS above VSS
* (0.6 to 0.8 V), where a transistor current source can serve it.
.subckt bias VDDA VSS IBIAS VBP VBC VBA

* ------------------------------------------------------------------------------
* Input diode, ten 1 uA units under an lvt cascode
* ------------------------------------------------------------------------------
* The diode's gate is the pin, and its drain ND sits one cascode VGS below
* VCN (0.36 to 0.47 V over corners), where the replica's sink sits too.
xndc IBIAS VCN ND VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnd ND IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Source bias VBP
* ------------------------------------------------------------------------------
* Replica, seven M1 fingers and a copy of M2 at 60 uA
* 60 mirror units over 7 fingers gives 8.571 uA a finger, 0.1 % from the
* cells' 8.58 uA. A finger of another width would sit in another model bin.
* The cascode keeps the replica's drain at the cells' trim node.
xmr1 TRR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 m=7 mult=7 ad=0.995 as=0.995 pd=7.44 ps=7.44
xmr2 VBD VBC TRR TRR sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.5 ad=3.05 as=3.05 pd=22.58 ps=22.58

* The replica's diode closes through a follower. VBP is only 0.10 V above VSS
* at ss, 1.62 V, -40 C, where the sink would be in triode and the unit
* current 11 % low, so the sink works on VBD, one lvt VGS higher.
* Sink cascode, six copies of the input's
* VBD follows VDDA, and the bare sink passed 5 %/V of it to the unit current.
* The cascode holds the sink's drain NS at the input diode's ND instead.
xnpc VBD VCN NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnp NS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=60 mult=60 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf VDDA VBD VBP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Follower pull-down, 60 uA where it has the headroom and less at ss
xnf VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=60 mult=60 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Loop compensation on VBD, about 8 pF of NMOS gate
* The follower puts the second pole on VBP (11 pF of source gates), so VBD
* takes the dominant pole.
xcc VSS VBD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Cascode bias VBC, lvt diode at 10 uA
* ------------------------------------------------------------------------------
* W/L 0.5 puts VSG 0.45 V above the cascode's own, which is the VSD that
* the source M1 gets (VDSAT 0.3 V plus margin at ss, -40 C). VBC hangs on
* the input mirror alone, so it comes up with IBIAS whatever VBP does.
xnc VBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc VBC VBC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.2 ad=0.17 as=0.17 pd=1.78 ps=1.78

* Cascode bias decoupling, 1.7 pF of PMOS gate to VDDA
* A full-scale step kicks the 32 cascode gates at once, and the diode alone
* (about 22 kohm) would take many nanoseconds to restore VBC.
xdc VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Cascode gate VCN, 5 uA from VBA into a long lvt diode
* ------------------------------------------------------------------------------
* VCN lies about 0.4 V above a cascode's VGS, which leaves ND and NS 0.2 V
* beyond the diodes' VDSAT at ss, -40 C. A move of VCN shifts ND and NS
* alike. The input branch conducts only once VCN is up, so at power-up the
* pin rises until xna pulls VBA down, and no dead state remains.
xmn VCN VBA VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Preamplifier tail bias, 10 uA
* ------------------------------------------------------------------------------
xna VBA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma VBA VBA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_ibias IBIAS VSS 10f
cw_vbp   VBP   VSS 20f
cw_vbd   VBD   VSS 5f
cw_vbc   VBC   VSS 20f
cw_vba   VBA   VSS 5f
cw_vcn   VCN   VSS 5f
.ends bias

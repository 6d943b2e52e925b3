* ==============================================================================
* clock_tree.spice : ungated sample clock tree, two inverter stages
* ==============================================================================

* CK0 to CK3 feed eight drivers each; CKR feeds the input registers and the
* calibration logic. No gate stands in this path.
.subckt clock_tree VDDD VSS CLK CK0 CK1 CK2 CK3 CKR

* Hand-written inverters with standard-threshold PMOS. The kit's clkinv cells
* use hvt PMOS, which at ss, 1.62 V, -40 C took 0.34 ns through the two
* stages and slowed the clock edge at the drivers. These take 0.18 ns there.
* Each driver loads its leaf with about 9 um of gate.

* Root, fanout about 6 into the leaves and the trunk
xrootp CKT CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8  ad=2.32 as=2.32 pd=18.3 ps=18.3
xrootn CKT CLK VSS  VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=8  ad=1.16 as=1.16 pd=10.3 ps=10.3

* Leaves, eight drivers and one column of wire each
xleaf0p CK0 CKT VDDD VDDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=3.48 pd=27.5 ps=27.5
xleaf0n CK0 CKT VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.74 pd=15.5 ps=15.5
xleaf1p CK1 CKT VDDD VDDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=3.48 pd=27.5 ps=27.5
xleaf1n CK1 CKT VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.74 pd=15.5 ps=15.5
xleaf2p CK2 CKT VDDD VDDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=3.48 pd=27.5 ps=27.5
xleaf2n CK2 CKT VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.74 pd=15.5 ps=15.5
xleaf3p CK3 CKT VDDD VDDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=3.48 pd=27.5 ps=27.5
xleaf3n CK3 CKT VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.74 pd=15.5 ps=15.5

* Register leaf, scaled to its lighter load to hold the skew to the drivers
xleafrp CKR CKT VDDD VDDD sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=3  ad=0.87 as=0.87 pd=6.87 ps=6.87
xleafrn CKR CKT VSS  VSS  sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=3  ad=0.44 as=0.44 pd=3.87 ps=3.87

* Estimated wire loads, trunk across the array and one column each
cw_ckt CKT VSS 40f
cw_ck0 CK0 VSS 25f
cw_ck1 CK1 VSS 25f
cw_ck2 CK2 VSS 25f
cw_ck3 CK3 VSS 25f
cw_ckr CKR VSS 15f
.ends clock_tree

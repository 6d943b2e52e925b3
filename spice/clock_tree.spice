* ==============================================================================
* clock_tree.spice : ungated sample clock tree from kit inverters
* ==============================================================================

* CK0 to CK3 feed eight drivers each; CKR feeds the input registers and the
* calibration logic. No gate stands in this path.
.subckt clock_tree VDDD VSS CLK CK0 CK1 CK2 CK3 CKR

* Two inverting stages in place of two buffers (four stages), which takes
* about 0.07 ns (tt) to 0.1 ns (ss) off the settling of the output.

* Root
xroot CLK VSS VSS VDDD VDDD CKT sky130_fd_sc_hd__clkinv_8

* Leaves
xleaf0 CKT VSS VSS VDDD VDDD CK0 sky130_fd_sc_hd__clkinv_8
xleaf1 CKT VSS VSS VDDD VDDD CK1 sky130_fd_sc_hd__clkinv_8
xleaf2 CKT VSS VSS VDDD VDDD CK2 sky130_fd_sc_hd__clkinv_8
xleaf3 CKT VSS VSS VDDD VDDD CK3 sky130_fd_sc_hd__clkinv_8
* Lighter load, smaller leaf, to hold the skew to the drivers
xleafr CKT VSS VSS VDDD VDDD CKR sky130_fd_sc_hd__clkinv_4

* Estimated wire loads, trunk across the array and one column each
cw_ckt CKT VSS 40f
cw_ck0 CK0 VSS 25f
cw_ck1 CK1 VSS 25f
cw_ck2 CK2 VSS 25f
cw_ck3 CK3 VSS 25f
cw_ckr CKR VSS 15f
.ends clock_tree

* ==============================================================================
* sense.spice : sense resistors, filter capacitors and swap switches
* ==============================================================================

.subckt sense VDDA VDDD VSS CALA CALB SWAP SA SB

* ------------------------------------------------------------------------------
* Sense resistors
* ------------------------------------------------------------------------------
* 2 um wide for a pair mismatch near 0.27 % sigma, 10 kohm at tt
xr1 SA VSS VSS sky130_fd_pr__res_high_po w=2 l=60.5
xr2 SB VSS VSS sky130_fd_pr__res_high_po w=2 l=60.5

* ------------------------------------------------------------------------------
* Filter capacitors
* ------------------------------------------------------------------------------
* Small because the preamp gates already carry most of the node capacitance
xc1 SA VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 SB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------------------------
* Bus balance
* ------------------------------------------------------------------------------
* CALB carries the reference alone, so it takes the 182 fF by which the
* extracted CALA bus exceeds it at tt. The idle cells move CALA by -25 fF (ss)
* and +24 fF (ff). Anything that lands on both sense nodes alike then still
* splits with the bus capacitance, which the swap cannot cancel, so the preamp
* keeps the clock kick off these nodes.
xcb CALB VSS sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4

* ------------------------------------------------------------------------------
* Swap switches
* ------------------------------------------------------------------------------
* Current-driven nodes, so on-resistance mismatch adds no error
xsa1 CALA SWAPB SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 CALA SWAP  SB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 CALB SWAPB SB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 CALB SWAP  SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xip SWAPB SWAP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin SWAPB SWAP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_cala CALA VSS 10f
cw_calb CALB VSS 10f
cw_sa   SA   VSS 5f
cw_sb   SB   VSS 5f

.ends sense

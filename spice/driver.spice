* ==============================================================================
* driver.spice : latched reduced-swing switch driver
* ==============================================================================

* T is taken on the rising edge of CLK. GP goes low (cell to IOUTP) for T high.
.subckt driver VDDD VSS CLK T PARK GP GN GC

* Local clock inverter
xic1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xic2 CKB CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Master, C2MOS input stage transparent while CLK is low
xma1 MA T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma2 MB CKB MA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma3 MC CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xma4 MB T MC VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Master keeper, inverter and C2MOS feedback while CLK is high
xmk1 M MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk2 M MB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmk3 KA M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk4 MB CLK KA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk5 KC CKB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk6 MB M KC VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Slave, cross-coupled pair set through clocked NMOS stacks
* The pair's PMOS sets how late the rising side of Q and QB arrives, and so
* how long both switches are off (see the gate stages below). At W 2 um the
* off time at ss, -40 C is short enough that COM no longer overshoots, and the
* stacks at 1.5 times its width still win while CLK is high.
xsa1 SA CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsa2 QB M SA VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb1 SB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb2 Q MB SB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp1 Q QB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlp2 QB Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output buffers for the followers
xbq1 X QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq2 X QB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbb1 XB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb2 XB Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Park, GC full swing
xpk1 GC PARK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk2 GC PARK VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Gate stages
* ------------------------------------------------------------------------------
* Each pull-down is gated by a latch node (Q, QB) and each follower by the
* buffer of the other node (X, XB). The latch node that rises is the slow
* one, so the gate that turns its switch off moves first. While both switches
* are off, M2 charges COM with about the charge that the switch turning on
* then draws from it. In the other order COM dips and recovers only through
* the output cascode, which took over 2 ns at 85 C.
* The pull-down stacks are kept at 1.5 um so that GP and GN fall at a
* moderate rate. The off time then grows with the high level, which is
* highest at the hot and fast corners, where the switch draws the most charge.

* GP stage, NMOS pull-up so the high level is VDDD less one threshold
xgu1 VDDD XB GP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgu2 VDDD PARK GP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgd1 GP Q GD VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xgd2 GD GC VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* Follower load, about 7 uA at tt
* Unloaded, the follower crept up for tens of nanoseconds (1.23 V to 1.47 V at
* tt, 85 C), so the swing and the charge fed through M3 and M4 depended on
* how long the gate had been high. L 8 keeps the load to 0.4 mW for the array.
xgl  GP VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GN stage, the mirror image
xnu1 VDDD X GN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2 VDDD PARK GN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd1 GN QB ND VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnd2 ND GC VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnl  GN VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Estimated wire loads
cw_clk CLK VSS 1.5f
cw_q   Q   VSS 1.5f
cw_qb  QB  VSS 1.5f
cw_gp  GP  VSS 4f
cw_gn  GN  VSS 4f
cw_gc  GC  VSS 3f
.ends driver

* ==============================================================================
* trim_dac.spice : 8-bit binary PMOS trim current DAC
* ==============================================================================

.subckt trim_dac VDDA VDDD VSS VBT B7 B6 B5 B4 B3 B2 B1 B0 OUT

* ------------------------------------------------------------------------------
* Bit sources
* ------------------------------------------------------------------------------
* Unit W=2 L=8 at 16.13 nA sits near weak inversion, so VDSAT stays near
* 0.1 V and the sources hold saturation with OUT at VDDA - 0.35 V.
* Each bit is one instance of 2^k units. mult is set with m so that the
* kit's mismatch draw scales as one device of 2^k times the area.
xs7 N7 VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6 N6 VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=64  mult=64  ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 N5 VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=32  mult=32  ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 N4 VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=16  mult=16  ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 N3 VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=8   mult=8   ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 N2 VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=4   mult=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 N1 VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=2   mult=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0 N0 VBT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 m=1   mult=1   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* lvt because a pfet_01v8 with its source near 1.27 V has no overdrive left
* at ss, 1.62 V, -40 C. The dump side goes straight to VSS.
xo7 OUT BB7 N7 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo6 OUT BB6 N6 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo5 OUT BB5 N5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo4 OUT BB4 N4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo3 OUT BB3 N3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2 OUT BB2 N2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo1 OUT BB1 N1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo0 OUT BB0 N0 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

xd7 VSS B7 N7 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd6 VSS B6 N6 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd5 VSS B5 N5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4 VSS B4 N4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3 VSS B3 N3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2 VSS B2 N2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1 VSS B1 N1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0 VSS B0 N0 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Bit complements
* ------------------------------------------------------------------------------
xip7 BB7 B7 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin7 BB7 B7 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip6 BB6 B6 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin6 BB6 B6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip5 BB5 B5 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin5 BB5 B5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip4 BB4 B4 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin4 BB4 B4 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 BB3 B3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin3 BB3 B3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 BB2 B2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin2 BB2 B2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 BB1 B1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin1 BB1 B1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip0 BB0 B0 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin0 BB0 B0 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwire_out OUT VSS 5f
cwire_vbt VBT VSS 3f

.ends trim_dac

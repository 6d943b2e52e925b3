* ==============================================================================
* trim_decoder.spice : trim code to VDDA-level steering lines
* ==============================================================================

* Inverter on VDDA
.subckt trim_inv A Y VDDA VSS
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_inv

* Line Uk is high (element k dumped) when B[7:5] > k, and Lj follows bit j.
* Each line comes with its complement, and both swing VSS to VDDA, so the
* conducting switches of the trim DAC put all element drains at one voltage
* whatever VDDD is.
.subckt trim_decoder VDDA VSS B7 B6 B5 B4 B3 B2 B1 B0 U0 U0N U1 U1N U2 U2N U3 U3N U4 U4N U5 U5N U6 U6N L4 L4N L3 L3N L2 L2N L1 L1N L0 L0N


* Line 0: B7 | B6 | B5
xp0a P0A B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp0b P0B B6 P0A  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp0c U0N B5 P0B  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn0a U0N B7 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0b U0N B6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0c U0N B5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0 U0N U0 VDDA VSS trim_inv

* Line 1: B7 | B6
xp1a P1A B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp1b U1N B6 P1A  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn1a U1N B7 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1b U1N B6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1 U1N U1 VDDA VSS trim_inv

* Line 2: B7 | (B6 & B5)
xp2a P2A B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp2b U2N B6 P2A  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xp2c U2N B5 P2A  VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn2a U2N B7 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2b U2N B6 N2B  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2c N2B B5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2 U2N U2 VDDA VSS trim_inv

* Line 3: B7
xi3a B7 U3N VDDA VSS trim_inv
xi3b U3N U3 VDDA VSS trim_inv

* Line 4: B7 & (B6 | B5)
xp4a U4N B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp4b U4N B6 P4B  VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42
xp4c P4B B5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.42 ps=3.42
xn4a U4N B7 N4A  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4b N4A B6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4c N4A B5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4 U4N U4 VDDA VSS trim_inv

* Line 5: B7 & B6
xp5a U5N B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp5b U5N B6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5a U5N B7 N5A  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5b N5A B6 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi5 U5N U5 VDDA VSS trim_inv

* Line 6: B7 & B6 & B5
xp6a U6N B7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp6b U6N B6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp6c U6N B5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn6a U6N B7 N6A  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn6b N6A B6 N6B  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xn6c N6B B5 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=2.84 ps=2.84
xi6 U6N U6 VDDA VSS trim_inv

* Binary lines, both polarities at VDDA levels
xib4 B4 L4N VDDA VSS trim_inv
xic4 L4N L4 VDDA VSS trim_inv
xib3 B3 L3N VDDA VSS trim_inv
xic3 L3N L3 VDDA VSS trim_inv
xib2 B2 L2N VDDA VSS trim_inv
xic2 L2N L2 VDDA VSS trim_inv
xib1 B1 L1N VDDA VSS trim_inv
xic1 L1N L1 VDDA VSS trim_inv
xib0 B0 L0N VDDA VSS trim_inv
xic0 L0N L0 VDDA VSS trim_inv

.ends trim_decoder

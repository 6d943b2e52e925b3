* ==============================================================================
* preamp.spice : PMOS preamplifier with poly resistor loads
* ==============================================================================

.subckt preamp VDDA VSS VBA INP INN OUTP OUTN

* ------------------------------------------------------------------------------
* Tail and bleed bias
* ------------------------------------------------------------------------------
* Each VBA copy is the bias block's diode (pfet_01v8 W=10 L=2) at 10 uA
xt1 TAIL VBA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt2 TAIL VBA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt3 VBN  VBA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 10 uA into 10 units, so each 8-unit bleed sink takes 8 uA of the 10 uA a side.
* Long units keep the sinks in strong inversion, where their gm and noise per
* uA are about half those of 4/4 units.
xbd VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* lvt in weak inversion for gm/I near 15 with inputs down to 0.2 V. The wells
* sit on VDDA because a well on TAIL passed the latch's clock kick from the
* drain junctions through the gate to body capacitance, and lifted both sense
* nodes by 5 to 27 mV. Body effect raises the tail by about 0.2 V, which also
* keeps the pair out of triode at ff.
xmp OUTN INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmn OUTP INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The bleed sinks carry most of the pair current, so 225 kohm loads give a gain
* of 18 to 28 while the output common mode stays near 0.45 V.
xsp OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp OUTP VSS VSS sky130_fd_pr__res_high_po w=1 l=670
xrn OUTN VSS VSS sky130_fd_pr__res_high_po w=1 l=670

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_tail TAIL VSS 5f
cw_outp OUTP VSS 5f
cw_outn OUTN VSS 5f

.ends preamp

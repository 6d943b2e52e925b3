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

* 10 uA into 10 units, so each 8-unit bleed sink takes 8 uA of the 10 uA a side
xbd VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* lvt in weak inversion for gm/I near 15 with inputs down to 0.2 V. Wells at
* the tail node, so body effect costs no tail headroom.
xmp OUTN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmn OUTP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The bleed sinks carry most of the pair current, so 225 kohm loads give a gain
* near 18 while the output common mode stays near 0.45 V.
xsp OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp OUTP VSS VSS sky130_fd_pr__res_high_po w=1 l=670
xrn OUTN VSS VSS sky130_fd_pr__res_high_po w=1 l=670

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_tail TAIL VSS 5f
cw_outp OUTP VSS 5f
cw_outn OUTN VSS 5f

.ends preamp

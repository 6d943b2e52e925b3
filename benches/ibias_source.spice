* ==============================================================================
* ibias_source.spice : bench bias current from a PMOS mirror
* ==============================================================================

* The reference current is pulled out of REF. The copy on OUT feeds the IBIAS
* pin from kit transistors, so a pin outside its compliance shows as a wrong
* current. L 8 keeps the copy within 0.1 % over the pin's range.
.subckt ibias_source VDDA REF OUT
xdiode REF REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy  OUT REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ibias_source

* ==============================================================================
* unit_cell.spice : cascoded PMOS unit current cell
* ==============================================================================

* TRIM is the drain of M1, where the trim DAC adds its current. CAL is the
* calibration output (CALA for a unit, CALB for the reference).
.subckt unit_cell VDDA VSS VBP VBC TRIM GP GN GC IOUTP IOUTN CAL

* Source, four fingers of 8.58 uA, one finger each of the replica in bias
* Mid-code trim sinks 2.05 uA at the trim node, so M1 carries I_u + 2.05 uA.
* W/L 1.37 keeps VSG at 1.47 V and VDSAT at 0.3 V at ss, 1.62 V, -40 C.
* 34 um2 gives about 0.6 % current sigma, inside the trim range.
xm1a TRIM VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 ad=0.995 as=0.995 pd=7.44 ps=7.44
xm1b TRIM VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 ad=0.995 as=0.995 pd=7.44 ps=7.44
xm1c TRIM VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 ad=0.995 as=0.995 pd=7.44 ps=7.44
xm1d TRIM VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.43 l=2.5 ad=0.995 as=0.995 pd=7.44 ps=7.44

* Source cascode, well on its source so no body effect
* lvt because a pfet_01v8 here needs VBC below VSS at ss, -40 C.
xm2 COM VBC TRIM TRIM sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Switches, in triode when on (drop below 50 mV)
* W/L 34 because the gate sees only 0.15 V of overdrive at ss, -40 C.
xm3 SP GP COM COM sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
xm4 SN GN COM COM sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16

* Output cascodes, gates on VSS
* W/L 17 keeps the cascode sources low, so that the switch turning on takes
* less charge from COM at the hot corners. Two fingers share one drain.
xm5 IOUTP VSS SP COM sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
xm6 IOUTN VSS SN COM sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16

* Calibration path, copies of M3 and M5
* The parked cell then runs at the output operating point. M8 takes its gate
* from GC, low only when parked, so an idle cell hides SC from the CAL bus.
* With the gate on VSS each idle M8 conducted weakly at the sense level, and
* CALA carried 0.87 pF at ff, 85 C against 57 fF on CALB.
xm7 SC GC COM COM sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
xm8 CAL GC SC COM sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16

* Cascode bleed, 9.8 uA into each output at all times
* Without it the off-side cascode source discharges through its own cascode,
* and that tail into the off output lasts over 1 ns. The bleed adds the same
* current to both outputs, so the differential output does not see it.
xm9  SP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm10 SN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends unit_cell

calib: reference and four unit cells calibrated on transistors

.include ibias_source.spice
.include ../spice/bias.spice
.include ../spice/unit_cell.spice
.include ../spice/cell_array.spice
.include ../spice/trim_dac.spice
.include ../spice/driver.spice
.include ../spice/clock_tree.spice
.include ../spice/sense.spice
.include ../spice/preamp.spice
.include ../spice/strongarm.spice
.include ../build/logic/cal_fsm_n4_bench.spice
.include ../build/stimulus/calib.spice

* The comparator resolves 0.16 mV on 0.32 V (16 nA on the sense resistors).
* reltol holds those nodes to 32 uV, and vntol and abstol sit 160 times below
* the step. KLU roughly halves the time a point of this netlist costs.
.option reltol=1e-4 vntol=1e-6 abstol=1e-10 klu

vvss VSS 0 0

* Bias and clock
xbias VDDA VSS IBIAS VBP VBC VBA bias
xtree VDDD VSS CLK CK0 CK1 CK2 CK3 CKR clock_tree

* Calibration logic built for four units. Its image runs its own 400 MHz
* clock on the sample clock's grid, and the CLK pin carries edges only around
* the readout latches, because 400 MHz edges in the analog netlist cost most of
* the run time. The parked drivers do nothing with the missing edges. The
* image also decodes each trim code into its DAC's steering lines (Uk, Lj and
* their complements, 0 to VDD), the function of the trim_decoder block, whose
* static transistors would otherwise cost a sixth of every time point. The
* transistor decoder is in the whole-DAC and trim_dac benches, and
* tests/test_logic.py checks that both decode alike.
xfsm VDDD VSS VSS RST_N CMP CAL_DONE HOLD SWAP CMPCLK PARK31 PARK0 PARK1 PARK2 PARK3
+ TRIM0_7 TRIM0_6 TRIM0_5 TRIM0_4 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0
+ TRIM1_7 TRIM1_6 TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_7 TRIM2_6 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_7 TRIM3_6 TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ U0_0 U0N_0 U1_0 U1N_0 U2_0 U2N_0 U3_0 U3N_0 U4_0 U4N_0 U5_0 U5N_0 U6_0 U6N_0 L4_0 L4N_0 L3_0 L3N_0 L2_0 L2N_0 L1_0 L1N_0 L0_0 L0N_0
+ U0_1 U0N_1 U1_1 U1N_1 U2_1 U2N_1 U3_1 U3N_1 U4_1 U4N_1 U5_1 U5N_1 U6_1 U6N_1 L4_1 L4N_1 L3_1 L3N_1 L2_1 L2N_1 L1_1 L1N_1 L0_1 L0N_1
+ U0_2 U0N_2 U1_2 U1N_2 U2_2 U2N_2 U3_2 U3N_2 U4_2 U4N_2 U5_2 U5N_2 U6_2 U6N_2 L4_2 L4N_2 L3_2 L3N_2 L2_2 L2N_2 L1_2 L1N_2 L0_2 L0N_2
+ U0_3 U0N_3 U1_3 U1N_3 U2_3 U2N_3 U3_3 U3N_3 U4_3 U4N_3 U5_3 U5N_3 U6_3 U6N_3 L4_3 L4N_3 L3_3 L3N_3 L2_3 L2N_3 L1_3 L1N_3 L0_3 L0N_3
+ cal_fsm_n4_bench
ccal CAL_DONE VSS 5f
chold HOLD VSS 5f

* Drivers of the calibrated cells; the reference always steers to REFP
xdriver0  VDDD VSS CK0 T0   PARK0  GP0  GN0  GC0  driver
xdriver1  VDDD VSS CK0 T1   PARK1  GP1  GN1  GC1  driver
xdriver2  VDDD VSS CK0 T2   PARK2  GP2  GN2  GC2  driver
xdriver3  VDDD VSS CK0 T3   PARK3  GP3  GN3  GC3  driver
xdriver31 VDDD VSS CK3 VDDD PARK31 GP31 GN31 GC31 driver

* Trim DACs; the reference sits at mid code
xtrim0 VDDA VSS VBP U0_0 U0N_0 U1_0 U1N_0 U2_0 U2N_0 U3_0 U3N_0 U4_0 U4N_0 U5_0 U5N_0 U6_0 U6N_0 L4_0 L4N_0 L3_0 L3N_0 L2_0 L2N_0 L1_0 L1N_0 L0_0 L0N_0 TR0 trim_dac
xtrim1 VDDA VSS VBP U0_1 U0N_1 U1_1 U1N_1 U2_1 U2N_1 U3_1 U3N_1 U4_1 U4N_1 U5_1 U5N_1 U6_1 U6N_1 L4_1 L4N_1 L3_1 L3N_1 L2_1 L2N_1 L1_1 L1N_1 L0_1 L0N_1 TR1 trim_dac
xtrim2 VDDA VSS VBP U0_2 U0N_2 U1_2 U1N_2 U2_2 U2N_2 U3_2 U3N_2 U4_2 U4N_2 U5_2 U5N_2 U6_2 U6N_2 L4_2 L4N_2 L3_2 L3N_2 L2_2 L2N_2 L1_2 L1N_2 L0_2 L0N_2 TR2 trim_dac
xtrim3 VDDA VSS VBP U0_3 U0N_3 U1_3 U1N_3 U2_3 U2N_3 U3_3 U3N_3 U4_3 U4N_3 U5_3 U5N_3 U6_3 U6N_3 L4_3 L4N_3 L3_3 L3N_3 L2_3 L2N_3 L1_3 L1N_3 L0_3 L0N_3 TR3 trim_dac
xtrim31 VDDA VSS VBP VDDA VSS VDDA VSS VDDA VSS VDDA VSS VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA TR31 trim_dac

* The other 27 units as bare cells, gates tied to steer into IOUTN
xarray VDDA VSS VBP VBC
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TR9 TR10 TR11 TR12 TR13 TR14 TR15 TR16 TR17 TR18 TR19 TR20 TR21 TR22 TR23 TR24 TR25 TR26 TR27 TR28 TR29 TR30 TR31
+ GP0 GP1 GP2 GP3 VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD GP31
+ GN0 GN1 GN2 GN3 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS GN31
+ GC0 GC1 GC2 GC3 VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD VDDD GC31
+ IOUTP IOUTN REFP REFN CALA CALB cell_array

* Comparator
xsense VDDA VDDD VSS CALA CALB SWAP SA SB sense
xpreamp VDDA VSS VBA SA SB PA PB preamp
xlatch VDDA VSS CMPCLK PA PB CMP strongarm

* Loads, 25 ohm and 2 pF a side, with the readout ammeters
vmp IOUTP LOADP 0
vmr REFP LOADR 0
rlp LOADP VSS 25
clp LOADP VSS 2p
rln IOUTN VSS 25
cln IOUTN VSS 2p
rlr LOADR VSS 25
clr LOADR VSS 2p
rrn REFN VSS 25

.tran 20p {t_stop} 0 2.5n

* Calibration clocks from reset release to done
.meas tran t_release when v(RST_N)={vdd/2} rise=1
.meas tran t_done when v(CAL_DONE)={vdd/2} rise=1
.meas tran clocks param='(t_done-t_release)/80n'
.meas tran readout_margin_ns param='(t_post0_from-100n-t_done)*1e9'

* Every cell also bleeds 9.8 uA into each output, so the readout takes
* differences: IOUTP against a window with every T low, and REFP against a
* window in which the reference is parked and REFP carries its bleed alone.
* The drivers latch T low at 0.9 us, so both base windows must agree to a
* small fraction of a cell.
.meas tran outp_base_pre  avg i(vmp) from=2.20u to=2.30u
.meas tran outp_base_post avg i(vmp) from=9.90u to=9.95u
.meas tran refp_bleed     avg i(vmr) from=4.00u to=4.05u
.meas tran base_shift_cells param='(outp_base_pre-outp_base_post)*31/1m'

* Readout before trim, FSM in reset and every trim at mid code. The base and
* cell windows start 2 us after the ramp, the startup row's limit, so that the
* bias and trim currents have settled. ref_settle_pct checks this on REFP.
.meas tran cell0_pre avg i(vmp) from={t_pre0_from} to={t_pre0_to}
.meas tran ref0_pre  avg i(vmr) from={t_pre0_from} to={t_pre0_to}
.meas tran cell1_pre avg i(vmp) from={t_pre1_from} to={t_pre1_to}
.meas tran ref1_pre  avg i(vmr) from={t_pre1_from} to={t_pre1_to}
.meas tran cell2_pre avg i(vmp) from={t_pre2_from} to={t_pre2_to}
.meas tran ref2_pre  avg i(vmr) from={t_pre2_from} to={t_pre2_to}
.meas tran cell3_pre avg i(vmp) from={t_pre3_from} to={t_pre3_to}
.meas tran ref3_pre  avg i(vmr) from={t_pre3_from} to={t_pre3_to}

* Readout after CAL_DONE
.meas tran cell0_post avg i(vmp) from={t_post0_from} to={t_post0_to}
.meas tran ref0_post  avg i(vmr) from={t_post0_from} to={t_post0_to}
.meas tran cell1_post avg i(vmp) from={t_post1_from} to={t_post1_to}
.meas tran ref1_post  avg i(vmr) from={t_post1_from} to={t_post1_to}
.meas tran cell2_post avg i(vmp) from={t_post2_from} to={t_post2_to}
.meas tran ref2_post  avg i(vmr) from={t_post2_from} to={t_post2_to}
.meas tran cell3_post avg i(vmp) from={t_post3_from} to={t_post3_to}
.meas tran ref3_post  avg i(vmr) from={t_post3_from} to={t_post3_to}

* Errors against the reference in the same window, in percent
.meas tran error0_pre  param='(cell0_pre-outp_base_pre)/(ref0_pre-refp_bleed)-1'
.meas tran error1_pre  param='(cell1_pre-outp_base_pre)/(ref1_pre-refp_bleed)-1'
.meas tran error2_pre  param='(cell2_pre-outp_base_pre)/(ref2_pre-refp_bleed)-1'
.meas tran error3_pre  param='(cell3_pre-outp_base_pre)/(ref3_pre-refp_bleed)-1'
.meas tran error0_post param='(cell0_post-outp_base_post)/(ref0_post-refp_bleed)-1'
.meas tran error1_post param='(cell1_post-outp_base_post)/(ref1_post-refp_bleed)-1'
.meas tran error2_post param='(cell2_post-outp_base_post)/(ref2_post-refp_bleed)-1'
.meas tran error3_post param='(cell3_post-outp_base_post)/(ref3_post-refp_bleed)-1'
* Trim codes loaded by the FSM, read at the first readout window
.meas tran t0b0 find v(TRIM0_0) at={t_post0_from}
.meas tran t0b1 find v(TRIM0_1) at={t_post0_from}
.meas tran t0b2 find v(TRIM0_2) at={t_post0_from}
.meas tran t0b3 find v(TRIM0_3) at={t_post0_from}
.meas tran t0b4 find v(TRIM0_4) at={t_post0_from}
.meas tran t0b5 find v(TRIM0_5) at={t_post0_from}
.meas tran t0b6 find v(TRIM0_6) at={t_post0_from}
.meas tran t0b7 find v(TRIM0_7) at={t_post0_from}
.meas tran t1b0 find v(TRIM1_0) at={t_post0_from}
.meas tran t1b1 find v(TRIM1_1) at={t_post0_from}
.meas tran t1b2 find v(TRIM1_2) at={t_post0_from}
.meas tran t1b3 find v(TRIM1_3) at={t_post0_from}
.meas tran t1b4 find v(TRIM1_4) at={t_post0_from}
.meas tran t1b5 find v(TRIM1_5) at={t_post0_from}
.meas tran t1b6 find v(TRIM1_6) at={t_post0_from}
.meas tran t1b7 find v(TRIM1_7) at={t_post0_from}
.meas tran t2b0 find v(TRIM2_0) at={t_post0_from}
.meas tran t2b1 find v(TRIM2_1) at={t_post0_from}
.meas tran t2b2 find v(TRIM2_2) at={t_post0_from}
.meas tran t2b3 find v(TRIM2_3) at={t_post0_from}
.meas tran t2b4 find v(TRIM2_4) at={t_post0_from}
.meas tran t2b5 find v(TRIM2_5) at={t_post0_from}
.meas tran t2b6 find v(TRIM2_6) at={t_post0_from}
.meas tran t2b7 find v(TRIM2_7) at={t_post0_from}
.meas tran t3b0 find v(TRIM3_0) at={t_post0_from}
.meas tran t3b1 find v(TRIM3_1) at={t_post0_from}
.meas tran t3b2 find v(TRIM3_2) at={t_post0_from}
.meas tran t3b3 find v(TRIM3_3) at={t_post0_from}
.meas tran t3b4 find v(TRIM3_4) at={t_post0_from}
.meas tran t3b5 find v(TRIM3_5) at={t_post0_from}
.meas tran t3b6 find v(TRIM3_6) at={t_post0_from}
.meas tran t3b7 find v(TRIM3_7) at={t_post0_from}
.meas tran trim0_code param='1*(t0b0>0.8)+2*(t0b1>0.8)+4*(t0b2>0.8)+8*(t0b3>0.8)+16*(t0b4>0.8)+32*(t0b5>0.8)+64*(t0b6>0.8)+128*(t0b7>0.8)'
.meas tran trim1_code param='1*(t1b0>0.8)+2*(t1b1>0.8)+4*(t1b2>0.8)+8*(t1b3>0.8)+16*(t1b4>0.8)+32*(t1b5>0.8)+64*(t1b6>0.8)+128*(t1b7>0.8)'
.meas tran trim2_code param='1*(t2b0>0.8)+2*(t2b1>0.8)+4*(t2b2>0.8)+8*(t2b3>0.8)+16*(t2b4>0.8)+32*(t2b5>0.8)+64*(t2b6>0.8)+128*(t2b7>0.8)'
.meas tran trim3_code param='1*(t3b0>0.8)+2*(t3b1>0.8)+4*(t3b2>0.8)+8*(t3b3>0.8)+16*(t3b4>0.8)+32*(t3b5>0.8)+64*(t3b6>0.8)+128*(t3b7>0.8)'

.meas tran ref_settle_pct param='100*max(max(abs(ref0_pre-ref3_post),abs(ref1_pre-ref3_post)),max(abs(ref2_pre-ref3_post),abs(ref3_pre-ref3_post)))/abs(ref3_post-refp_bleed)'
.meas tran spread_pct param='100*max(max(abs(error0_pre),abs(error1_pre)),max(abs(error2_pre),abs(error3_pre)))'
.meas tran trim_error_pct param='100*max(max(abs(error0_post),abs(error1_post)),max(abs(error2_post),abs(error3_post)))'

.control
* ngspice cuts trtol from 7 to 1 for the whole netlist once it holds an XSPICE
* device. The bridges and d_cosim store no charge, so the analog part keeps
* the default truncation control, which saves about a third of the points.
set xtrtol=7
save i(vmp) i(vmr) v(RST_N) v(CAL_DONE) v(TRIM0_0) v(TRIM0_1) v(TRIM0_2) v(TRIM0_3) v(TRIM0_4) v(TRIM0_5) v(TRIM0_6) v(TRIM0_7) v(TRIM1_0) v(TRIM1_1) v(TRIM1_2) v(TRIM1_3) v(TRIM1_4) v(TRIM1_5) v(TRIM1_6) v(TRIM1_7) v(TRIM2_0) v(TRIM2_1) v(TRIM2_2) v(TRIM2_3) v(TRIM2_4) v(TRIM2_5) v(TRIM2_6) v(TRIM2_7) v(TRIM3_0) v(TRIM3_1) v(TRIM3_2) v(TRIM3_3) v(TRIM3_4) v(TRIM3_5) v(TRIM3_6) v(TRIM3_7)
run
* Without quit, batch mode runs the analysis a second time
quit
.endc
.end

# ==============================================================================
# synth_logic.tcl : Yosys synthesis of the logic onto sky130_fd_sc_hd
# ==============================================================================
# Run as: yosys -c rtl/synth_logic.tcl -- TOP OUTPUT_VERILOG

yosys -import

set top     [lindex $argv 0]
set output  [lindex $argv 1]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib

# Excluded cells
# abc can pick lpflow isolation and keep-alive cells, which need supplies the
# block does not have.
set dont_use {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_* sky130_fd_sc_hd__clkdlybuf*} {
    lappend dont_use -dont_use $pattern
}

# Read and elaborate
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/thermo_decoder.sv rtl/cal_fsm.sv rtl/caldac_logic.sv --top $top
hierarchy -check -top $top

# Generic synthesis
synth -top $top -flatten
opt_clean -purge

# Technology mapping
# The decoder's registers drive the whole decode tree, so they are plain
# flip-flops with a hold multiplexer, upsized to dfxtp_4, and abc sizes the
# gates for a 400 MHz period against that drive and the driver latch load.
set constraints [file rootname $output].abc.sdc
set handle [open $constraints w]
puts $handle "set_driving_cell sky130_fd_sc_hd__dfxtp_4"
puts $handle "set_load 0.010"
close $handle
dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
dfflibmap -liberty $liberty {*}$dont_use
if {$top eq "thermo_decoder"} {
    chtype -map sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_4
}
abc -liberty $liberty -constr $constraints -D 1500 {*}$dont_use
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Gate-level view with vector ports for the Icarus benches
write_verilog -noattr [file rootname $output].gates.v
splitnets -ports
opt_clean -purge

# Checks and output
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output

# ==============================================================================
# logic.mk : build rules of the caldac logic views
# ==============================================================================

LOGIC_BUILD   := build/logic
KIT_HD        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_VERILOG   := $(KIT_HD)/verilog
KIT_SPICE     := $(KIT_HD)/spice/sky130_fd_sc_hd.spice
LOGIC_UNITS   := 4 31

LOGIC_RTL     := rtl/thermo_decoder.sv rtl/cal_fsm.sv rtl/caldac_logic.sv
COSIM_SOURCES := rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv

# Kit models: FUNCTIONAL selects the dlclkp model without timing checks
IVERILOG_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=
KIT_MODELS     := -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v

LOGIC_OUTPUTS := $(LOGIC_BUILD)/thermo_decoder.spice \
                 $(LOGIC_BUILD)/caldac_logic.v \
                 $(foreach n,$(LOGIC_UNITS),$(LOGIC_BUILD)/cal_fsm_n$(n).vvp $(LOGIC_BUILD)/cal_fsm_n$(n).spice) \
                 $(LOGIC_BUILD)/cal_fsm_n4_bench.vvp $(LOGIC_BUILD)/cal_fsm_n4_bench.spice

# First rising edge of the calibration bench's clock, in ns (caldac/stimulus.py)
BENCH_CLOCK   := 202.5

.PHONY: logic logic-clean
.DELETE_ON_ERROR:

logic: $(LOGIC_OUTPUTS)

$(LOGIC_BUILD):
	mkdir -p $@

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
$(LOGIC_BUILD)/%.v: $(LOGIC_RTL) rtl/synth_logic.tcl | $(LOGIC_BUILD)
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set" >&2; exit 1; }
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/$*.yosys.log -c rtl/synth_logic.tcl -- $* $@

$(LOGIC_BUILD)/thermo_decoder.spice: $(LOGIC_BUILD)/thermo_decoder.v rtl/verilog_to_spice.py
	python3 rtl/verilog_to_spice.py --verilog $< --top thermo_decoder --name thermo_decoder \
	    --kit-spice $(KIT_SPICE) --buffer sky130_fd_sc_hd__buf_2 --output $@

# ------------------------------------------------------------------------------
# FSM images and d_cosim subcircuits
# ------------------------------------------------------------------------------
$(LOGIC_BUILD)/cal_fsm_n%.vvp: $(COSIM_SOURCES) | $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s cal_fsm_cosim -P cal_fsm_cosim.NUNITS=$* -o $@ \
	    $(COSIM_SOURCES) $(KIT_MODELS) 2> $@.log || { cat $@.log >&2; exit 1; }
	@! grep -v "UNIT_DELAY\|^\s*$$" $@.log | grep -i "error" >&2

$(LOGIC_BUILD)/cal_fsm_n%.spice: rtl/cosim_netlist.py | $(LOGIC_BUILD)
	python3 rtl/cosim_netlist.py --units $* --output $@

# Four units on the bench's own clock, for benches/calib.sp, with the trim DAC
# steering lines decoded in the image. Its outputs come 2.5 ns late, as long
# as the bench's largest time step: d_cosim then never cuts a step that ngspice
# may still reject, which Icarus can't undo. The comparator still has 5 ns from
# CMPCLK rising to the sample (calibration timing note).
$(LOGIC_BUILD)/cal_fsm_n4_bench.vvp: $(COSIM_SOURCES) | $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -DBENCH_CLOCK=$(BENCH_CLOCK) -DDECODED_TRIM -s cal_fsm_cosim -P cal_fsm_cosim.NUNITS=4 -o $@ \
	    $(COSIM_SOURCES) $(KIT_MODELS) 2> $@.log || { cat $@.log >&2; exit 1; }
	@! grep -v "UNIT_DELAY\|^\s*$$" $@.log | grep -i "error" >&2

$(LOGIC_BUILD)/cal_fsm_n4_bench.spice: rtl/cosim_netlist.py | $(LOGIC_BUILD)
	python3 rtl/cosim_netlist.py --units 4 --name cal_fsm_n4_bench --delay 2.5n --decoded --output $@

logic-clean:
	rm -rf $(LOGIC_BUILD)

# ==============================================================================
# stimulus.mk : bench stimuli written by the caldac package
# ==============================================================================

PYTHON          ?= python3
STIMULUS_DIR    := build/stimulus
STIMULUS_BENCH  := whole step calib
STIMULUS_FILES  := $(foreach bench,$(STIMULUS_BENCH),$(STIMULUS_DIR)/$(bench).spice $(STIMULUS_DIR)/$(bench).json)
STIMULUS_SOURCE := caldac/stimulus.py caldac/stream.py

.PHONY: stimuli clean-stimuli

stimuli: $(STIMULUS_FILES)

$(STIMULUS_FILES) &: $(STIMULUS_SOURCE)
	$(PYTHON) -m caldac.stimulus --out $(STIMULUS_DIR) $(STIMULUS_BENCH)

clean-stimuli:
	rm -rf $(STIMULUS_DIR)

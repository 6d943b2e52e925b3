# ==============================================================================
# steering.py : steering lines of one trim DAC
# ==============================================================================

# The trim_decoder block's outputs in its port order: Uk is high when the
# code's upper three bits exceed k, Lj follows bit j, each with its complement.
# The FSM image built with DECODED_TRIM outputs them in the same order
# (rtl/cosim_netlist.py), and tests/test_logic.py reads them here.
STEERING = [f"{line}{polarity}" for line in [f"U{k}" for k in range(7)] + [f"L{j}" for j in range(4, -1, -1)]
            for polarity in ("", "N")]

# =============================================================================
# lna_ctrl.sdc  Timing of the mode decoder against the control bus
# =============================================================================

current_design lna_ctrl

# ---------------------------------------------------------------------------
# Virtual clock of the transceiver's control bus
# ---------------------------------------------------------------------------
set clk_period 20.0
set io_fraction 0.3

create_clock -name ctrl_clock -period $clk_period

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set_input_delay  [expr {$clk_period * $io_fraction}] -clock ctrl_clock [all_inputs]
set_output_delay [expr {$clk_period * $io_fraction}] -clock ctrl_clock [all_outputs]

# Switch gates and their bypass. hg_on and lg_on exceed the max_capacitance of
# buf_4 (1.2 pF), so the delays are extrapolated from Liberty and the
# whole-circuit benches give the edges that count.
set_load 3.4  [get_ports hg_on]
set_load 2.5  [get_ports lg_on]
set_load 0.02 [get_ports bias_off]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

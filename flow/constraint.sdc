# ============================================================================
# constraint.sdc  Timing constraints of pudrin_ctrl
# ============================================================================
set clk_period 10.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Every input comes from on-chip registers on clk (scan loader, radio control),
# and the codes feed the DAC input inverters beside the block (20 fF).
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 $outputs

set_input_delay  -clock clk -max 3.0 $inputs
set_input_delay  -clock clk -min 0.3 $inputs
set_output_delay -clock clk -max 3.0 $outputs
# The negative minimum output delay keeps 0.1 ns of hold for the registers
# that receive the outputs.
set_output_delay -clock clk -min -0.1 $outputs

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# flow/constraint.sdc   sar_trim timing: 10 MHz, 5% derate
# ----------------------------------------------------------------------------
current_design sar_trim

# 10 MHz trim clock
set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Pin-level budgets: a fifth of the period each side
set input_ports [all_inputs -no_clocks]
set_input_delay  20.0 -clock clk $input_ports
set_output_delay 20.0 -clock clk [all_outputs]
set_input_transition 0.5 $input_ports
set_load 0.02 [all_outputs]

# Reset release is synchronised inside
set_false_path -from [get_ports rst_n]

# On-chip variation, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

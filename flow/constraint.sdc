# cal_sar timing

current_design cal_sar

# The flow takes the period for ABC from the line 'set clk_period'.
set clk_period 1000.0
set port_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# comp is sampled on the falling edge, so its input delay leaves it 300 ns.
# rst_n and track are asynchronous, load and code_in are read once, when reset
# is released, and gain is static and reaches rf_half and rf_quarter through
# gates alone. All are timed like comp, which is stricter than they need and
# keeps their paths bounded.
set inputs [list [get_ports rst_n] [get_ports comp] [get_ports track] [get_ports load] \
    [get_ports {gain[*]}] [get_ports {code_in[*]}]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -clock clk -max $port_delay $inputs
set_input_delay -clock clk -min 0.0 $inputs

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

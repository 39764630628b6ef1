# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of pocmix_ctrl at 100 MHz
# ---------------------------------------------------------------------------

current_design pocmix_ctrl

set clk_period 10.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# enable and rst_n are asynchronous and enter synchronisers, so their input
# delay only bounds the wire to the first stage.
set_input_delay  [expr $clk_period * 0.2] -clock clk [get_ports {enable rst_n}]
set_output_delay [expr $clk_period * 0.2] -clock clk [get_ports {settle lo_rst ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {enable rst_n}]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------------------
# ctrl.sdc    controller clock, ports and derates
# ---------------------------------------------------------------------------
# The platform takes ABC's delay target from the first 'set clk_period'.
set clk_period 5.0
set port_delay 1.0
set data_in    [get_ports {di dq}]

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk -max $port_delay $data_in
set_input_delay  -clock clk -min 0.0         $data_in
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0.0         [all_outputs]

# The reset is released asynchronously. While run is low every register but
# the release synchroniser reloads its own reset value, so the release needs
# no removal margin; its recovery path keeps the same bound as the data.
set_input_delay  -clock clk -max $port_delay [get_ports rst_n]
set_false_path   -hold -from [get_ports rst_n]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

current_design vc_ctrl

# CLOCK
# CLK runs at 3.99 MHz at most (performance mode, 30 % fast). A period of 100 ns leaves a wide
# margin and keeps the flow from sizing for speed.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# DERATE
# The same 5 % that the slack figures are judged with, so that repair in the flow sees it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MODEI
# MODEI moves on the comparator's fall after each toggle, 2 to 40 ns after either CLK edge. It
# enters a synchroniser, so only its first stage sees these paths.
set_input_delay -clock clk -max 40 [get_ports mode]
set_input_delay -clock clk -min 2 [get_ports mode]
set_input_delay -clock clk -clock_fall -max 40 -add_delay [get_ports mode]
set_input_delay -clock clk -clock_fall -min 2 -add_delay [get_ports mode]

# HOLD
# Asynchronous reset. It rises after CLK's last fall and falls while CLK is stopped, and its
# release reaches the count through the reset synchroniser, whose paths are timed.
set_input_delay -clock clk 0 [get_ports hold]
set_false_path -from [get_ports hold]

# READY
set_output_delay -clock clk -max 20 [get_ports ready]
set_output_delay -clock clk -min 0 [get_ports ready]
set_load 0.02 [get_ports ready]

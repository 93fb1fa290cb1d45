current_design sar_cal

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# the comparator's latch resolves after the falling clock edge and holds until the next one.
# -max covers its slowest decision, 16.9 ns after the fall at ss_hot with mismatch (failure F32).
set_input_delay -clock clk -clock_fall -max 18.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# rst_n is asynchronous and reaches only the synchroniser's reset pins, so its release is
# bounded by one period and has no hold check
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# en is asynchronous: it enters through its two-flop synchroniser, opens the clock gate, and
# during a reset stops the wake count's load; as rst_n, bounded by one period with no hold check
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# offset DAC, settled over two clock cycles
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {code[*] half done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] half done}]

# cmp_en gates the comparator's clock, which fires on the falling edge
set_output_delay -clock clk -clock_fall -max 2.0 [get_ports cmp_en]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_en]

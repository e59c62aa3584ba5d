create_clock -name clk -period 31.25 [get_ports clk]

# No clock is created on u_gate/X. clk reaches the counter and output registers through the and
# gate, and the timer checks armed against clk at the gate. A generated clock on the gate's output
# would remove that check.

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the sampler's latch settles within 5 ns of the clk rise and holds until the next one
set_input_delay -clock clk -max 5.0 [get_ports d]
set_input_delay -clock clk -min 0.0 [get_ports d]

# the chip takes dout and ready at the clk rise after the fall that sets them
set_output_delay -clock clk -max 5.0 [get_ports {dout ready}]
set_output_delay -clock clk -min 0.0 [get_ports {dout ready}]

# en can arrive at any phase of clk, and no delay meets its recovery and removal, which are
# excluded. When en rises just ahead of a clk rise, only windows[0] can take or miss that first
# edge, because the other registers load 0 then.
set_false_path -from [get_ports en]

# mode is taken by the latch while en is low and is static while en is high
set_false_path -from [get_ports mode]

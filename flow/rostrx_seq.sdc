# CLOCK
# The platform reads the period from the clk_period line.
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVERS AND LOADS
# Kit buf_2 cells drive every input in the benches. Each output feeds one
# buf_4 at the macro edge (3.5 fF) through up to about 100 um of wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers.
# en and tx come from the beamformer's registers on the same clock, which
# take the first half of the period to reach the macro edge. They may change
# right at the edge, so every hold margin is the macro's own.
# The outputs have 0.5 ns from the clock, the clock-to-output budget of the
# wake timing. The bias lines downstream are not clocked, so they set no
# hold requirement.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.0 [get_ports {en tx}]
set_input_delay {*}$outside -min 0.0 [get_ports {en tx}]
set_output_delay {*}$outside -max [expr {$clk_period - 0.5}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n is asynchronous and its release is taken through two flops, so it
# keeps only a one-period bound on its wire and no removal check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# POWER-DOWN
# pd gates the clock at the root, so its budget counts from the clk pin and
# not from the registers, which would make pd's arrival depend on a clock
# that pd itself gates. Like en and tx it comes from a register on the same
# clock and may change right at the edge.
set_input_delay -clock clk -max 1.0 [get_ports pd]
set_input_delay -clock clk -min 0.0 [get_ports pd]

# pd rises asynchronously and clears every flop, so on the way to the
# clears its rise keeps only the reset's bound. When clk is low that rise
# also makes one clock edge through the OR, which finds the flops cleared.
set_max_delay $clk_period -ignore_clock_latency -rise_from [get_ports pd] -to [get_pins */RESET_B]
set_false_path -hold -rise_from [get_ports pd]

# A fall of pd while clk is low only moves the OR's falling edge earlier,
# which no flop uses. What matters is that pd falls before the next rising
# edge with the flops' minimum low pulse (0.21 ns at slow) to spare, and not
# before the clock's own rising edge reaches the OR. The OR is therefore
# checked against the high phase, not the low phase that its function
# implies: setup to the rising edge, and hold to the rising edge too, which
# is half the period (1.0 ns) before the falling edge that such a check
# holds to. The SDC that the flow writes after each step leaves this line
# out, so the flow's steps and the flow bench read it from here.
set_clock_gating_check -high -setup 0.25 -hold -1.0 [get_cells clock_hold]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

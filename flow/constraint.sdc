# Timing constraints of rudbias_dec in the stock flow (flow/config.mk), read at every step.
#
# The decoder has no clock and no state: TEST_EN and SEL[2:0] come from a production tester's digital
# channels (1.2 V, 1 ns edges through 1 kohm) and en[7:0] drive the test mux's hv level shifters. Every
# input-to-enable path is timed against a virtual clock, for setup and for hold. Its period is one vector
# of the tester's digital channel at its fastest update of TEST_EN and SEL: 10 ns, a channel at
# 100 Mvector/s. A tester reading ATEST changes the code far less often (each ATEST reading settles for
# microseconds), so this bounds every real use.
current_design rudbias_dec

set clk_period 10.0
create_clock -name tester_vector -period $clk_period

# The tester launches each vector at the clock edge: its inputs cross 50 % within 1 ns of it (half of
# the 1 ns edge plus the channel's edge placement), never before it. The level shifters must see the
# enables settled within the same vector, less 2 ns that the shifters and the mux's break-before-make
# (1.0 to 1.6 ns in the mux's block bench) take from it. The hold side (both minimums 0) asks that no
# enable moves before the edge that moved its inputs.
set_input_delay  -max 1.0 -clock tester_vector [all_inputs]
set_input_delay  -min 0.0 -clock tester_vector [all_inputs]
set_output_delay -max 2.0 -clock tester_vector [all_outputs]
set_output_delay -min 0.0 -clock tester_vector [all_outputs]

# The tester's 1 ns edges at the pins; each enable loads one level-shifter input (an hv NMOS gate and
# one inv_1, a few fF) and its wire: 10 fF.
set_input_transition 1.0 [all_inputs]
set_load 0.010 [all_outputs]

# 5 % derate on cells and nets, both ways.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

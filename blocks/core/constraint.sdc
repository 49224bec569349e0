current_design core

# the block has no clock, so a virtual clock's period bounds the latency from any rail to done,
# through the isolation stage, a half adder and the completion tree

create_clock -name vclk -period 2.5

set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.006 [all_outputs]

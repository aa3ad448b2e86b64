# rom_bist at 100 MHz
current_design rom_bist

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The slow Liberty is at 1.08 V, the supply itself at ss, sf and fs, and VDD_BIST droops below it
# behind the header (23.7 mV at worst, sf, in the wake bench, whose row allows 30 mV). A cell slows
# by about 1.5% for every 10 mV, so the late derate adds 4.5% for the allowed 30 mV to the 5%,
# rounded up to 10%.
set_timing_derate -early 0.95
set_timing_derate -late 1.10

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The ROM answers 6 ns after BA moves (the specification's access time). We give BA 1.5 ns after
# CLK to leave the block and expect D 7.5 ns into the cycle. D moves no earlier than the macro's
# precharge pulse after BA: 0.41 ns after CLK at ff in the selftest bench, whose rom_bist is the
# RTL with 10 ps bridges, so the real clock-to-BA delay only adds to it. We time its hold from
# 0.3 ns.
set_output_delay -max [expr {$clk_period - 1.5}] -clock clk [get_ports {ba[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {ba[*]}]
set_input_delay -max 7.5 -clock clk [get_ports {d[*]}]
set_input_delay -min 0.3 -clock clk [get_ports {d[*]}]

# RST_N rises at least 1 ns after a rising CLK and at least 2 ns before the next (the datasheet's
# reset rule), so recovery is timed from 8 ns and removal from 1 ns.
set_input_delay -max [expr {$clk_period - 2.0}] -clock clk [get_ports rst_n]
set_input_delay -min 1.0 -clock clk [get_ports rst_n]
set_output_delay -max 2.0 -clock clk [get_ports {done pass}]
set_output_delay -min 0.0 -clock clk [get_ports {done pass}]

# sar_ctrl as niktailcal_core drives and loads it

current_design sar_ctrl

# 20 MHz from the top-level clock buffer
create_clock -name clk -period 50.0 [get_ports clk]

# Derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads
# Every port meets a kit cell of the top level, and each output sees 10 fF with its route.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {cmp ready por_n talarm load code_in[*] half_in}]
set_load 0.01 [all_outputs]

# Comparator decision
# The comparator is clocked in the low half of the period, so cmp counts from the falling
# edge. The 15 ns maximum covers the comparator's 10 ns decision budget at ss_cold plus the
# clock inverter, clock gate, output latch and buffer (the ss_cold power-up run moved cmp at
# most 2.9 ns after the edge). cmp never moves before that falling edge.
set_input_delay -clock clk -clock_fall -max 15.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# Reference ready
# ready has no phase relation to clk and only resets the two synchroniser flops. The bound
# of 5 ns on its route replaces the clocked check, so that both flops see the release close
# together.
set_input_delay -clock clk 0.0 [get_ports ready]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports ready]
set_false_path -hold -from [get_ports ready]

# Power-on reset
# por_n also clears ready's synchroniser, so for two rising edges after its release every flop
# it clears is loaded with its reset value, and the release may come at any phase of clk.
set_input_delay -clock clk 0.0 [get_ports por_n]
set_false_path -from [get_ports por_n]

# Temperature alarm
# talarm clocks the alarm request flop alone. Its two-flop synchroniser makes it asynchronous
# to clk, and its path to busy has no clocked capture.
create_clock -name talarm -period 50.0 [get_ports talarm]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks talarm]

# Restore inputs
# The host sets load, code_in and half_in before ready first rises and leaves them, so they
# are static.
set_input_delay -clock clk 0.0 [get_ports {load code_in[*] half_in}]
set_false_path -from [get_ports {load code_in[*] half_in}]

# Code, swap and done
# A new code has 2.5 periods to settle through the DAC and the mirror before the comparator
# fires. We hold the logic's own share to the first 10 ns.
set_output_delay -clock clk -max 40.0 [get_ports {d[*] dh swap done}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*] dh swap done}]

# Status and replica enable
# busy, range_err and rep_en go to the host and to the replica switch's slow driver. We give
# them the same share of the period as the code.
set_output_delay -clock clk -max 40.0 [get_ports {busy range_err rep_en}]
set_output_delay -clock clk -min 0.0 [get_ports {busy range_err rep_en}]

# Comparator clock enable
# cmp_en is latched by the top level's clock gate while clk is high and is used from the
# falling edge on, so it must meet that gate's setup there (up to 1 ns in the slow Liberty).
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports cmp_en]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_en]

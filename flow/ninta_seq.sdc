# Ninta sequencer constraints

# Clocks
set clk_period 20.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# Eval is search_window AND NOT clk, so it rises at the falling edge and falls at the
# rising edge. As a clock of its own, its delay from clk is propagated into every check
# that the macro makes against it.
create_generated_clock -name eval -source [get_ports clk] -combinational -invert [get_ports eval]
set_clock_uncertainty 0.1 [all_clocks]

# Port groups
set host_inputs [get_ports {search key[*] write waddr[*] wdata[*]}]
set host_outputs [get_ports {hit index[*] ready clash}]
set macro_words [get_ports {sl_key[*] addr[*] data[*]}]
set match [get_ports {match[*]}]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n pg search key[*] write waddr[*] wdata[*] match[*]}]
set_load 0.010 $host_outputs
set_load 0.010 $macro_words
set_load 0.030 [get_ports wl_en]

# Eval reaches 16 search-line drivers and 16 match-line sense blocks, about 6 fF of wire
# and gate for each, and 13 fF of wire along the drivers.
set_load 0.150 [get_ports eval]

# Host budgets
set_input_delay -clock clk -max 4.0 $host_inputs
set_input_delay -clock clk -min 0.2 -add_delay $host_inputs
set_output_delay -clock clk -max 4.0 $host_outputs
set_output_delay -clock clk -min 0.0 -add_delay $host_outputs

# Key, address and data settle before the windows open at the falling edge. Address
# and data change only at an edge that accepts a write, and the cycle after a write
# accepts nothing, so they never change while wl_en closes.
set_output_delay -clock clk -clock_fall -max 2.0 $macro_words
set_output_delay -clock clk -min 0.0 -add_delay [get_ports {addr[*] data[*]}]
set_output_delay -clock clk -clock_fall -max 2.0 [get_ports wl_en]

# Hold the key until eval has fallen at the pins. The sldrv bench gave 0.059 ns for
# sl_key_lead_ns at ff_hot: a key change up to that long before eval falls at the drivers
# leaves every search line above 90%. That lead is kept for the skew of eval's longer wire
# to the drivers.
set_output_delay -clock eval -clock_fall -min 0.0 -add_delay [get_ports {sl_key[*]}]

# Match returns after eval rises. The delay bench gave 2.97 ns at ss_cold on the extracted
# ternary row from eval at the macro to the last match output, taken here as 3.0 ns, and
# 0.3 ns is left for the eval and match wires between the sequencer and the macro.
set_input_delay -clock eval -max 3.3 $match

# Match leaves its evaluated level no sooner than 0.9 ns after eval falls. The row bench
# gave 0.97 ns for hold_ns at ff 1.32 V -40 C, the fastest of the corners and their
# crossings, rounded down here to leave room for mismatch.
set_input_delay -clock eval -clock_fall -min 0.9 -add_delay $match

# Power-good and reset only clear the synchroniser, asynchronously, and may arrive at any
# phase of the clock, so no path from them is timed.
set_false_path -from [get_ports {pg rst_n}]

# Ninta sequencer constraints

# Clock
set clk_period 20.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Port groups
set host_inputs [get_ports {search key[*] write waddr[*] wdata[*]}]
set host_outputs [get_ports {hit index[*] ready clash}]
set macro_words [get_ports {sl_key[*] addr[*] data[*]}]
set macro_windows [get_ports {eval wl_en}]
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
set_input_delay -clock clk -min 0.2 $host_inputs
set_output_delay -clock clk -max 4.0 $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# Key, address and data settle before the windows open at the falling edge. Their hold
# rests on the protocol, since a write is followed by an idle cycle.
set_output_delay -clock clk -clock_fall -max 2.0 $macro_words
set_output_delay -clock clk -min 0.0 $macro_words
set_output_delay -clock clk -clock_fall -max 2.0 $macro_windows
set_output_delay -clock clk -min 0.0 $macro_windows

# Match returns after eval rises at the falling edge. The delay bench gave 2.62 ns at
# ss_cold on the extracted row, counted from eval at the macro, which leaves 1.38 ns for
# the clock-to-eval path inside the sequencer and the eval and match wires. OpenSTA takes
# eval as part of the clock network, so that share is not timed here.
set_input_delay -clock clk -clock_fall -max 4.0 $match

# Match leaves its evaluated level no sooner than 1.2 ns after eval falls at the rising
# edge. The row bench gave 1.33 ns for hold_ns at ff_hot, rounded down here to leave room
# for mismatch. The clock-to-eval path is left out, which only shortens the hold budget.
set_input_delay -clock clk -min 1.2 -add_delay $match

# Power-good and reset only clear the synchroniser, asynchronously, and may arrive at any
# phase of the clock, so no path from them is timed.
set_false_path -from [get_ports {pg rst_n}]

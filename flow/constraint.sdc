# Ranzel logic constraints, ps and fF

# Read the arrival window of d
# The flow reads a copy of this file from its results folder, so it names the window in RANZEL_ARRIVAL.
if {[info exists ::env(RANZEL_ARRIVAL)]} {
  source $::env(RANZEL_ARRIVAL)
} else {
  source [file join [file dirname [info script]] arrival.tcl]
}

# Pick the judged corner's window, or the union of both
# A timing session with one library loaded sets timing_corner to slow or fast. The flow loads both
# libraries at once, so it takes the earliest and the latest change of either corner.
if {[info exists ::timing_corner]} {
  set d_min $d_arrival($::timing_corner,min)
  set d_max $d_arrival($::timing_corner,max)
} else {
  set d_min [expr {min($d_arrival(slow,min), $d_arrival(fast,min))}]
  set d_max [expr {max($d_arrival(slow,max), $d_arrival(fast,max))}]
}

# Clocks
create_clock -name clk -period 1250 [get_ports clk]
create_clock -name rdclk -period 1250 [get_ports rdclk]
set period [get_property [get_clocks clk] period]

# Bound the crossings between clk and rdclk
# The clocks are unrelated, and status crosses only through the handshakes while codes are held
# static when the other side reads them. One period bounds each crossing, and hold across them means
# nothing.
set_max_delay $period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks rdclk]
set_max_delay $period -ignore_clock_latency -from [get_clocks rdclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks rdclk]
set_false_path -hold -from [get_clocks rdclk] -to [get_clocks clk]

# Derate cells and nets by 5 %, early and late
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive and load the ports
# A small buffer of the neighbouring block drives each input, and each output sees a short wire and
# one gate there, about 2 fF.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Time d against both rdclk edges
# d0..d7 of each lane change on rising c4, once after each rdclk edge, and the window counts from the
# rdclk edge at the logic's pin.
set d_pins [get_ports {d[*]}]
set_input_delay -clock rdclk -max $d_max $d_pins
set_input_delay -clock rdclk -min $d_min $d_pins
set_input_delay -clock rdclk -clock_fall -add_delay -max $d_max $d_pins
set_input_delay -clock rdclk -clock_fall -add_delay -min $d_min $d_pins

# Give the host and the analog blocks 40 % of the period on their side
# Host registers and the analog blocks' code latches sit beyond the logic's pins, so each side keeps
# three fifths of the period. prbs_word comes from a clk register and goes to the far die's serialiser.
set outside [expr {0.4 * $period}]
set host_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write}]
set_input_delay -clock clk -max $outside $host_inputs
set_input_delay -clock clk -min 0 $host_inputs
set clk_outputs [get_ports {reg_read_data[*] link_up link_error prbs_word[*] deskew_code[*] strobe_code[*]
  trim[*] gate divider_reset termination_en driver_en mode[*] slew[*]}]
set_output_delay -clock clk -max $outside $clk_outputs
set_output_delay -clock clk -min 0 $clk_outputs

# Give the word's reader 40 % of the rdclk period
set_output_delay -clock rdclk -max $outside [get_ports {word[*]}]
set_output_delay -clock rdclk -min 0 [get_ports {word[*]}]

# Bound the synchronised inputs by one period, with no hold check
# alive comes from the ungated strobe and reset_n from the host, with no timing to either clock. Each
# enters a two-flop synchroniser (alive_sync in the sequencer, reset_sync on both clocks), so only
# its wire and buffers need a bound.
set async_inputs [get_ports {alive reset_n}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

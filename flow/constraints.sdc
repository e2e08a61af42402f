# Timing constraints of rufous_tick_logic

# reference
# The flow takes the synthesis delay target from the first clock period written in this file, so
# the reference clock comes first and keeps its figures literal.
create_clock -name ref_in -period 10.000 -waveform {0.000 5.000} [get_ports ref_in]

# output clock at the highest output frequency
create_clock -name count_clk -period 0.625 -waveform {0.000 0.3125} [get_ports count_clk]

# register lookup
# The layout is read flat, so a register is found by its leaf instance. A pattern that matches no
# register, or more than one, stops the flow.
proc rufous_register {pattern} {
  # flops only: the floorplan's tie cells take the name of the flop they feed
  set cells [get_cells -quiet -filter "ref_name =~ sg13g2_df*" $pattern]
  if {[llength $cells] != 1} {
    error "constraints: $pattern matches [llength $cells] registers"
  }
  return [get_full_name [lindex $cells 0]]
}

proc rufous_pins {registers pin} {
  set pins {}
  foreach register $registers {
    lappend pins [get_pins $register/$pin]
  }
  return $pins
}

# ripple stages
# Each later stage toggles on the falling edge of the stage below, so its clock takes that clock's
# edges 2, 4 and 6. The source is the stage below's output pin, because a source on a register's
# clock pin keeps OpenSTA searching for minutes.
proc rufous_ripple {prefix name stages} {
  set registers [list [rufous_register "${prefix}.first*"]]
  create_generated_clock -name ${name}_0 -source [get_ports count_clk] -divide_by 2 \
    [get_pins [lindex $registers 0]/Q]
  for {set stage 1} {$stage < $stages} {incr stage} {
    set below [lindex $registers end]
    lappend registers [rufous_register "${prefix}.g_ripple\[$stage\].stage*"]
    create_generated_clock -name ${name}_$stage -source [get_pins $below/Q] -edges {2 4 6} \
      [get_pins [lindex $registers end]/Q]
  }
  return $registers
}

set counter_stages [rufous_ripple u_counter counter 16]
set watchdog_stages [rufous_ripple u_watchdog watchdog 8]
set count_clocks [get_clocks {count_clk counter_* watchdog_*}]

# clock quality
# Until the tree is built, 0.1 ns of the reference's setup uncertainty stands for its skew, and
# every output delay carries its insertion delay (1.8 ns at slow), by which the tree launches the
# outputs after the edge that the analog top sees. The rest covers edge jitter (a few ps for the
# reference, at most 15 ps peak to peak of period jitter for the output clock).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set tree_skew 0.000
  set tree_latency 0.000
} else {
  set tree_skew 0.100
  set tree_latency 1.800
}
set_clock_uncertainty -setup [expr {0.020 + $tree_skew}] [get_clocks ref_in]
set_clock_uncertainty -hold [expr {0.010 + $tree_skew / 2}] [get_clocks ref_in]
set_clock_uncertainty -setup [expr {0.020 + $tree_skew / 2}] $count_clocks
set_clock_uncertainty -hold [expr {0.010 + $tree_skew / 2}] $count_clocks

# The reference's duty may lie anywhere from 45% to 55%, so a transfer between its rising and its
# falling edge can lose 0.5 ns.
set_clock_uncertainty -setup -rise_from ref_in -fall_to ref_in [expr {0.520 + $tree_skew}]
set_clock_uncertainty -setup -fall_from ref_in -rise_to ref_in [expr {0.520 + $tree_skew}]

# ideal edges before the tree
set_clock_transition 0.150 [get_clocks ref_in]
set_clock_transition 0.080 $count_clocks

# ports
# Every port of the logic meets a kit buffer in the analog top (sg13g2_buf_1, 2.3 fF), and 3 fF
# is added for the wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# detector
# The SAFFs resolve within 2.5 ns of the rising edge of ref_in, their buffers included, and hold
# their outputs until the next rising edge. The logic samples them on the falling edge.
set detector [get_ports {up[*] dn[*]}]
set_input_delay -max 2.500 -clock ref_in $detector
set_input_delay -min 0.000 -clock ref_in $detector

# band, code and the divider's programme
# The logic launches these on the falling edge, and the DAC's bank and the programme register take
# them on the next rising edge of ref_in. 0.4 ns is the kit buffer before the bank (0.10 ns at
# slow), the bank flop's setup (0.18 ns at slow) and the buffer that brings ref_in to the logic
# later than to the bank (0.09 ns at slow).
set bank [get_ports {band[*] code[*] p[*] n16 keeper[*] divider_restart}]
set_output_delay -max [expr {0.400 + $tree_latency}] -clock ref_in $bank
set_output_delay -min 0.000 -clock ref_in $bank

# register port and status, 20% of the period on each side of the rising edge
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set register_outputs [get_ports {reg_rdata[*] dcc_code[*] locked}]
set_input_delay -max 2.000 -clock ref_in $register_inputs
set_input_delay -min 0.000 -clock ref_in $register_inputs
set_output_delay -max [expr {2.000 + $tree_latency}] -clock ref_in $register_outputs
set_output_delay -min 0.000 -clock ref_in $register_outputs

# reset
# A flop of the tile releases rst_n 1 ns after a rising edge of ref_in, so recovery and removal are
# timed at the logic's next falling edge.
set_input_delay -max 1.000 -clock ref_in [get_ports rst_n]
set_input_delay -min 0.000 -clock ref_in [get_ports rst_n]

# watchdog clear
# The clear is released on a falling edge of the halved output clock. A counting stage cannot clock
# before that clock's next falling edge, nor the lost flop before 128 edges.
set watchdog_clear [rufous_register u_watchdog.seen*]
set watchdog_lost [rufous_register u_watchdog.lost\$*]
set watchdog_later [rufous_pins [concat [lrange $watchdog_stages 1 end] [list $watchdog_lost]] RESET_B]
set_max_delay 1.250 -ignore_clock_latency -from [get_pins $watchdog_clear/CLK] -to $watchdog_later
set_false_path -hold -from [get_pins $watchdog_clear/CLK] -to $watchdog_later

# crossings
# The reference and the output clock are unrelated. Every path between them is listed here, and
# none is checked for hold.
set_false_path -hold -from [get_clocks ref_in] -to $count_clocks
set_false_path -hold -from $count_clocks -to [get_clocks ref_in]

# The counter is read at least four reference cycles (40 ns) after its gate closes, and its last
# edge comes within three output clock periods of the close, so the ripple and the wires to the
# read register get 35 ns. Each stage launches its bit as its own clock, and the ripple's delay
# shows in the check only once the tree is built.
set counter_reads {}
for {set bit 0} {$bit < 16} {incr bit} {
  lappend counter_reads [rufous_register "u_counter.count\[$bit\]*"]
}
set_max_delay 35.000 -ignore_clock_latency -from [get_clocks counter_*] \
  -to [rufous_pins $counter_reads D]

# The counter's clear is released on the falling edge that opens the gate, and the gate passes two
# flops on count_clk before the first stage may toggle (1.25 ns), and four before the second.
set counter_clear [rufous_register u_counter.clearing*]
set_max_delay 1.250 -ignore_clock_latency -from [get_pins $counter_clear/CLK] \
  -to [get_pins [lindex $counter_stages 0]/RESET_B]
set_max_delay 2.500 -ignore_clock_latency -from [get_pins $counter_clear/CLK] \
  -to [rufous_pins [lrange $counter_stages 1 end] RESET_B]

# Two-flop synchronisers. The gate's delay is the same at its opening and its closing, so the count
# stays exact to one edge whatever it is, and the watchdog allows 128 edges for a toggle.
set_false_path -setup -from [get_pins [rufous_register u_counter.gate\$*]/CLK] \
  -to [get_pins [rufous_register u_counter.gate_sync\[0\]*]/D]
set_false_path -setup -from [get_pins [rufous_register u_watchdog.toggle\$*]/CLK] \
  -to [get_pins [rufous_register u_watchdog.toggle_sync\[0\]*]/D]

# rst_n meets the output clock's flops while their inputs equal their reset values, except the
# watchdog's free-running halving flop, whose first toggle may then come an edge early or late; that
# moves the watchdog's count by one edge of its 128.
set_false_path -setup -from [get_ports rst_n] -to $count_clocks

# A lost reference sets the reference domain's flag at once, and the flag is cleared only after
# the sequencer has seen the reference again, long after lost has fallen.
set_false_path -setup -from [get_pins $watchdog_lost/CLK] -to [get_clocks ref_in]

# The timer cuts the arcs of the OR gate ahead of the clock gate's enable as a
# loop, so they carry no delay. Each one used here is taken from report_dcalc
# and derated like the timed arrivals at the OR gate's inputs.
set early 0.95
set late 1.05

proc arc_delay {from to edge} {
  set ::arc [list $from $to]
  with_output_to_variable ::arc_text {
    report_dcalc -from [lindex $::arc 0] -to [lindex $::arc 1] -digits 5
  }
  set sign [expr {$edge eq "fall" ? "v" : "^"}]
  set head "[lindex [split $from /] end] $sign -> [lindex [split $to /] end] $sign"
  set at [string first $head $::arc_text]
  if {$at < 0 || ![regexp -start $at {Delay = ([-0-9.e]+)} $::arc_text -> delay]} {
    error "no $edge delay from $from to $to"
  }
  return $delay
}

# Flop behind a pin, through the buffers that repair put on its net
proc driving_flop {pin} {
  while 1 {
    set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
    if {$driver eq ""} {
      return ""
    }
    set cell [get_cells -of_objects $driver]
    if {![regexp {buf|dly} [get_property $cell ref_name]]} {
      return [get_full_name $cell]
    }
    set pin [get_pins -of_objects $cell -filter "direction == input"]
  }
}

# OR INPUTS
report_checks -path_delay max > /dev/null
set period [get_property [get_clocks clk] period]
set or_output [get_pins -of_objects [get_nets -of_objects [get_pins clock_gate/B]] -filter "direction == output"]
set or_cell [get_cells -of_objects $or_output]
foreach pin [get_pins -of_objects $or_cell -filter "direction == input"] {
  set flop [driving_flop $pin]
  foreach {key pattern} {bias core.BIAS_EN* hold core.enable_hold*} {
    if {[string match $pattern $flop]} { set input($key) [get_full_name $pin] }
  }
}
foreach key {bias hold} {
  if {![info exists input($key)]} { error "no $key input on the clock gate's OR gate" }
}
set or_to [get_full_name $or_output]

# TURN-OFF
# BIAS_EN falls on the edge that moves the state to OFF and shuts the gate.
set bias_pin [get_pins $input(bias)]
set or_fall [arc_delay $input(bias) $or_to fall]
set shut_early [expr {[get_property $bias_pin arrival_min_fall] + $early * $or_fall}]
set shut_late [expr {[get_property $bias_pin arrival_max_fall] + $late * $or_fall}]
set next_edge [expr {$period + [get_property [get_pins clock_gate/A] arrival_min_rise]}]
puts "gate_shut [format %.4f $shut_early] [format %.4f $shut_late]"
puts "gate_close [format %.4f [expr {$next_edge - $shut_late}]]"

# LAST PULSE
# The enable cuts the last gated pulse short when it falls while CLK is high.
# The clock is redefined with its high phase ending there, so the timer's own
# pulse-width check sees the cut pulse at every flop.
set and_fall [arc_delay clock_gate/B clock_gate/X fall]
set fall_latency [expr {[get_property [get_pins clock_gate/X] arrival_min_fall] - $period / 2}]
set cut [expr {$shut_early + $early * $and_fall - $fall_latency}]
if {$cut < $period / 2} {
  create_clock -name clk -period $period -waveform [list 0 $cut] [get_ports CLK]
  set_propagated_clock [all_clocks]
}
puts "gate_cut [format %.4f [expr {min($cut, $period / 2)}]]"
with_output_to_variable pulse_report { report_check_types -min_pulse_width -verbose -digits 4 }
if {![regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $pulse_report -> pulse_slack]} {
  error "no pulse-width slack"
}
puts $pulse_report
puts "gate_pulse $pulse_slack"

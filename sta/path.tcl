source settings.tcl

read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef

# read_spef takes a net that misses its driver in silence, so every driver must be annotated
report_parasitic_annotation -report_unannotated

# the port's load is in the spef, so none is set here
set_input_transition $input_slew [get_ports $input_port]
set_load 0 [get_ports $output_port]
foreach tie $ties {
  lassign $tie pin value
  set_case_analysis $value [get_pins $pin]
}

# ask for two ends of each input edge with distinct output edges, so that a path
# that is not unate prints a second line of the same input edge and is refused
proc report_arrivals {input_port output_port} {
  foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -${edge}_from [get_ports $input_port] \
                -to [get_ports $output_port] -path_delay max \
                -endpoint_path_count 2 -unique_edges_to_endpoint]
    foreach end $ends {
      set output_edge [string map {^ rise v fall} [$end end_transition]]
      set arrival [$end data_arrival_time]
      set slew [[$end vertex] slew $output_edge max]
      puts [format "ibdel arrival %s_in %s %.9g %.9g" $edge $output_edge \
              [expr {$arrival * 1e9}] [expr {$slew * 1e9}]]
    }
  }
}
report_arrivals $input_port $output_port

# every stage's arcs as the delay calculator saw them
foreach stage $stages {
  lassign $stage instance from to
  puts "ibdel begin dcalc $instance $from $to"
  report_dcalc -from [get_pins $instance/$from] -to [get_pins $instance/$to] -digits 6
  puts "ibdel end dcalc"
}
puts "ibdel begin disabled"
report_disabled_edges
puts "ibdel end disabled"

# decks of the path's transistors for the replay, one an input edge
if {$wrapped ne ""} {
  foreach edge {rise fall} {
    write_path_spice -path_args [list -${edge}_from [get_ports $input_port] -to [get_ports $output_port] -unconstrained] \
      -spice_file replay_$edge -lib_subckt_file $wrapped -model_file $models \
      -power VPWR -ground VGND -simulator ngspice
  }
}

# the arrivals again with the sdf's delays in place of the delay calculator's
if {$sdf ne ""} {
  read_sdf $sdf
  puts "ibdel begin sdf"
  report_arrivals $input_port $output_port
  puts "ibdel end sdf"
}

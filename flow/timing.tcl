# Routed logic timed at one library

# Load the corner's library and the routed block
foreach library $::env(TIMING_LIBRARIES) {
  read_liberty $library
}
read_db $::env(TIMING_ODB)

# Constrain the block with the corner's own arrival window
set timing_corner $::env(TIMING_CORNER)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Annotate the parasitics
set out $::env(TIMING_OUT)
set note [open $out/parasitics.txt w]
if {$::env(TIMING_SPEF) ne ""} {
  read_spef $::env(TIMING_SPEF)
  puts $note "extracted $::env(TIMING_SPEF)"
} else {
  source $::env(TIMING_RC)
  estimate_parasitics -global_routing
  puts $note "estimated from the global routes"
}
close $note

# Report the worst path of every group, setup and hold
sta::redirect_file_begin $out/units.rpt
report_units
sta::redirect_file_end
report_checks -path_delay max -fields {input_pin} -digits 4 > $out/setup.rpt
report_checks -path_delay min -fields {input_pin} -digits 4 > $out/hold.rpt
check_setup -verbose > $out/check_setup.rpt

# Record the points of one path, derated and with the derate taken off
# The worst path with a cell arc and a net arc of at least 2 ps is taken, because shorter arcs read
# the derate poorly in single precision. Its pins are then passed as -through, so both listings
# follow one path.
proc instance_of {pin} {
  return [string range $pin 0 [string last / $pin]]
}

proc path_points {path_end} {
  set points {}
  foreach point [get_property $path_end points] {
    lappend points [list [get_full_name [get_property $point pin]] [get_property $point arrival]]
  }
  return $points
}

proc has_long_arcs {points} {
  set cell 0
  set net 0
  foreach before [lrange $points 0 end-1] point [lrange $points 1 end] {
    set instance [instance_of [lindex $point 0]]
    set delay [expr {[lindex $point 1] - [lindex $before 1]}]
    if {$delay < 2.0} {
      continue
    }
    if {$instance ne "" && $instance eq [instance_of [lindex $before 0]]} {
      set cell 1
    } else {
      set net 1
    }
  }
  return [expr {$cell && $net}]
}

proc pin_or_port {name} {
  if {[string first / $name] < 0} {
    return [get_ports $name]
  }
  return [get_pins $name]
}

proc same_path {points delay} {
  set pins [lmap point $points {lindex $point 0}]
  set through {}
  foreach pin [lrange $pins 1 end-1] {
    lappend through -through [pin_or_port $pin]
  }
  return [lindex [find_timing_paths -path_delay $delay -from [pin_or_port [lindex $pins 0]] \
    {*}$through -to [pin_or_port [lindex $pins end]]] 0]
}

set derated {}
foreach delay {max min} {
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 500 -sort_by_slack] {
    set points [path_points $path_end]
    if {[has_long_arcs $points]} {
      dict set derated $delay $points
      break
    }
  }
}
unset_timing_derate
set listing [open $out/derate.txt w]
foreach delay [dict keys $derated] {
  set points [dict get $derated $delay]
  foreach point $points {
    puts $listing "$delay derated [lindex $point 0] [format %.6f [lindex $point 1]]"
  }
  foreach point [path_points [same_path $points $delay]] {
    puts $listing "$delay plain [lindex $point 0] [format %.6f [lindex $point 1]]"
  }
}
close $listing

# Count the logic cells and their area, leaving out fill, decoupling and well taps
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE" || [string match DECAP* [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set counts [open $out/cells.txt w]
puts $counts "cells $cells"
puts $counts "area_um2 [format %.3f $area]"
close $counts

# OpenSTA on the routed block at one corner, appended to the report that whips.timing reads

foreach name {TIMING_CORNER TIMING_LIBS TIMING_ODB TIMING_SDC TIMING_SPEF TIMING_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "timing: $name is not set"
  }
}
set corner $::env(TIMING_CORNER)
source [file join [file dirname [info script]] limits.tcl]

foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

set missing {}
foreach inst [get_cells *] {
  if { [get_lib_cells -quiet -of_objects $inst] == {} } {
    lappend missing [get_property $inst ref_name]
  }
}
if { $missing != {} } {
  error "timing: no Liberty at $corner for [lsort -unique $missing]"
}

set out [open $::env(TIMING_REPORT) a]
puts $out "corner $corner"

# worst slack at every endpoint
foreach {check min_max} {setup max hold min} {
  set ends [find_timing_paths -path_delay $min_max -group_path_count 100000 \
    -endpoint_path_count 1 -unique_paths_to_endpoint]
  if { $ends == {} } {
    error "timing: no $check path at $corner"
  }
  foreach end $ends {
    puts $out [format "%s %.4f %s" $check [get_property $end slack] \
      [get_full_name [get_property $end endpoint]]]
  }
}

# value, limit and slack of every pin's max_transition and max_capacitance
set records [report_limits $corner]
foreach record $records {
  puts $out "limit [join $record]"
}

puts $out "violations max_transition [sta::max_slew_violation_count]"
puts $out "violations max_capacitance [sta::max_capacitance_violation_count]"

# slew at each clock input beside its limit
set clock_pins [get_pins -of_objects [get_cells *] -filter "is_clock == 1 && direction == input"]
if { $clock_pins == {} } {
  error "timing: no clock input at $corner"
}
set limits [dict create]
foreach record $records {
  lassign $record kind pin value limit
  if { $kind == "max_transition" } {
    dict set limits $pin $limit
  }
}
foreach pin $clock_pins {
  set name [get_full_name $pin]
  if { ![dict exists $limits $name] } {
    error "timing: no slew limit for $name at $corner"
  }
  puts $out [format "clock_pin %s %s %.4f %.4f" $name \
    [get_property [get_cells -of_objects $pin] ref_name] \
    [get_property $pin slew_max] [dict get $limits $name]]
}

# every pulse net must go straight from pgen_1 to latch P pins
set pulses [get_pins -of_objects [get_cells * -filter "ref_name == whips__pgen_1"] -filter "name == P"]
if { $pulses == {} } {
  error "timing: no whips__pgen_1 at $corner"
}
foreach driver $pulses {
  set net [get_nets -of_objects $driver]
  set latches 0
  set others [llength [get_ports -quiet -of_objects $net]]
  foreach pin [get_pins -of_objects $net] {
    if { $pin == $driver } {
      continue
    }
    set cell [get_property [get_cells -of_objects $pin] ref_name]
    if { $cell == "whips__plat_1" && [get_property $pin name] == "P" } {
      incr latches
    } else {
      incr others
    }
  }
  puts $out "pulse_net [get_full_name $net] [get_full_name $driver] $latches $others"
}

puts $out "end $corner"
close $out

# Pin limits from OpenSTA's verbose report_check_types, as records of kind, pin, value, limit
# and slack. OpenSTA gives a pin's limit and slack only in that report, and its violation
# counts leave out the wire capacitance that read_spef adds, so the text is read back here.

proc limit_records {text where} {
  set sections {"max slew" {max_transition slew} "max capacitance" {max_capacitance capacitance}}
  set records [dict create max_transition {} max_capacitance {}]
  set seen {}
  set step pin
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if { $line == "" } {
      continue
    }
    if { $step == "pin" && [dict exists $sections $line] } {
      if { [lsearch $seen $line] >= 0 } {
        error "timing: section '$line' of report_check_types appears twice at $where"
      }
      lassign [dict get $sections $line] kind quantity
      set label $line
      lappend seen $line
      continue
    }
    if { $step == "pin" && [info exists kind] && [regexp {^Pin (\S+) [\^v]$} $line - pin] } {
      set step limit
    } elseif { $step == "limit" && [regexp "^$label +(\\S+)\$" $line - limit] } {
      set step value
    } elseif { $step == "value" && [regexp "^$quantity +(\\S+)\$" $line - value] } {
      set step rule
    } elseif { $step == "rule" && [regexp {^-+$} $line] } {
      set step slack
    } elseif { $step == "slack" && [regexp {^Slack +(\S+) \((MET|VIOLATED)\)$} $line - slack] } {
      foreach number [list $limit $value $slack] {
        if { ![string is double -strict $number] } {
          error "timing: '$number' at $pin in report_check_types at $where is not a number"
        }
      }
      dict lappend records $kind [list $pin $value $limit $slack]
      set step pin
    } else {
      error "timing: cannot read '$line' of report_check_types at $where"
    }
  }
  if { $step != "pin" } {
    error "timing: report_check_types at $where stops inside the check of $pin"
  }
  set found {}
  dict for {kind entries} $records {
    if { $entries == {} } {
      error "timing: no $kind check in report_check_types at $where"
    }
    foreach entry $entries {
      lappend found [list $kind {*}$entry]
    }
  }
  return $found
}

proc report_limits {where} {
  sta::redirect_string_begin
  report_check_types -max_slew -max_capacitance -verbose -digits 4 -max_count 1000000
  return [limit_records [sta::redirect_string_end] $where]
}

set setting_prefix VASPREAD_DCALC_
source [file join [file dirname [info script]] common.tcl]

# CONSTRAINTS
# Each case gives every cell its slews and loads. An input port takes the slew of the first cell
# it drives, and a net or an output port the load of the cell that drives it. A case with equal
# rise and fall values is set in the scalar form, any other with -rise and -fall; nets take no
# -rise or -fall, so an internal net takes the rise load as wire load.
proc net_cell {net direction} {
  foreach pin [lsort -command compare_names [get_pins -quiet -of_objects $net]] {
    if { [get_property $pin direction] == $direction } {
      return [get_property [$pin instance] ref_name]
    }
  }
  return ""
}

proc set_both {command rise fall objects} {
  if { $rise == $fall } {
    $command $rise $objects
  } else {
    $command -rise $rise $objects
    $command -fall $fall $objects
  }
}

proc set_case {values} {
  foreach net [get_nets *] {
    set port [get_ports -quiet [get_full_name $net]]
    if { $port != {} && [get_property $port direction] == "input" } {
      set cell [net_cell $net input]
    } else {
      set cell [net_cell $net output]
    }
    if { ![dict exists $values $cell] } {
      continue
    }
    lassign [dict get $values $cell] slew_rise slew_fall load_rise load_fall
    if { $port == {} } {
      set_load $load_rise $net
    } elseif { [get_property $port direction] == "input" } {
      set_both set_input_transition $slew_rise $slew_fall $port
    } else {
      set_both set_load $load_rise $load_fall $port
    }
  }
}

# ARCS
proc pins_of {instance directions} {
  set found {}
  foreach pin [get_pins -of_objects $instance] {
    if { [lsearch -exact $directions [get_property $pin direction]] >= 0 } {
      lappend found $pin
    }
  }
  return [lsort -command compare_names $found]
}

proc report_arcs {result digits min_max} {
  foreach instance [lsort -command compare_names [get_cells *]] {
    set name [get_full_name $instance]
    set cell [get_property $instance ref_name]
    foreach from [pins_of $instance input] {
      # OpenSTA gives a three-state output the direction tristate, not output.
      foreach to [pins_of $instance {output tristate}] {
        set from_pin [get_property $from lib_pin_name]
        set to_pin [get_property $to lib_pin_name]
        puts $result "report $min_max $name $cell $from_pin $to_pin"
        foreach edge [arc_sets $from $to] {
          set cond [$edge cond]
          if { $cond == "" } {
            set cond "-"
          }
          puts $result "edge [$edge sense] | [$edge role] | $cond"
        }
        puts $result "dcalc begin"
        puts -nonewline $result [captured [list report_dcalc -from $from -to $to -$min_max \
                                             -digits $digits]]
        puts $result "dcalc end"
      }
    }
  }
}

proc run_dcalc_gate {} {
  set liberty [setting LIBERTY]
  set netlist [setting NETLIST]
  set top [setting TOP]
  set cases [setting CASES]
  set digits [setting DIGITS]
  set result [open [setting RESULT] w]

  read_liberty $liberty
  read_verilog $netlist
  link_design $top
  puts $result "digits $digits"
  puts $result "units begin"
  puts -nonewline $result [captured report_units]
  puts $result "units end"

  # OpenSTA 3.1.0 crashes when pocv_mode goes from scalar to normal after delay calculation,
  # so every case runs in normal mode first.
  foreach mode {normal scalar} {
    sta::set_pocv_mode $mode
    puts $result "mode $mode"
    foreach {name values} $cases {
      set_case $values
      puts $result "case $name"
      foreach min_max {max min} {
        report_arcs $result $digits $min_max
      }
    }
  }
  puts $result "done"
  close $result
}

if { [catch run_dcalc_gate message] } {
  puts stderr "dcalc gate: $message"
  exit 1
}

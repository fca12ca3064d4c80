set setting_prefix VASPREAD_SDF_
source [file join [file dirname [info script]] common.tcl]

# ARCS
# A pin on no net has no slew or load of its own, so none of its arcs is reported. Its net is
# then a NULL pointer, not an empty list.
proc connected_pins {instance directions} {
  set found {}
  foreach pin [get_pins -of_objects $instance] {
    set net [$pin net]
    if { [lsearch -exact $directions [get_property $pin direction]] >= 0 && $net != "" && $net != "NULL" } {
      lappend found $pin
    }
  }
  return [lsort -command compare_names $found]
}

proc report_timing_arcs {result digits min_maxes} {
  foreach instance [lsort -command compare_names [get_cells *]] {
    set name [get_full_name $instance]
    set cell [get_property $instance ref_name]
    puts $result "instance $name $cell"
    foreach from [connected_pins $instance input] {
      # OpenSTA gives a three-state output the direction tristate, not output.
      foreach to [connected_pins $instance {output tristate}] {
        set edges [arc_sets $from $to]
        if { $edges == {} } {
          continue
        }
        foreach min_max $min_maxes {
          puts $result "report $min_max $name $cell [get_property $from lib_pin_name] [get_property $to lib_pin_name]"
          foreach edge $edges {
            set cond [$edge cond]
            if { $cond == "" } {
              set cond "-"
            }
            puts $result "edge [$edge sense] | [$edge role] | $cond"
          }
          puts $result "dcalc begin"
          puts -nonewline $result [captured [list report_dcalc -from $from -to $to -$min_max -digits $digits]]
          puts $result "dcalc end"
        }
      }
    }
  }
}

proc report_header {result digits} {
  puts $result "digits $digits"
  puts $result "units begin"
  puts -nonewline $result [captured report_units]
  puts $result "units end"
}

# MODES
# timing: each instance with its cell, and report_dcalc -max of every arc between connected pins.
# read: read_sdf of one file and the annotation of the cell arcs.
# annotated: read_sdf of one file, then report_dcalc -max and -min of every arc as in timing, which
# prints each arc's annotated value.
proc run_sdf {} {
  set mode [setting MODE]
  set result [open [setting RESULT] w]
  read_liberty [setting LIBERTY]
  read_verilog [setting NETLIST]
  link_design [setting TOP]
  set_input_transition [setting INPUT_TRANSITION] [all_inputs]
  set_load [setting LOAD] [all_outputs]
  if { $mode == "timing" } {
    set digits [setting DIGITS]
    report_header $result $digits
    report_timing_arcs $result $digits {max}
  } elseif { $mode == "annotated" } {
    read_sdf [setting SDF]
    set digits [setting DIGITS]
    report_header $result $digits
    report_timing_arcs $result $digits {max min}
  } elseif { $mode == "read" } {
    read_sdf [setting SDF]
    puts $result "annotation begin"
    puts -nonewline $result [captured {report_annotated_delay -cell -report_unannotated}]
    puts $result "annotation end"
  } else {
    error "unknown mode $mode"
  }
  puts $result "done"
  close $result
}

if { [catch run_sdf message] } {
  puts stderr "sdf: $message"
  exit 1
}

proc setting {name} {
  set key "VASPREAD_PATH_$name"
  if { ![info exists ::env($key)] || $::env($key) == "" } {
    error "$key is not set"
  }
  return $::env($key)
}

proc path_end {edge start end} {
  set ends [find_timing_paths -${edge}_from [get_ports $start] -to [get_ports $end] \
              -unconstrained]
  if { [llength $ends] != 1 } {
    error "[llength $ends] timed paths from $start ($edge) to $end, expected one"
  }
  return [lindex $ends 0]
}

proc path_delay {path} {
  return [expr {[$path arrival] - [[$path start_path] arrival]}]
}

# Gate stages as pairs of input and output pin, from the start of the path
proc path_stages {path} {
  set pins [lreverse [$path pins]]
  set stages {}
  for {set i 0} {$i < [llength $pins] - 1} {incr i} {
    set from [lindex $pins $i]
    set to [lindex $pins [expr {$i + 1}]]
    if { ![$from is_top_level_port] && ![$to is_top_level_port]
         && [$from instance] == [$to instance] } {
      lappend stages [list $from $to]
    }
  }
  return $stages
}

# Exactly one timing arc set may be left between the pins once case analysis and
# sta_cond_default_arcs_enabled have disabled the others.
proc enabled_edge {from to} {
  set found {}
  foreach from_vertex [$from vertices] {
    foreach to_vertex [$to vertices] {
      set iter [$from_vertex out_edge_iterator]
      while {[$iter has_next]} {
        set edge [$iter next]
        if { [$edge to] == $to_vertex && [sta::edge_disable_reason $edge] == "" } {
          lappend found $edge
        }
      }
      $iter finish
    }
  }
  if { [llength $found] != 1 } {
    error "[llength $found] enabled timing arc sets from [get_full_name $from]\
           to [get_full_name $to], expected one"
  }
  return [lindex $found 0]
}

proc run_path_gate {} {
  set liberty [setting LIBERTY]
  set netlist [setting NETLIST]
  set top [setting TOP]
  set sdc [setting SDC]
  set subckts [setting SUBCKTS]
  set models [setting MODELS]
  set spice_dir [setting SPICE_DIR]
  set start [setting START]
  set end [setting END]
  set result [open [setting RESULT] w]

  read_liberty $liberty
  read_verilog $netlist
  link_design $top
  read_sdc $sdc
  sta::set_cond_default_arcs_enabled 0
  puts $result "time_unit [sta::unit_scale time]"

  # STATISTICAL DELAYS
  # OpenSTA 3.1.0 crashes when pocv_mode goes from scalar to normal after timing, so the
  # statistical pass comes first. With pocv_mode normal an arrival is mean plus quantile
  # times sigma, so the path sigma is the arrival at quantile 1 less that at quantile 0.
  sta::set_pocv_mode normal
  foreach edge {rise fall} {
    sta::set_pocv_quantile 0
    set mean [path_delay [[path_end $edge $start $end] path]]
    sta::set_pocv_quantile 1
    set path [[path_end $edge $start $end] path]
    puts $result "sigma $edge [expr {[path_delay $path] - $mean}]"

    foreach stage [path_stages $path] {
      lassign $stage from to
      set edge_set [enabled_edge $from $to]
      set cond [$edge_set cond]
      if { $cond == "" } {
        set cond "-"
      }
      puts $result "stage $edge [get_full_name [$from instance]] [get_property $from lib_pin_name]\
                    [get_property $to lib_pin_name] $cond"

      # report_dcalc prints the late table under both sigma labels for max and the early
      # table under both for min, so each sigma is read from its own report.
      foreach min_max {max min} {
        puts $result "dcalc $min_max begin"
        sta::redirect_string_begin
        sta::report_edge_dcalc $edge_set [sta::cmd_scene] $min_max 6
        puts $result [sta::redirect_string_end]
        puts $result "dcalc end"
      }
    }
  }
  sta::set_pocv_mode scalar

  # NOMINAL DELAYS AND DECKS
  foreach edge {rise fall} {
    set path [[path_end $edge $start $end] path]
    puts $result "delay $edge [path_delay $path]"
    write_path_spice -path_args [list -${edge}_from $start -to $end -unconstrained] \
      -spice_file [file join $spice_dir $edge] -lib_subckt_file $subckts \
      -model_file $models -power VDD -ground VSS -simulator ngspice
  }

  # SIDE INPUTS
  set path [[path_end rise $start $end] path]
  foreach stage [path_stages $path] {
    set from [lindex $stage 0]
    foreach pin [get_pins -of_objects [$from instance]] {
      if { [get_property $pin direction] == "input" && $pin != $from } {
        puts $result "side [get_full_name $pin] [get_full_name [$pin net]]"
      }
    }
  }

  close $result
}

if { [catch run_path_gate message] } {
  puts stderr "path gate: $message"
  exit 1
}

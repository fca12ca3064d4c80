# Settings come from the environment, each with the prefix the calling script sets first.
proc setting {name} {
  set key "$::setting_prefix$name"
  if { ![info exists ::env($key)] || $::env($key) == "" } {
    error "$key is not set"
  }
  return $::env($key)
}

proc captured {command} {
  sta::redirect_string_begin
  if { [catch {uplevel 1 $command} message] } {
    sta::redirect_string_end
    error $message
  }
  return [sta::redirect_string_end]
}

proc compare_names {a b} {
  return [string compare [get_full_name $a] [get_full_name $b]]
}

# The timing arc sets between two pins in the order report_dcalc reports them; its report
# does not name the when of a set, so each is listed with its cond by the caller.
proc arc_sets {from to} {
  set found {}
  foreach from_vertex [$from vertices] {
    foreach to_vertex [$to vertices] {
      set iter [$from_vertex out_edge_iterator]
      while {[$iter has_next]} {
        set edge [$iter next]
        if { [$edge to] == $to_vertex } {
          lappend found $edge
        }
      }
      $iter finish
    }
  }
  return $found
}

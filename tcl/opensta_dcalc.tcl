# Net and cell arc delays under one delay calculator for basalt_arrival.reference.dcalc, which sets the array basalt

source [file join [file dirname [file normalize [info script]]] opensta_common.tcl]

proc basalt_design {} {
  global basalt
  basalt_link
  # before read_spef, so that the parasitics are reduced for this calculator
  set_delay_calculator $basalt(calculator)
  read_spef $basalt(spef)
  read_sdc $basalt(sdc)
}

proc basalt_leaf_pins {} {
  set pins {}
  foreach pin [get_pins -hierarchical *] {
    if {[$pin is_leaf]} {
      lappend pins $pin
    }
  }
  foreach port [get_ports *] {
    lappend pins [sta::get_port_pin $port]
  }
  return $pins
}

proc basalt_vertex {pin} {
  set vertices [$pin vertices]
  if {[llength $vertices] > 1} {
    error "bidirectional pin [get_full_name $pin] is not supported"
  }
  return [lindex $vertices 0]
}

# Drivers and loads from the netlist, to hold the graph's wire edges against
proc basalt_nets {pins} {
  foreach pin $pins {
    if {![$pin is_driver]} {
      continue
    }
    set loads {}
    set iterator [$pin connected_pin_iterator]
    while {[$iterator has_next]} {
      set other [$iterator next]
      if {$other ne $pin && [$other is_load]
          && ([$other is_leaf] || [$other is_top_level_port])} {
        lappend loads [get_full_name $other]
      }
    }
    $iterator finish
    # a top-level port's net hangs on its term
    set net [$pin net]
    if {$net eq "NULL" && [$pin is_top_level_port]} {
      set net [[$pin term] net]
    }
    if {$net eq "NULL"} {
      set net_name ""
    } else {
      set net_name [get_full_name $net]
    }
    basalt_emit net [get_full_name $pin] [$pin is_top_level_port] $net_name $loads
  }
}

proc basalt_slews {pins} {
  foreach pin $pins {
    set vertex [basalt_vertex $pin]
    if {$vertex eq ""} {
      continue
    }
    set fields [list slew [get_full_name $pin]]
    foreach edge {rise fall} {
      lappend fields [$vertex slew $edge max] [get_property $pin slew_max_$edge]
    }
    basalt_emit {*}$fields
  }
}

proc basalt_arcs {pins} {
  set scene [sta::cmd_scene]
  set index 0
  set edge_index 0
  foreach pin $pins {
    set vertex [basalt_vertex $pin]
    if {$vertex eq ""} {
      continue
    }
    set iterator [$vertex out_edge_iterator]
    while {[$iterator has_next]} {
      set edge [$iterator next]
      set role [$edge role]
      if {[sta::timing_role_is_check $role]} {
        continue
      }
      set from [get_full_name [$edge from_pin]]
      set to [get_full_name [$edge to_pin]]
      foreach arc [$edge timing_arcs] {
        set from_edge [$arc from_edge_name]
        set to_edge [$arc to_edge_name]
        set delay [$edge arc_delay $arc $scene max]
        if {$role eq "wire"} {
          basalt_emit wire $edge_index $from $to $to_edge $delay \
            [get_property $edge delay_max_$to_edge]
        } else {
          basalt_emit cell $index $edge_index $from $from_edge $to $to_edge $role $delay \
            [get_property $edge delay_max_$to_edge]
          # the text report_dcalc prints for this arc
          set report [sta::report_delay_calc_cmd $edge $arc $scene max 6]
          puts "basalt begin dcalc $index"
          puts -nonewline $report
          if {$report ne "" && [string index $report end] ne "\n"} {
            puts ""
          }
          puts "basalt end dcalc $index"
          incr index
        }
      }
      incr edge_index
    }
    $iterator finish
  }
}

proc basalt_run {} {
  global basalt
  basalt_design
  basalt_emit units [sta::unit_scale time] [sta::unit_scale capacitance] [sta::unit_scale resistance]

  # Pin properties crash OpenSTA 3.1.0 before timing is updated
  sta::redirect_string_begin
  set failed [catch report_wns message]
  sta::redirect_string_end
  if {$failed} {
    error $message
  }

  set pins [basalt_leaf_pins]
  basalt_nets $pins
  basalt_slews $pins
  basalt_arcs $pins
}

basalt_main

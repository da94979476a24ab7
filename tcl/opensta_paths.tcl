# One path selection timed for basalt_arrival.reference.opensta, which sets the array basalt first

source [file join [file dirname [file normalize [info script]]] opensta_common.tcl]

proc basalt_selection {} {
  global basalt
  set selection [list -path_delay $basalt(analysis) \
                   -group_path_count $basalt(paths) -endpoint_path_count 1]
  if {$basalt(from) ne ""} {
    lappend selection -from $basalt(from)
  }
  foreach through $basalt(through) {
    lappend selection -through $through
  }
  if {$basalt(to) ne ""} {
    lappend selection -to $basalt(to)
  }
  return $selection
}

proc basalt_design {} {
  global basalt
  basalt_link
  if {$basalt(spef) ne ""} {
    set_delay_calculator lumped_cap
    read_spef $basalt(spef)
  }
  read_sdc $basalt(sdc)
}

proc basalt_paths {selection} {
  set index 0
  foreach path_end [find_timing_paths {*}$selection] {
    basalt_emit check $index \
      [get_full_name [get_property $path_end startpoint]] \
      [get_full_name [get_property $path_end endpoint]] \
      [$path_end min_max] [get_property $path_end slack]
    foreach point [get_property $path_end points] {
      basalt_emit point $index [get_full_name [get_property $point pin]] \
        [$point edge] [get_property $point arrival] \
        [get_property $point required] [$point arrival]
    }
    incr index
  }
  # Told apart from a run that stopped early: zero here is a real empty result
  basalt_emit searched $index
}

proc basalt_pins {analysis} {
  set pins [get_pins -hierarchical *]
  foreach port [get_ports *] {
    lappend pins [sta::get_port_pin $port]
  }
  foreach pin $pins {
    # Liberty internal pins (a flop's IQ) and ports of hierarchical instances are not timed pins
    if {[get_property $pin direction] eq "internal" || [get_property $pin is_hierarchical]} {
      continue
    }
    set fields [list pin [get_full_name $pin] [get_property $pin is_register_clock]]
    foreach edge {rise fall} {
      lappend fields [get_property $pin arrival_${analysis}_$edge] \
        [get_property $pin slew_${analysis}_$edge]
    }

    # ideal clock transitions, in seconds, for sequential clock pins
    set clock_slews {}
    if {[get_property $pin is_register_clock]} {
      foreach clock [get_property $pin clocks] {
        if {[sta::Clock_is_propagated $clock]} {
          lappend clock_slews propagated
        } else {
          lappend clock_slews [list [sta::Clock_slew $clock rise $analysis] \
                                 [sta::Clock_slew $clock fall $analysis]]
        }
      }
    }
    lappend fields $clock_slews
    basalt_emit {*}$fields
  }
}

proc basalt_run {} {
  global basalt
  basalt_design
  basalt_emit units [sta::unit_scale time] [sta::unit_scale capacitance]

  # Pin properties crash OpenSTA 3.1.0 before timing is updated
  sta::redirect_string_begin
  set failed [catch report_wns message]
  sta::redirect_string_end
  if {$failed} {
    error $message
  }

  set selection [basalt_selection]
  puts "basalt begin report"
  report_checks {*}$selection -fields {slew cap} -digits 4
  puts "basalt end report"
  puts "basalt begin detail"
  report_checks {*}$selection -fields {slew cap input_pins} -digits 6
  puts "basalt end detail"

  basalt_paths $selection
  basalt_pins $basalt(analysis)
}

basalt_main

# Wire capacitance of every net for basalt_arrival.reference.coupling, which sets the array basalt first

source [file join [file dirname [file normalize [info script]]] opensta_common.tcl]

proc basalt_design {} {
  global basalt
  basalt_link
  read_spef $basalt(spef)
}

# report_net's wire capacitance line, held against the accessor by the caller
proc basalt_reported_wire {net} {
  sta::redirect_string_begin
  set failed [catch {report_net -digits 6 [get_full_name $net]} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    error $message
  }
  set lines {}
  foreach line [split $text "\n"] {
    if {[string match "*Wire capacitance:*" $line]} {
      lappend lines [string trim $line]
    }
  }
  if {[llength $lines] != 1} {
    error "report_net [get_full_name $net] prints [llength $lines] wire capacitance lines"
  }
  return [lindex $lines 0]
}

# A net below a hierarchical port is the net above it, so only the highest connected net is listed
proc basalt_nets {} {
  set scene [sta::cmd_scene]
  foreach net [get_nets -hierarchical *] {
    if {[$net highest_connected_net] ne $net} {
      continue
    }
    basalt_emit net [get_full_name $net] \
      [$net wire_capacitance $scene min] [$net wire_capacitance $scene max] \
      [$net capacitance $scene max] \
      [basalt_reported_wire $net]
  }
}

proc basalt_pins {} {
  foreach pin [get_pins -hierarchical *] {
    if {![$pin is_leaf] || [get_property $pin direction] eq "internal"} {
      continue
    }
    set net [$pin net]
    if {$net eq "NULL"} {
      set net_name ""
    } else {
      set net_name [get_full_name [$net highest_connected_net]]
    }
    basalt_emit pin [get_full_name $pin] $net_name
  }
}

proc basalt_run {} {
  basalt_design
  basalt_emit units [sta::unit_scale capacitance]
  basalt_nets
  basalt_pins
}

basalt_main

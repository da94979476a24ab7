# Procs the OpenSTA scripts share; each script sources this file and then defines basalt_run

proc basalt_emit {args} {
  puts [linsert $args 0 basalt]
}

proc basalt_link {} {
  global basalt
  foreach liberty $basalt(liberties) {
    read_liberty $liberty
  }
  foreach verilog $basalt(verilog) {
    read_verilog $verilog
  }
  link_design $basalt(top)
}

# A failure is one line, told apart from a run that stopped early
proc basalt_main {} {
  if {[catch basalt_run message]} {
    puts "basalt failed [list $message]"
    flush stdout
    exit 1
  }
  puts "basalt done"
  flush stdout
}

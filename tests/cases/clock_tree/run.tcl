# OpenSTA run of the clock-tree case, with CLOCK_TREE_SDC and CLOCK_TREE_ANALYSIS

set case_dir [file dirname [file normalize [info script]]]
set sdc constraints.sdc
if {[info exists ::env(CLOCK_TREE_SDC)]} {
  set sdc $::env(CLOCK_TREE_SDC)
}
set analysis max
if {[info exists ::env(CLOCK_TREE_ANALYSIS)]} {
  set analysis $::env(CLOCK_TREE_ANALYSIS)
}

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $case_dir/design.v
link_design clock_tree
set_delay_calculator lumped_cap
read_spef $case_dir/design.spef
read_sdc $case_dir/$sdc

set selection [list -path_delay $analysis -group_path_count 100 -endpoint_path_count 1]
report_checks {*}$selection -fields {slew cap} -digits 4
report_checks {*}$selection -fields {slew cap} -digits 4 -format full_clock_expanded

# late and early clock arrivals where the clock paths part
puts "pin edge late early late-early slew_late slew_early"
foreach pin {cb/X ci/Y} {
  foreach edge {rise fall} {
    set late [get_property [get_pins $pin] arrival_max_$edge]
    set early [get_property [get_pins $pin] arrival_min_$edge]
    puts [format "%s %s %.6f %.6f %.6f %.6f %.6f" $pin $edge $late $early [expr {$late - $early}] \
            [get_property [get_pins $pin] slew_max_$edge] [get_property [get_pins $pin] slew_min_$edge]]
  }
}

# slews at every register clock pin
puts "clock pin slews (max rise, max fall, min rise, min fall)"
foreach pin {r1/CLK r2/CLK r3/CLK r4/CLK r5/CLK f1/CLK f2/CLK f3/CLK n1/CLK_N n2/CLK_N g1/CLK g2/CLK h1/CLK h2/CLK} {
  set slews {}
  foreach property {slew_max_rise slew_max_fall slew_min_rise slew_min_fall} {
    lappend slews [format %.6f [get_property [get_pins $pin] $property]]
  }
  puts "$pin $slews"
}

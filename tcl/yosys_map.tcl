# Maps a small design onto one Liberty file; run as yosys -c tcl/yosys_map.tcl with the MAP_ paths set
foreach name {MAP_LIBERTY MAP_DESIGN MAP_TOP MAP_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "yosys_map.tcl: $name is not set"
    }
}
set liberty $::env(MAP_LIBERTY)
set netlist $::env(MAP_NETLIST)

# read
yosys read_liberty -lib $liberty
yosys read_verilog $::env(MAP_DESIGN)

# map
yosys synth -flatten -top $::env(MAP_TOP)
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# A port driven straight from another port or net gets the library's buffer, as a flow's
# synthesis would do, so that the buffer cell is mapped too.
if {[info exists ::env(MAP_BUFFER)] && $::env(MAP_BUFFER) ne ""} {
    yosys insbuf -buf {*}$::env(MAP_BUFFER)
    yosys opt_clean -purge
}

# write
yosys stat -liberty $liberty
yosys write_json $netlist
yosys write_verilog -noattr -noexpr [file rootname $netlist].v

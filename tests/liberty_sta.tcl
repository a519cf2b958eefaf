# Read the kit's tt Liberty and ours, then list every cell of ours with its pins and timing arcs.
# Usage: KIT_LIB=... OUR_LIB=... sta -no_init -no_splash -exit tests/liberty_sta.tcl
read_liberty $::env(KIT_LIB)
read_liberty $::env(OUR_LIB)
set lib [get_libs nudge_sc__*]
foreach cell [get_lib_cells [get_name $lib]/*] {
    puts "CELL [get_name $cell]"
    report_lib_cell [get_full_name $cell]
}
puts "DONE"

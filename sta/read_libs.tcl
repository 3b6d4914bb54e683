# Read every given Liberty into OpenSTA (one analysis corner per library,
# so libraries with the same cell names do not replace each other), then
# link tests/cases/pipeline.v against them and print what was read.
#
# Inputs (Tcl globals, or environment if unset):
#   ::libs     list of Liberty files          (env MURAL_LIBS, space separated)
#   ::netlist  gate netlist to link, or none  (env MURAL_NETLIST, default tests/cases/pipeline.v)
# Run:  tests/signoff/sta_read.sh LIB...      (generates the wrapper that sets ::libs)

set sta_dir [file dirname [file normalize [info script]]]
if {![info exists ::libs]} {
  if {![info exists ::env(MURAL_LIBS)]} { puts "Error: read_libs.tcl: no ::libs / MURAL_LIBS given"; exit 1 }
  set ::libs $::env(MURAL_LIBS)
}
if {![info exists ::netlist]} {
  if {[info exists ::env(MURAL_NETLIST)]} { set ::netlist $::env(MURAL_NETLIST) } \
  else { set ::netlist [file join $sta_dir .. tests cases pipeline.v] }
}

set corners {}
for {set i 0} {$i < [llength $::libs]} {incr i} { lappend corners "c$i" }
define_corners {*}$corners

foreach corner $corners lib $::libs {
  if {![file readable $lib]} { puts "Error: read_libs.tcl: cannot read Liberty '$lib'"; exit 1 }
  set before [llength [get_libs -quiet *]]
  read_liberty -corner $corner $lib
  if {[llength [get_libs -quiet *]] != $before + 1} { puts "Error: read_libs.tcl: read_liberty failed for '$lib'"; exit 1 }
  set name [get_name [lindex [get_libs -quiet *] end]]
  puts "liberty $lib: library $name, corner $corner, [llength [get_lib_cells $name/*]] cells"
}

# A per-cell library cannot link the whole pipeline: "none" reads without linking.
if {$::netlist eq "none"} { puts "no netlist linked"; return }
if {![file readable $::netlist]} { puts "Error: read_libs.tcl: cannot read netlist '$::netlist'"; exit 1 }
read_verilog $::netlist
if {![link_design pipeline]} { puts "Error: read_libs.tcl: link_design pipeline failed"; exit 1 }
# A cell missing from the libraries only gives a warning and a black box.
foreach inst [get_cells *] {
  if {[get_property $inst liberty_cell] in {{} NULL}} {
    puts "Error: read_libs.tcl: [get_full_name $inst] ([get_property $inst ref_name]) has no Liberty cell"
    exit 1
  }
}
puts "linked pipeline: [llength [get_cells *]] instances, [llength [get_nets *]] nets"

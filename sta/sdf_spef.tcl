# Mural: SDF out and SPEF in for tests/cases/pipeline.v, one scenario library per sta run
# (issue 8, item 7). The pipeline's wires are lumped capacitors: pipeline.sdc (written by
# sta/lifetime.tcl) puts them on with set_load, the project's SPEF (mural spef) with the same
# nets and value; the path delay must be the same either way.
#
# Inputs, as Tcl globals set before this file is sourced (tests/signoff/sdf_spef.sh does):
#   ::mode      measure | readback
#   ::lib       Liberty of one scenario (mural_TT_<scenario>.lib)
#   ::scenario  its name (fresh, wc_1mo, ...), names the outputs
#   ::outdir    output dir
#   ::sdc       pipeline.sdc as sta_lifetime.sh wrote it (create_clock, transitions, set_load ...)
#   ::spef      the SPEF to read            (measure)
# Outputs in ::outdir:
#   pipeline_noload.sdc       pipeline.sdc without its set_load line
#   pipeline_<scenario>.sdf   write_sdf of the design annotated with the SPEF   (measure)
# Printed (one line each, parsed by the wrapper):
#   measure:  sdf_spef scenario=S spef_r2_ps=.. load_r2_ps=.. spef_worst_ps=.. load_worst_ps=..
#                      spef_worst_end=.. load_worst_end=..
#             spef_check ok | spef_check FAIL <what>   (SPEF nets and values against the SDC)
#   readback: sdf_back scenario=S sdf_r2_ps=.. sdf_worst_ps=.. sdf_worst_end=.. unannotated_arcs=N
#             (arcs of report_annotated_delay -cell -net the SDF left unannotated)
#
# Order in measure: SPEF first, set_load after. In OpenSTA (3.1.0) a net's set_load takes
# precedence over its parasitics and cannot be removed (set_load 0 is still a set_load: with
# it the SPEF capacitor is ignored), so "set_load, then remove it, then SPEF" is done as
# "SDC without set_load + SPEF, then the SDC's own set_load line on top".
#
# r2 arrival: the worst path r1/CLK -> r2/D (stage 1, the path the transistor-level deck
# times). worst: the worst constrained reg-to-reg path of the design (lifetime.tcl's).

set sta_dir [file dirname [file normalize [info script]]]
set netlist [file join $sta_dir .. tests cases pipeline.v]

proc die {msg} { puts "Error: sdf_spef.tcl: $msg"; exit 1 }
proc ps {t} { format %.3f [expr {$t * 1e12}] }

foreach var {mode lib scenario outdir sdc} {
  if {![info exists ::$var]} { die "set ::$var" }
}
file mkdir $::outdir

# ---- design ----
if {![file readable $::lib]} { die "missing Liberty $::lib" }
read_liberty $::lib
if {[llength [get_libs -quiet *]] != 1} { die "read_liberty $::lib failed" }
read_verilog $netlist
if {![link_design pipeline]} { die "link_design pipeline failed" }
foreach inst [get_cells *] {
  if {[get_property $inst liberty_cell] in {{} NULL}} {
    die "[get_full_name $inst] ([get_property $inst ref_name]) has no Liberty cell"
  }
}

# ---- constraints: pipeline.sdc without its set_load line ----
if {![file readable $::sdc]} { die "missing SDC $::sdc" }
set f [open $::sdc r]
set sdc_lines [split [read $f] "\n"]
close $f
set load_lines {}
set noload [file join $::outdir pipeline_noload.sdc]
set f [open $noload w]
foreach line $sdc_lines {
  if {[regexp {^\s*set_load\s} $line]} { lappend load_lines $line } else { puts $f $line }
}
close $f
if {[llength $load_lines] != 1} { die "$::sdc: [llength $load_lines] set_load lines, expected 1" }
set load_line [lindex $load_lines 0]
if {![regexp {^\s*set_load\s+([0-9.eE+-]+)\s+\[get_nets\s+\{([^\}]*)\}\]\s*$} $load_line -> wire_ff patterns]} {
  die "$::sdc: cannot read '$load_line' (expected set_load <fF> \[get_nets {patterns}\])"
}
read_sdc $noload

# Worst constrained max path end (smallest slack), optionally -from/-to.
proc worst_end {args} {
  set worst {}
  foreach pe [find_timing_paths -path_delay max -group_path_count 1 {*}$args] {
    if {[$pe is_unconstrained]} continue
    if {$worst == {} || [$pe slack] < [$worst slack]} { set worst $pe }
  }
  if {$worst == {}} { die "no constrained path $args" }
  return $worst
}
# {r2 arrival, worst arrival, worst endpoint}, all read before the next search.
proc arrivals {} {
  set r2 [ps [[worst_end -from [get_pins r1/CLK] -to [get_pins r2/D]] data_arrival_time]]
  set pe [worst_end]
  return [list $r2 [ps [$pe data_arrival_time]] [get_full_name [get_property $pe endpoint]]]
}

if {$::mode eq "measure"} {
  if {![info exists ::spef]} { die "set ::spef" }
  if {![file readable $::spef]} { die "missing SPEF $::spef" }

  # The SPEF against the SDC: exactly the set_load nets, each with the set_load value.
  set f [open $::spef r]
  set spef_text [read $f]
  close $f
  array set spef_cap {}
  foreach {-> net cap} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)} $spef_text] { set spef_cap($net) $cap }
  set problems {}
  set loaded [lsort [lmap n [get_nets $patterns] {get_full_name $n}]]
  foreach net $loaded {
    if {![info exists spef_cap($net)]} { lappend problems "net $net (set_load $wire_ff) missing from the SPEF"
    } elseif {abs($spef_cap($net) - $wire_ff) > 1e-9} { lappend problems "net $net: SPEF $spef_cap($net) fF, set_load $wire_ff fF" }
  }
  foreach net [array names spef_cap] {
    if {$net ni $loaded} { lappend problems "SPEF net $net has no set_load in the SDC" }
  }

  if {![read_spef $::spef]} { die "read_spef $::spef failed" }
  # OpenSTA's own view: every loaded net's driver annotated, no load pin left out.
  with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
  if {![regexp {Found 0 partially unannotated drivers} $ann]} { lappend problems "partially unannotated drivers: [string map {"\n" " "} $ann]" }
  regexp {Found \d+ unannotated drivers\.\n((?: \S+\n)*)} $ann -> unann
  foreach net $loaded {
    foreach pin [get_pins -quiet -of_objects [get_nets $net] -filter "direction == output"] {
      if {[get_full_name $pin] in $unann} { lappend problems "driver [get_full_name $pin] of $net not annotated" }
    }
  }
  puts [expr {$problems == {} ? "spef_check ok ([llength $loaded] nets, $wire_ff fF)" : "spef_check FAIL [join $problems {; }]"}]

  lassign [arrivals] spef_r2 spef_worst spef_route
  set sdf [file join $::outdir pipeline_$::scenario.sdf]
  write_sdf -no_timestamp -no_version -digits 4 $sdf

  # The SDC's own set_load line on top: it overrides the SPEF on those nets.
  eval $load_line
  lassign [arrivals] load_r2 load_worst load_route
  puts "sdf_spef scenario=$::scenario spef_r2_ps=$spef_r2 load_r2_ps=$load_r2 spef_worst_ps=$spef_worst load_worst_ps=$load_worst spef_worst_end=$spef_route load_worst_end=$load_route"
} elseif {$::mode eq "readback"} {
  set sdf [file join $::outdir pipeline_$::scenario.sdf]
  if {![file readable $sdf]} { die "missing SDF $sdf" }
  read_sdf $sdf
  with_output_to_variable ann { report_annotated_delay -cell -net }
  # the total line (three numbers alone, after the last rule): total, annotated, not annotated
  set unann {}
  foreach line [split $ann "\n"] {
    if {[regexp {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> tot done u]} { set unann $u }
  }
  if {$unann == {} || $tot == 0} { die "no total line in report_annotated_delay:\n$ann" }
  lassign [arrivals] sdf_r2 sdf_worst sdf_route
  puts "sdf_back scenario=$::scenario sdf_r2_ps=$sdf_r2 sdf_worst_ps=$sdf_worst sdf_worst_end=$sdf_route unannotated_arcs=$unann"
} else {
  die "::mode is '$::mode', not measure or readback"
}

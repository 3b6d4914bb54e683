# Shared by the sta/tests self-tests: build synthetic libs in a temp dir,
# run sta/lifetime.tcl there and print its reports (compared with <test>.ok).
set test_dir [file dirname [file normalize [info script]]]
source [file join $test_dir synth_libs.tcl]

# The synthetic rows, as `mural list --what sta` prints the catalogue's: fresh, and WC, Nom
# and BC at 1 month, 1 year and 10 years.
set synth_ages {1mo 2629800 1y 31557600 10y 315576000}
set synth_conditions {WC wc Nom nom BC bc}

# run_lifetime ?option value ...?
#   -setup 0|1      setup/hold/min_pulse_width arcs on the flip-flop (default 1)
#   -hold {base power}   the hold table (synth_libs.tcl; default {-3 1})
#   -slope {WC a Nom a BC a}   k = 1 + a t^(1/6) per condition (default WC 0.0096, Nom 0.0070,
#                   BC 0.0045: WC crosses the guard band between 1 month and 1 year, Nom
#                   between 1 and 10 years, BC stays inside it up to 10 years)
#   -files {...}    the outputs printed (default pipeline.sdc lifetime.txt paths.txt)
#   -sample {...}   only these scenarios (and their conditions), as --sample ci gives (default all)
proc run_lifetime {args} {
  array set opt {-setup 1 -hold {-3 1} -slope {WC 0.0096 Nom 0.0070 BC 0.0045}
                 -files {pipeline.sdc lifetime.txt paths.txt} -sample {}}
  array set opt $args
  set tmp [file join $::env(MURAL_TEST_TMP) [file rootname [file tail [info script]]]]
  # The synthetic libraries' own rows (synth_libs.tcl writes mural_TT_<scenario>.lib).
  set ::corner TT
  set ::scenarios fresh
  array unset ::age_s
  array unset ::condition
  array set ::age_s {fresh 0}
  array set ::condition {fresh none}
  set ::conditions {}
  set rows {fresh 0 0}
  foreach {cond prefix} $::synth_conditions {
    foreach {tag t} $::synth_ages {
      if {$opt(-sample) != {} && "${prefix}_$tag" ni $opt(-sample)} continue
      if {$cond ni $::conditions} { lappend ::conditions $cond }
      lappend ::scenarios ${prefix}_$tag
      set ::age_s(${prefix}_$tag) $t
      set ::condition(${prefix}_$tag) $cond
      lappend rows ${prefix}_$tag $t [dict get $opt(-slope) $cond]
    }
  }
  set ::check_scenarios {fresh wc_10y}
  synth_libs [file join $tmp libs] $opt(-setup) $rows {*}$opt(-hold)
  set ::libdir [file join $tmp libs]
  set ::outdir [file join $tmp out]
  set ::clock_slew_ps 20
  uplevel #0 [list source [file join $::test_dir .. lifetime.tcl]]
  foreach f $opt(-files) {
    puts "==== $f"
    set in [open [file join $::outdir $f]]
    puts -nonewline [read $in]
    close $in
  }
}

# Print the lines of output file f (in ::outdir) that match the glob pattern.
proc print_lines {f pattern} {
  puts "==== $f ($pattern)"
  set in [open [file join $::outdir $f]]
  while {[gets $in line] >= 0} {
    if {[string match $pattern $line]} { puts $line }
  }
  close $in
}

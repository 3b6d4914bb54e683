# Shared by the sta/tests self-tests: build synthetic libs in a temp dir,
# run sta/lifetime.tcl there and print its reports (compared with <test>.ok).
set test_dir [file dirname [file normalize [info script]]]
source [file join $test_dir synth_libs.tcl]

proc run_lifetime {with_setup args} {
  set tmp [file join $::env(MURAL_TEST_TMP) [file rootname [file tail [info script]]]]
  synth_libs [file join $tmp libs] $with_setup {*}$args
  set ::libdir [file join $tmp libs]
  set ::outdir [file join $tmp out]
  set ::clock_slew_ps 20
  # The synthetic libraries' own rows (synth_libs.tcl writes mural_TT_<scenario>.lib).
  set ::corner TT
  set ::scenarios {fresh wc_1mo wc_1y wc_10y}
  array set ::age_s {fresh 0 wc_1mo 2629800 wc_1y 31557600 wc_10y 315576000}
  uplevel #0 [list source [file join $::test_dir .. lifetime.tcl]]
  foreach f {pipeline.sdc lifetime.txt paths.txt} {
    puts "==== $f"
    set in [open [file join $::outdir $f]]
    puts -nonewline [read $in]
    close $in
  }
}

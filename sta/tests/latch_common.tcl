# Shared by the latch self-tests (latch_borrow*.tcl): write a synthetic latch library in a
# temp dir, run sta/latch_borrow.tcl on it and print its outputs (compared with <test>.ok).
#
# The library: synthetic test input for the Mural STA scripts only, made-up numbers (linear
# in slew and load, synth_table of synth_libs.tcl), not a real library. It holds the cells of
# tests/cases/latch_path.v: INVx1, NAND2xp33, DFFHQNx1 (as synth_libs.tcl's, with setup, hold
# and min_pulse_width) and the two latches as mural writes them:
#   DHLx1: latch (IQ,IQN) { data_in : "D"; enable : "CLK"; }, Q = IQ, CLK->Q rising_edge
#          non_unate, D->Q combinational positive_unate, D setup_falling / hold_falling,
#          CLK min_pulse_width rise_constraint
#   DLLx1: the same with enable "!CLK", CLK->Q falling_edge, setup_rising / hold_rising,
#          min_pulse_width fall_constraint
set test_dir [file dirname [file normalize [info script]]]
source [file join $test_dir synth_libs.tcl]

proc synth_latch {name enable clk_edge chk mpw_kind} {
  upvar k k pg pg tr tr
  set t "  cell ($name) {\n    area : 0.2187;\n$pg"
  append t "    latch (IQ,IQN) { data_in : \"D\"; enable : \"$enable\"; }\n"
  append t "    pin (CLK) {\n      direction : input; clock : true; capacitance : 0.52;\n"
  append t "      timing () {\n        related_pin : \"CLK\"; timing_type : min_pulse_width;\n"
  append t [synth_mpw $mpw_kind 32 1.0] "      }\n    }\n"
  append t "    pin (D) {\n      direction : input; capacitance : 0.61;\n"
  foreach {type rb fb a b} [list setup_$chk 11 8 0.1 -0.02 hold_$chk -4 -2 0.05 0.03] {
    append t "      timing () {\n        related_pin : \"CLK\"; timing_type : $type;\n"
    append t [synth_table rise_constraint constraint_template_7x7 $rb $a $b]
    append t [synth_table fall_constraint constraint_template_7x7 $fb $a $b] "      }\n"
  }
  append t "    }\n    pin (Q) {\n      direction : output; function : \"IQ\"; max_capacitance : 46.08;\n"
  foreach {rel sense type rb fb} [list CLK non_unate $clk_edge 50 46 D positive_unate combinational 44 40] {
    append t "      timing () {\n        related_pin : \"$rel\"; timing_sense : $sense; timing_type : $type;\n"
    append t [synth_table cell_rise delay_template_7x7 $rb 0.11 2.2][synth_table cell_fall delay_template_7x7 $fb 0.10 1.9]$tr
    append t "      }\n"
  }
  return "$t    }\n  }\n"
}

# synth_latch_lib FILE: synth_libs.tcl's fresh library with the two latch cells added.
proc synth_latch_lib {file} {
  set dir [file dirname $file]
  synth_libs $dir 1 {fresh 0 0}
  set in [open [file join $dir mural_TT_fresh.lib]]
  set text [string trimright [read $in]]
  close $in
  set k 1.0
  set pg "    pg_pin (VDD) { pg_type : primary_power; voltage_name : \"VDD\"; }\n    pg_pin (VSS) { pg_type : primary_ground; voltage_name : \"VSS\"; }\n"
  set tr [synth_table rise_transition delay_template_7x7 6 0.05 3.0]
  append tr [synth_table fall_transition delay_template_7x7 6 0.05 3.0]
  set f [open $file w]
  puts -nonewline $f [string range $text 0 end-1]
  puts -nonewline $f [synth_latch DHLx1_ASAP7_75t_R CLK rising_edge falling rise_constraint]
  puts -nonewline $f [synth_latch DLLx1_ASAP7_75t_R !CLK falling_edge rising fall_constraint]
  puts $f "\}"
  close $f
}

# run_latch ?period_ps?: the synthetic library, sta/latch_borrow.tcl at that period (default
# the script's own), without exiting on a failure (its FAIL lines go to the golden log).
proc run_latch {{period {}}} {
  set tmp [file join $::env(MURAL_TEST_TMP) [file rootname [file tail [info script]]]]
  set ::lib [file join $tmp libs mural_TT_latch.lib]
  synth_latch_lib $::lib
  set ::outdir [file join $tmp out]
  if {$period ne {}} { set ::period_ps $period }
  set ::exit_on_fail 0
  uplevel #0 [list source [file join $::test_dir .. latch_borrow.tcl]]
}

proc print_file {f} {
  puts "==== $f"
  set in [open [file join $::outdir $f]]
  puts -nonewline [read $in]
  close $in
}

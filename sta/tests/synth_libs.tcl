# Synthetic test input for the Mural STA scripts only: writes made-up
# mural_TT_<scenario>.lib (INVx1, NAND2xp33, NOR2xp33, DFFHQNx1, ASAP7 pin names, ps/fF)
# into $dir.
# Every delay, slew and constraint is scaled by k = 1 + a t^(1/6), a per ageing condition
# (scenario rows {name age_s a}; a = 0.0096 makes the 10-year corner about 25 % slower than
# fresh); a hold table by k^hold_power (so a hold that grows faster than the short path can
# turn violated with age).  Not a real library.
proc synth_table {name tmpl base a b {power 1}} {
  upvar k k
  set idx1 {5 10 20 40 80 160 320}
  set idx2 [expr {[string match constraint* $tmpl] ? $idx1 : {0.72 1.44 2.88 5.76 11.52 23.04 46.08}}]
  set rows {}
  foreach x $idx1 {
    set row {}
    foreach y $idx2 { lappend row [format %.4f [expr {pow($k, $power) * ($base + $a * $x + $b * $y)}]] }
    lappend rows "\"[join $row {, }]\""
  }
  return "        $name ($tmpl) {\n          index_1 (\"[join $idx1 {, }]\");\n          index_2 (\"[join $idx2 {, }]\");\n          values ([join $rows {, }]);\n        }\n"
}

# A 1-D min_pulse_width table on the mpw template (index = CLK transition).
proc synth_mpw {name base a} {
  upvar k k
  set idx {5 10 20 40 80 160 320}
  set v [lmap x $idx {format %.4f [expr {$k * ($base + $a * $x)}]}]
  return "        $name (mpw_constraint_template_7x7) {\n          index_1 (\"[join $idx {, }]\");\n          values (\"[join $v {, }]\");\n        }\n"
}

# A 2-input gate: per input pin {pin rise_base fall_base} for its arc to Y.
proc synth_gate2 {name function area arcs} {
  upvar k k pg pg tr tr
  set t "  cell ($name) {\n    area : $area;\n$pg"
  foreach {pin r f} $arcs { append t "    pin ($pin) { direction : input; capacitance : 0.33; }\n" }
  append t "    pin (Y) {\n      direction : output; function : \"$function\"; max_capacitance : 46.08;\n"
  foreach {pin r f} $arcs {
    append t "      timing () {\n        related_pin : \"$pin\"; timing_sense : negative_unate; timing_type : combinational;\n"
    append t [synth_table cell_rise delay_template_7x7 $r 0.12 3.1][synth_table cell_fall delay_template_7x7 $f 0.12 2.6]$tr
    append t "      }\n"
  }
  return "$t    }\n  }\n"
}

# with_setup: setup_rising and hold_rising on D (rise_constraint and fall_constraint differ)
# and min_pulse_width on CLK, as mural char writes them. hold_base and hold_power set the
# hold table: base + 0.05 D slew + 0.03 CLK slew (ps), times k^hold_power.
# rows: {scenario age_s a}..., one library per row.
proc synth_libs {dir with_setup rows {hold_base -3} {hold_power 1}} {
  file mkdir $dir
  foreach {sc t a} $rows {
    set k [expr {1 + $a * pow($t, 1.0/6)}]
    set pg "    pg_pin (VDD) { pg_type : primary_power; voltage_name : \"VDD\"; }\n    pg_pin (VSS) { pg_type : primary_ground; voltage_name : \"VSS\"; }\n"
    set tr [synth_table rise_transition delay_template_7x7 6 0.05 3.0]
    append tr [synth_table fall_transition delay_template_7x7 6 0.05 3.0]
    set f [open [file join $dir mural_TT_$sc.lib] w]
    puts $f "/* synthetic test input for the Mural STA scripts only, made-up numbers */
library (mural_TT_$sc) {
  delay_model : table_lookup;
  time_unit : \"1ps\";
  voltage_unit : \"1V\";
  current_unit : \"1mA\";
  pulling_resistance_unit : \"1kohm\";
  leakage_power_unit : \"1pW\";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10; slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90; slew_upper_threshold_pct_fall : 90;
  nom_process : 1; nom_temperature : 25; nom_voltage : 0.7;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 (\"5, 10, 20, 40, 80, 160, 320\"); index_2 (\"0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08\");
  }
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 (\"5, 10, 20, 40, 80, 160, 320\"); index_2 (\"5, 10, 20, 40, 80, 160, 320\");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 (\"5, 10, 20, 40, 80, 160, 320\");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
$pg    pin (A) { direction : input; capacitance : 0.63; }
    pin (Y) {
      direction : output; function : \"!A\"; max_capacitance : 46.08;
      timing () {
        related_pin : \"A\"; timing_sense : negative_unate; timing_type : combinational;
[synth_table cell_rise delay_template_7x7 9 0.12 2.1][synth_table cell_fall delay_template_7x7 7 0.12 2.1]$tr      }
    }
  }
[synth_gate2 NAND2xp33_ASAP7_75t_R {!(A * B)} 0.05832 {A 18 14 B 19 15}][synth_gate2 NOR2xp33_ASAP7_75t_R {!(A + B)} 0.05832 {A 13 7 B 14 8}]  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
$pg    ff (IQN,IQNN) { clocked_on : \"CLK\"; next_state : \"!D\"; }
    pin (CLK) {
      direction : input; clock : true; capacitance : 0.47;"
    if {$with_setup} {
      puts $f "      timing () {\n        related_pin : \"CLK\"; timing_type : min_pulse_width;"
      puts -nonewline $f [synth_mpw rise_constraint 30 1.0][synth_mpw fall_constraint 25 1.0]
      puts $f "      }"
    }
    puts $f "    }
    pin (QN) {
      direction : output; function : \"IQN\"; max_capacitance : 46.08;
      timing () {
        related_pin : \"CLK\"; timing_sense : non_unate; timing_type : rising_edge;
[synth_table cell_rise delay_template_7x7 45 0.12 2.1][synth_table cell_fall delay_template_7x7 40 0.12 2.1]$tr      }
    }
    pin (D) {
      direction : input; capacitance : 0.56;"
    if {$with_setup} {
      # {type rise_base fall_base a b power}
      foreach {type rb fb a b pw} [list setup_rising 12 9 0.1 -0.02 1 \
                                     hold_rising $hold_base [expr {$hold_base - 1}] 0.05 0.03 $hold_power] {
        puts $f "      timing () {\n        related_pin : \"CLK\"; timing_type : $type;"
        puts -nonewline $f [synth_table rise_constraint constraint_template_7x7 $rb $a $b $pw]
        puts -nonewline $f [synth_table fall_constraint constraint_template_7x7 $fb $a $b $pw]
        puts $f "      }"
      }
    }
    puts $f "    }\n  }\n}"
    close $f
  }
}

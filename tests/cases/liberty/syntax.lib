/* Parser exercise: comments, continuation, quoted commas, define,
   and a delay template with the load as variable_1. */
// line comment before the library
library (syntax_test) {
  define (my_attr, pin, string);
  time_unit : "1ps";   // trailing comment
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (load_first_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("10, 20, 40");
  }
  cell (T1) {
    area : 0.5
    pin (Y) {
      direction : output;
      function : "!A";
      my_attr : "a, b";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (load_first_2x3) {
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.25;
      note ("x, y", z);
    }
  }
}

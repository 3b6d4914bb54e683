/* Written by mural from its own ngspice runs: /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_10y */
/* NBTI dVth on every pMOS gate: 144.020561 mV */
library (mural_TT_wc_10y) {
  delay_model : table_lookup;
  time_unit : "1ps";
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
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  lu_table_template (delay_template_3x3_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("0.72, 2.88, 11.52");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.5384558905;
      rise_capacitance : 0.5549454586;
      fall_capacitance : 0.5219663225;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 11.52;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "13.35443862, 29.83416785, 94.19692409", \
            "26.04298084, 42.41844572, 107.0131298", \
            "67.73304843, 93.7616473, 158.7463922" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "14.81320129, 47.02327653, 175.9567855", \
            "17.32488173, 47.24470402, 175.9567596", \
            "39.11243172, 62.75328196, 178.3049442" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.602752848, 15.04015445, 44.50161309", \
            "14.20071817, 24.43539082, 54.0070543", \
            "23.98837416, 47.27361175, 91.4150808" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.401024938, 21.82623668, 81.49686159", \
            "13.46095123, 25.85477218, 81.90856076", \
            "32.46510219, 50.94378029, 100.6267697" \
          );
        }
      }
    }
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.441534241;
      rise_capacitance : 0.4506058434;
      fall_capacitance : 0.4324626387;
    }
    pin (D) {
      direction : input;
      capacitance : 0.4989432051;
      rise_capacitance : 0.5046320959;
      fall_capacitance : 0.4932543144;
    }
    pin (QN) {
      direction : output;
      max_capacitance : 11.52;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "75.21904982, 97.00463749, 163.8313372", \
            "83.86313752, 105.6498484, 172.4747055", \
            "104.54184, 126.327964, 193.1513502" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "26.57661928, 59.65368692, 184.1983956", \
            "26.574382, 59.65140704, 184.1984774", \
            "26.56843645, 59.64475052, 184.2002066" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "71.6836293, 90.39941951, 128.2796716", \
            "80.6481694, 99.36801137, 137.2541513", \
            "102.2282058, 120.9799656, 158.8863721" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "28.56091896, 46.52343332, 99.95248181", \
            "28.6136148, 46.55558125, 99.95604148", \
            "28.8062982, 46.68719232, 99.98595102" \
          );
        }
      }
    }
  }
}

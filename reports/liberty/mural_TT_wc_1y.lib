/* Written by mural from its own ngspice runs: /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_1y */
/* NBTI dVth on every pMOS gate: 98.120066 mV */
library (mural_TT_wc_1y) {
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
      capacitance : 0.5512943769;
      rise_capacitance : 0.5630274567;
      fall_capacitance : 0.5395612972;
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
            "11.15628581, 24.11754354, 74.7750786", \
            "22.68476193, 35.86311497, 86.69793862", \
            "54.84133648, 80.63058792, 134.7354754" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "12.06224291, 38.22630207, 142.9399186", \
            "16.28675811, 39.33518041, 142.9406965", \
            "38.71265472, 60.56863736, 149.5668807" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.577171616, 15.04459798, 44.52217228", \
            "14.11460692, 24.40499809, 54.01242391", \
            "24.13887561, 47.24388375, 91.39507276" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.409826459, 21.82785032, 81.49737022", \
            "13.59689426, 25.89189258, 81.90789046", \
            "32.29075205, 51.0223789, 100.6588641" \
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
      capacitance : 0.449944865;
      rise_capacitance : 0.4551151845;
      fall_capacitance : 0.4447745456;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5121762003;
      rise_capacitance : 0.5130092992;
      fall_capacitance : 0.5113431015;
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
            "64.98609936, 82.90584439, 136.2143862", \
            "73.64024112, 91.56100174, 144.8685718", \
            "94.15005971, 112.0710839, 165.3759818" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "22.83543636, 49.77092031, 150.358656", \
            "22.82643403, 49.76743482, 150.3587216", \
            "22.85971854, 49.77724815, 150.3584125" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "61.89990099, 78.48426427, 114.8196629", \
            "70.78822636, 87.37804104, 123.7182081", \
            "92.07913997, 108.7006184, 145.0654193" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "24.29819229, 41.61069294, 96.30389193", \
            "24.34518061, 41.64871779, 96.31310794", \
            "24.49011935, 41.78148595, 96.35392669" \
          );
        }
      }
    }
  }
}

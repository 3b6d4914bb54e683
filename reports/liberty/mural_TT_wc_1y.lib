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
      capacitance : 0.5512477633;
      rise_capacitance : 0.562985246;
      fall_capacitance : 0.5395102807;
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
            "11.15628581, 24.11754354, 74.77499293", \
            "22.68476193, 35.86311496, 86.69792598", \
            "54.84133646, 80.63058792, 134.7354627" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "12.06224293, 38.22633077, 142.9398325", \
            "16.28675812, 39.33517644, 142.940684", \
            "38.71265472, 60.56863735, 149.5668685" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.577171617, 15.04459799, 44.52138409", \
            "14.11460693, 24.40499809, 54.01188959", \
            "24.13887557, 47.24388374, 91.39506081" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.409826482, 21.82624561, 81.49662853", \
            "13.59689421, 25.89189256, 81.90739339", \
            "32.29075212, 51.02237886, 100.658778" \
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
      capacitance : 0.4497406461;
      rise_capacitance : 0.4549429847;
      fall_capacitance : 0.4445383076;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5123243869;
      rise_capacitance : 0.5155862104;
      fall_capacitance : 0.5090625633;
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
            "64.98772393, 82.90313996, 136.2106387", \
            "73.64048565, 91.55670986, 144.8627364", \
            "94.14752547, 112.0638493, 165.3671363" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "22.83468987, 49.76840971, 150.3588507", \
            "22.82539966, 49.76498182, 150.3590245", \
            "22.8585338, 49.77464069, 150.3585786" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "61.90481945, 78.48603573, 114.8186334", \
            "70.79116021, 87.37804835, 123.7167808", \
            "92.07982946, 108.6983113, 145.0636621" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "24.29772319, 41.60939449, 96.30554574", \
            "24.34499912, 41.6478161, 96.31492123", \
            "24.48882507, 41.77685042, 96.35582803" \
          );
        }
      }
    }
  }
}

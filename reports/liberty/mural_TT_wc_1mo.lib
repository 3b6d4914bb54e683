/* Written by mural from its own ngspice runs: /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_1mo */
/* NBTI dVth on every pMOS gate: 64.847657 mV */
library (mural_TT_wc_1mo) {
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
      capacitance : 0.5600802894;
      rise_capacitance : 0.5689717747;
      fall_capacitance : 0.551188804;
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
            "9.982363945, 21.20317699, 65.08807818", \
            "20.26249311, 32.26100469, 76.29665026", \
            "45.84794558, 71.22538526, 121.3998348" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "10.80099329, 33.82501997, 126.4290497", \
            "16.13406852, 35.78055516, 126.4297012", \
            "37.87396287, 60.32226901, 136.6871274" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.555711759, 15.04533001, 44.53499166", \
            "14.07241591, 24.3829029, 54.0135677", \
            "24.53224422, 47.3141524, 91.39387146" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.425413312, 21.82624751, 81.49646238", \
            "13.66926101, 25.91887515, 81.90699078", \
            "31.85163593, 50.91784017, 100.6616127" \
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
      capacitance : 0.4553749346;
      rise_capacitance : 0.458803782;
      fall_capacitance : 0.4519460873;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5222320586;
      rise_capacitance : 0.5241299585;
      fall_capacitance : 0.5203341587;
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
            "59.21877151, 75.16387419, 121.7872575", \
            "67.86565294, 83.81145457, 130.4334304", \
            "88.3824081, 104.3349116, 150.9520662" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "20.95273802, 44.76232492, 133.3889331", \
            "20.94772759, 44.76513224, 133.3893414", \
            "20.96299286, 44.77036117, 133.3877021" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "56.75371619, 72.32604808, 107.9020518", \
            "65.58404956, 81.1617202, 116.7447895", \
            "86.80591703, 102.397682, 138.0144209" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "22.24127125, 39.29949769, 94.56156446", \
            "22.28736879, 39.33344751, 94.57092066", \
            "22.39118059, 39.44779518, 94.61358793" \
          );
        }
      }
    }
  }
}

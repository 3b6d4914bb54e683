/* Written by mural from its own ngspice runs: /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario fresh */
/* NBTI dVth on every pMOS gate: 0.000000 mV */
library (mural_TT_fresh) {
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
      capacitance : 0.5767620703;
      rise_capacitance : 0.5809584221;
      fall_capacitance : 0.5725657185;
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
            "8.276504608, 17.2335133, 52.35715339", \
            "15.65723825, 26.77916705, 62.02042213", \
            "29.6388995, 53.42620764, 100.7815913" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "9.365566308, 28.02436334, 104.6824148", \
            "16.27953548, 31.79824008, 104.8445732", \
            "35.27744179, 59.02818304, 122.196988" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.512683054, 15.04185698, 44.56010014", \
            "14.08552144, 24.35714241, 54.01738805", \
            "26.32101127, 47.87802138, 91.48480251" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "7.461414644, 21.82625262, 81.4961752", \
            "13.69208136, 25.95174358, 81.90611314", \
            "30.6104649, 50.23667415, 100.5311586" \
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
      capacitance : 0.4653235053;
      rise_capacitance : 0.4666726764;
      fall_capacitance : 0.4639743342;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5407950603;
      rise_capacitance : 0.5410727773;
      fall_capacitance : 0.5405173433;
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
            "50.38222376, 63.67904763, 101.6193188", \
            "59.02878457, 72.32734696, 110.2678488", \
            "80.14267305, 93.45305009, 131.3914146" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "18.47425763, 38.12902487, 110.9801685", \
            "18.46819247, 38.13157474, 110.9836362", \
            "18.49521491, 38.14592376, 110.9899155" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "49.67743879, 63.92174279, 98.48476669", \
            "58.43128117, 72.67898228, 107.2506296", \
            "80.10423064, 94.34008465, 128.9484468" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("10, 40, 160");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "19.67727046, 36.40851618, 92.32891013", \
            "19.71259311, 36.43522222, 92.33806791", \
            "19.7552146, 36.50833023, 92.37289755" \
          );
        }
      }
    }
  }
}

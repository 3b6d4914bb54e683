/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner SS, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_BUFx2_ASAP7_75t_R_SS_fresh) {
  comment : "mural: cell=BUFx2_ASAP7_75t_R corner=SS scenario=fresh dvth_mv=0";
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.63;
    vimin : 0;
    vimax : 0.63;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.63;
    vomin : 0;
    vomax : 0.63;
  }
  lu_table_template (delay_template_7x7_53d8ebfe) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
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
      capacitance : 0.5041528625;
      rise_capacitance : 0.5041267993;
      fall_capacitance : 0.5041528625;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 92.16;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.81019897, 31.33454842, 41.41150399, 60.87358753, 99.43778493, 176.3802178, 330.1711575", \
            "27.3684705, 32.88779434, 42.96953725, 62.43356465, 100.9979111, 177.9396332, 331.7302224", \
            "30.55511702, 36.05844049, 46.14493591, 65.62411291, 104.1974461, 181.1434692, 334.9354632", \
            "37.00056552, 42.48433349, 52.57406755, 72.07801932, 110.6772025, 187.6396705, 341.4408436", \
            "48.46596201, 54.04215068, 64.12493194, 83.62061373, 122.235501, 199.2170665, 353.0302156", \
            "65.27851381, 71.15777231, 81.42062065, 101.0000051, 139.557992, 216.5028435, 370.3044702", \
            "89.1533292, 95.75680586, 106.4204274, 125.972043, 164.5448821, 241.4787353, 395.1727374" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.3815182, 27.4369358, 47.97311703, 89.7160858, 173.9418448, 342.906733, 680.9941143", \
            "17.4174061, 27.45576231, 47.9826988, 89.71698366, 173.9428504, 342.9072537, 680.9941228", \
            "17.43432808, 27.46702593, 47.9889733, 89.71846867, 173.9428407, 342.9072964, 680.9940608", \
            "17.53417827, 27.54098095, 48.02295202, 89.7278057, 173.9439297, 342.9073366, 680.9940687", \
            "18.88507596, 28.45406452, 48.53340118, 89.92751548, 173.9751726, 342.9081626, 680.9943044", \
            "22.08927612, 31.08635009, 50.36810226, 90.94851306, 174.4518739, 343.0707243, 680.9949011", \
            "27.85004105, 36.11513013, 54.05661388, 93.26349312, 175.6004303, 343.6126494, 681.3290298" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.27518275, 34.25769306, 42.75631951, 58.39441576, 88.84051072, 149.36513, 270.2389712", \
            "30.70443635, 35.68593587, 44.18667864, 59.82506431, 90.27277576, 150.798031, 271.6718921", \
            "33.688951, 38.66875777, 47.17576944, 62.82143438, 93.27497498, 153.8022519, 274.677434", \
            "39.84858761, 44.81997493, 53.33834569, 69.00465455, 99.47293926, 160.011975, 280.8926793", \
            "51.37029498, 56.42493786, 64.98507022, 80.67210828, 111.1546799, 171.7041806, 292.5926799", \
            "67.47555803, 73.05909367, 82.12044437, 98.13281695, 128.6176751, 189.0844498, 309.9331491", \
            "88.02798503, 94.39634604, 104.2298873, 120.7198975, 151.4418607, 212.0478522, 332.6644381" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.7831946, 23.13815453, 37.7768515, 67.44326898, 127.7085837, 249.3683263, 493.4247949", \
            "15.81172714, 23.16291654, 37.7808043, 67.44681766, 127.7100525, 249.3690166, 493.4251946", \
            "15.80782029, 23.16660109, 37.7973541, 67.44908083, 127.7108996, 249.3683124, 493.4254289", \
            "15.90896816, 23.22978314, 37.827141, 67.45646917, 127.7104658, 249.3690156, 493.4253105", \
            "17.20375038, 24.19998746, 38.41251856, 67.72026105, 127.791985, 249.3813869, 493.4251326", \
            "21.02788007, 27.74681796, 41.36864175, 69.72922445, 128.8667353, 249.7692129, 493.4450811", \
            "27.06625132, 33.52409612, 46.40728979, 73.66401772, 131.4687296, 251.1152063, 494.1410552" \
          );
        }
      }
    }
  }
}

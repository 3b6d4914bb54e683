/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner FF, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_NOR2xp33_ASAP7_75t_R_FF_fresh) {
  comment : "mural: cell=NOR2xp33_ASAP7_75t_R corner=FF scenario=fresh dvth_mv=0";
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.77;
    vimin : 0;
    vimax : 0.77;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.77;
    vomin : 0;
    vomax : 0.77;
  }
  lu_table_template (delay_template_7x7_d36d3e24) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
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
      capacitance : 0.3605941421;
      rise_capacitance : 0.360507748;
      fall_capacitance : 0.3605941421;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3875987239;
      rise_capacitance : 0.3875987239;
      fall_capacitance : 0.3875769201;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 23.04;
      function : "!(A + B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.421199904, 10.25284141, 15.85951644, 27.01535652, 49.28579065, 93.8024785, 182.8225148", \
            "8.532699222, 11.37836991, 17.00078634, 28.17370579, 50.45603105, 94.9800493, 184.0041429", \
            "10.42742213, 13.49600931, 19.14248303, 30.34380638, 52.64927511, 97.18810031, 186.2209163", \
            "13.08165403, 16.86561189, 23.28140431, 34.61944646, 56.96835048, 101.5361038, 190.5867538", \
            "16.5685502, 21.60700429, 29.66886523, 42.80210522, 65.56740417, 110.2033171, 199.2904942", \
            "20.84640008, 27.76945211, 38.58672783, 55.29177005, 81.88922063, 127.4847433, 216.6815925", \
            "25.99265187, 35.43516827, 50.19092667, 72.6102239, 106.6045855, 160.118638, 251.3492109" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.23748734, 16.34806177, 28.57906172, 53.0514298, 101.9958517, 199.8884731, 395.6768913", \
            "10.61401551, 16.52564983, 28.59819018, 53.05240905, 101.9984145, 199.8900369, 395.677173", \
            "11.86041248, 17.50816054, 29.23453046, 53.2145995, 101.998246, 199.8901207, 395.6771473", \
            "15.10641604, 20.52473575, 31.54023286, 54.697717, 102.4739966, 199.8903342, 395.6770353", \
            "20.74431171, 26.85999981, 38.10623585, 59.77012209, 105.7065458, 200.9823796, 395.6765085", \
            "30.44262112, 37.65304116, 50.36099437, 73.02324268, 116.2973189, 207.7649173, 398.0019146", \
            "45.75447309, 55.09629401, 70.74317548, 97.05701143, 142.7898248, 229.3565443, 411.888827" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56370982, 10.20970376, 15.41371592, 25.73692619, 46.31966417, 87.44384549, 169.6681345", \
            "8.898103599, 11.56032342, 16.78421913, 27.12719968, 47.72268822, 88.85520424, 171.0842876", \
            "11.58558058, 14.34063752, 19.58033241, 29.94250764, 50.55833616, 91.70355277, 173.940095", \
            "15.61342942, 19.29910311, 25.22759081, 35.61613393, 56.24796094, 97.40794721, 179.6550244", \
            "21.17561974, 26.25123589, 34.3733756, 46.88283287, 67.68135034, 108.8486199, 191.1005295", \
            "28.88630397, 35.80307494, 46.99957522, 64.2569353, 90.08427936, 131.8031296, 214.0435714", \
            "39.8428146, 49.15930958, 64.36145746, 88.12658903, 123.8561507, 176.4227467, 260.0398234" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.72952871, 15.04578859, 25.73084929, 47.10548881, 89.86334201, 175.3699428, 346.3652636", \
            "10.20717989, 15.28905165, 25.75007378, 47.11004191, 89.8664792, 175.3700036, 346.3660245", \
            "11.96903978, 16.65566297, 26.56288848, 47.26367473, 89.8636492, 175.3713278, 346.365776", \
            "16.0465951, 20.63127794, 29.75698267, 49.26369214, 90.35026484, 175.3710157, 346.3660854", \
            "22.50044489, 28.30169864, 38.01751325, 56.12126199, 94.74150767, 176.5506932, 346.3654347", \
            "32.48135781, 40.09562918, 52.5429491, 72.72435903, 108.9172894, 185.7489873, 348.9495788", \
            "48.19465664, 58.44994299, 74.93178958, 100.8914625, 142.0343369, 214.5216708, 367.769159" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.148556443, 10.04722583, 15.70311746, 26.89144293, 49.18059579, 93.70752454, 182.7328489", \
            "8.408944367, 11.30860155, 16.99126433, 28.21265451, 50.52586111, 95.06757004, 184.1009262", \
            "10.83550636, 13.96003243, 19.65043761, 30.89584894, 53.24321432, 97.80814931, 186.8555998", \
            "14.08949377, 18.41343853, 25.09686509, 36.35048189, 58.71270057, 103.3015278, 192.3673999", \
            "18.32085, 24.29350396, 33.49182498, 47.24625488, 69.75832299, 114.3443924, 203.4171884", \
            "23.6916984, 31.8089808, 44.52731654, 63.5874742, 91.54103562, 136.5775108, 225.6075875", \
            "30.42284659, 41.32074776, 58.55566342, 84.88752063, 123.7438511, 180.1298874, 270.2164635" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.23930728, 16.35021456, 28.57934402, 53.05173287, 101.9961656, 199.8887828, 395.6767833", \
            "10.78683563, 16.54317759, 28.58924254, 53.05302228, 101.9986456, 199.8897099, 395.6772103", \
            "12.87848292, 18.15644195, 29.43803569, 53.17139872, 101.9967834, 199.8900407, 395.6763982", \
            "17.58021692, 22.61112664, 32.95934911, 55.27940336, 102.426334, 199.890091, 395.6764353", \
            "23.65874312, 30.65943335, 41.95897981, 62.66188125, 107.0056971, 200.9637488, 395.6765877", \
            "33.39870041, 42.47515752, 57.07463284, 80.47058069, 122.0716497, 210.5024423, 398.0508343", \
            "48.96787112, 60.92267365, 80.0571327, 109.958893, 157.2558399, 240.904805, 417.5091455" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.929420855, 9.653088249, 14.92003648, 25.27845555, 45.88011939, 87.01371553, 169.242582", \
            "8.183554154, 10.92052785, 16.23266483, 26.63742296, 47.27386478, 88.4284115, 170.6687073", \
            "10.62027568, 13.59798732, 18.92581725, 29.38408983, 50.06836531, 91.2582588, 173.5191751", \
            "14.03075257, 18.12011583, 24.43909088, 34.95172991, 55.68347405, 96.919208, 179.2118272", \
            "18.73507628, 24.35920102, 33.03305358, 46.02098351, 67.00527206, 108.2818821, 190.6111901", \
            "25.18883329, 32.87533488, 44.84875711, 62.79766949, 89.17201423, 131.1199804, 213.4746396", \
            "34.0614991, 44.54758543, 60.92454054, 85.73219597, 122.2976488, 175.4761962, 259.3507024" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.30315894, 13.64115179, 24.32034564, 45.68896102, 88.43035242, 173.9144618, 344.8848222", \
            "8.792697139, 13.81516187, 24.33219694, 45.69053975, 88.43165065, 173.9134857, 344.8847643", \
            "10.66751496, 15.23045261, 25.08108774, 45.79753845, 88.42971079, 173.9153222, 344.8847956", \
            "14.84460332, 19.40307484, 28.35973289, 47.76541157, 88.86149333, 173.914979, 344.8849964", \
            "20.92621263, 26.9422475, 36.85517022, 54.71463384, 93.22134154, 175.0318551, 344.8843002", \
            "30.53466331, 38.45278052, 51.16782303, 71.52730728, 107.4935031, 184.2000326, 347.4068365", \
            "45.89853104, 56.54027405, 73.34790525, 99.57667568, 140.8551354, 213.0992198, 366.1988924" \
          );
        }
      }
    }
  }
}

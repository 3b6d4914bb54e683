/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DLLx1_ASAP7_75t_R_TT_fresh) {
  comment : "mural: cell=DLLx1_ASAP7_75t_R corner=TT scenario=fresh dvth_mv=0";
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
  lu_table_template (constraint_template_7_bb7b174e) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (constraint_template_7x7_cf102566) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7_803b9606) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.4704604799;
      rise_capacitance : 0.4704409697;
      fall_capacitance : 0.4704604799;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("23.8125, 24.125, 26, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5505567249;
      rise_capacitance : 0.5471117795;
      fall_capacitance : 0.5505567249;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.9375, 9.9375, 8.6875, 7.893578165, 8.613177506, 12.38243336, 22.3093667", \
            "12, 11, 9.875, 9, 9.58738498, 13.05320434, 22.31312217", \
            "14, 12.9375, 11.8125, 10.78670905, 11.04511146, 13.66886675, 21.5281199", \
            "17.875, 16.8125, 15.375, 13.87055629, 13.29240437, 14.40098415, 19.40258931", \
            "24.25, 23.0625, 21.25, 19, 17.095, 16.17449277, 17.7520933", \
            "33.625, 32.3275, 30.1875, 27.375, 23.92774345, 20.72673187, 19.08450467", \
            "46.5, 45.08943061, 42.625, 39.375, 35.3275, 30.5, 25.40040137" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.125, 3.75, 1, -4.5625, -12.9375, -23.655, -36.923742", \
            "6.25, 4.8125, 2.0625, -3.3125, -11.6875, -22.41103687, -35.66332177", \
            "8.375, 6.875, 4.0625, -1.125, -9.4375, -20.29968805, -33.81167059", \
            "12.75, 11.25, 8.3125, 3, -5.125, -16.38887457, -30.64191766", \
            "20.6875, 19.1875, 16.0625, 10.4375, 2.25, -9.4375, -24.75", \
            "32.4375, 30.875, 27.6875, 21.875, 13.375, 1.3125, -14.875", \
            "48.875, 47.3125, 44.125, 38.25, 29.5625, 17.1875, 0.25" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.75, -5.9375, -4.75, -3, -0.5, 2.903411626, 7.405757715", \
            "-7.9375, -7.130446904, -5.9375, -4.248035487, -1.75, 1.628933516, 6.125", \
            "-10.07566085, -9.195861788, -8, -6.231093097, -3.75, -0.3125, 4.199084493", \
            "-13.75, -12.75, -11.3125, -9.4375, -6.875, -3.4375, 1", \
            "-19.29266961, -18.1557773, -16.34046295, -14.08355639, -11.13883991, -7.563333012, -3.219239344", \
            "-26.9375, -25.67220471, -23.59974579, -20.9375, -17.5, -13.27585617, -8.421987573", \
            "-36.76995889, -35.5, -33.375, -30.43439016, -26.6501338, -21.875, -16.08229159" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.5, 0.8169245136, 3.697678982, 9, 16.75, 27.0625, 40.625", \
            "-1.561947405, -0.25, 2.5, 7.733066174, 15.44365648, 25.82341118, 39.3125", \
            "-3.75, -2.4375, 0.3439886308, 5.5625, 13.3125, 23.77772017, 37.41917251", \
            "-8.095821462, -6.75, -3.875, 1.419429403, 9.3125, 20.19984735, 34.25", \
            "-15.16301776, -13.59200597, -10.65233253, -5.200267005, 2.807376581, 14.25, 29.19529905", \
            "-25.15025757, -23.58955423, -20.5642979, -15, -6.75, 5.0625, 21", \
            "-39, -37.5, -34.43900074, -28.66604522, -20.28116954, -8.206861444, 8.5" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 46.08;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.43872341, 33.26193906, 39.96547636, 52.11414906, 75.61699958, 122.3792166, 215.7995332", \
            "30.93431519, 34.75511882, 41.45910122, 53.60734459, 77.1095235, 123.8708115, 217.2906118", \
            "34.0430245, 37.86646332, 44.5703777, 56.72000851, 80.22185648, 126.9828921, 220.4024714", \
            "39.94687029, 43.7641101, 50.46653943, 62.62349202, 86.13092536, 132.8942548, 226.3138771", \
            "49.16835389, 53.00740813, 59.74127649, 71.91834311, 95.43625224, 142.2064373, 235.6290647", \
            "62.05157116, 65.93748514, 72.72306366, 84.94234603, 108.4856599, 155.2694106, 248.6976853", \
            "79.54363522, 83.51895532, 90.39976716, 102.7024343, 126.2795757, 173.0710806, 266.5104891" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.60912474, 18.97932588, 31.31625646, 56.19130166, 106.597823, 208.3710238, 412.9055136", \
            "12.65280643, 18.98307383, 31.32828195, 56.19374147, 106.5999784, 208.371726, 412.9051989", \
            "12.64487893, 18.9967734, 31.32530188, 56.1918857, 106.599473, 208.3717758, 412.9052154", \
            "12.66977977, 19.01294766, 31.34081754, 56.20064678, 106.5970832, 208.3705382, 412.9047703", \
            "12.85749077, 19.20222452, 31.46954509, 56.27501954, 106.6323466, 208.3776176, 412.9056785", \
            "13.30893169, 19.56313275, 31.74687808, 56.46389344, 106.7324469, 208.4145455, 412.9178305", \
            "14.17618734, 20.29042034, 32.32162014, 56.84045244, 106.9432294, 208.4959019, 412.928743" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "43.82353309, 47.48971245, 53.56301416, 64.17979032, 84.11642623, 123.4971317, 202.0709057", \
            "45.29639318, 48.96275219, 55.03615358, 65.65250435, 85.58897129, 124.9688865, 203.5421599", \
            "48.38236804, 52.04917212, 58.12216193, 68.73893661, 88.67516508, 128.0543706, 206.6279515", \
            "54.2199097, 57.88697547, 63.96218243, 74.57804152, 94.51308167, 133.8926649, 212.4657081", \
            "63.03566606, 66.70566525, 72.78322084, 83.3999855, 103.3339227, 142.711814, 221.284409", \
            "75.19445632, 78.86815889, 84.94975931, 95.56720837, 115.4947538, 154.8723355, 233.4440126", \
            "91.4622098, 95.13766507, 101.2243158, 111.852746, 131.7879117, 171.1595856, 249.7262947" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.81484531, 16.84375716, 26.40223792, 45.37903407, 84.01757168, 162.6235648, 321.2404775", \
            "11.87251707, 16.84415642, 26.42286571, 45.38792049, 84.02325065, 162.6249262, 321.2400684", \
            "11.87269523, 16.85127175, 26.41915973, 45.38829802, 84.02196297, 162.6254793, 321.2402346", \
            "11.85529892, 16.86055093, 26.4184207, 45.38313272, 84.02300809, 162.6246847, 321.2396101", \
            "11.86704834, 16.83693167, 26.41740258, 45.38618341, 84.02408401, 162.6262866, 321.2407259", \
            "11.86157258, 16.8600509, 26.41942515, 45.37950354, 84.02011546, 162.6230685, 321.2389924", \
            "11.82623712, 16.87667092, 26.42395076, 45.39809655, 84.03077993, 162.6286323, 321.2348433" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.01288493, 25.79351638, 32.45494437, 44.58195053, 68.09023305, 114.8608076, 208.286731", \
            "23.21761646, 26.99245347, 33.6534755, 45.78139213, 69.29075816, 116.0610668, 209.4863129", \
            "25.37215703, 29.14359091, 35.80290275, 47.93562535, 71.45012243, 118.2237424, 211.6508366", \
            "29.41348461, 33.19811068, 39.8697777, 52.01667571, 75.54179471, 122.3248319, 215.7569882", \
            "36.06823714, 39.97917285, 46.77853061, 59.02038736, 82.5782407, 129.3778539, 222.8197726", \
            "45.88662449, 50.02755579, 57.0212698, 69.36920573, 93.03218992, 139.8988892, 233.3524414", \
            "59.31428852, 63.97996809, 71.41925678, 83.99073867, 107.6772234, 154.585498, 248.1410814" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.60789824, 18.90949899, 31.21317293, 56.09177246, 106.5336498, 208.3525293, 412.9020466", \
            "12.65060859, 18.92737995, 31.22958114, 56.09824446, 106.5346279, 208.3525923, 412.90152", \
            "12.64016002, 18.92532802, 31.23148503, 56.09784124, 106.535023, 208.3529454, 412.9015684", \
            "12.83566011, 19.08848711, 31.32146597, 56.14024746, 106.5505412, 208.357329, 412.9029834", \
            "13.64911721, 19.83803104, 31.91313385, 56.54153746, 106.767671, 208.4290633, 412.9188747", \
            "15.25286491, 21.25567486, 33.04698732, 57.33594092, 107.2365256, 208.6938692, 413.0675459", \
            "18.46537279, 24.26942187, 35.4532724, 58.90674693, 108.107408, 209.1149653, 413.2990199" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.81178238, 29.48752489, 35.57372643, 46.19353015, 66.12541775, 105.4990383, 184.0671083", \
            "26.96109372, 30.63504475, 36.72153203, 47.34308722, 67.27536365, 106.6479948, 185.2160378", \
            "29.16067595, 32.83013844, 38.91692158, 49.54226756, 69.47791374, 108.8529229, 187.42221", \
            "33.50261426, 37.16842704, 43.26260278, 53.8989022, 73.84520382, 113.2276062, 191.8008739", \
            "40.94809798, 44.77477197, 51.02940257, 61.75818363, 81.74185576, 121.1414173, 199.7240466", \
            "51.95877046, 56.09647385, 62.67747672, 73.67555013, 93.8254243, 133.3037508, 211.8965646", \
            "67.68855653, 72.36931113, 79.52787975, 90.94570898, 111.2533709, 150.780153, 229.4905391" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.82027745, 16.83193677, 26.39087263, 45.36904632, 84.01350697, 162.6209006, 321.2394595", \
            "11.85598167, 16.86190357, 26.40603146, 45.3773644, 84.01467594, 162.6228595, 321.2392096", \
            "11.8520361, 16.87538857, 26.4134178, 45.3780893, 84.01443826, 162.6226583, 321.2391813", \
            "11.90980939, 16.93731728, 26.45239081, 45.39801172, 84.02038075, 162.6243702, 321.2400818", \
            "12.87377808, 17.81550544, 27.15105597, 45.87411504, 84.27845909, 162.7119588, 321.2691153", \
            "14.61022055, 19.51666827, 28.70927886, 47.10684245, 85.10807672, 163.1700503, 321.4823714", \
            "17.54579728, 22.51465428, 31.43701792, 49.20378502, 86.45274128, 163.8979861, 321.8487085" \
          );
        }
      }
    }
  }
}

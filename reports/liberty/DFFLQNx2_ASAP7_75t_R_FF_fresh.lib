/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner FF, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DFFLQNx2_ASAP7_75t_R_FF_fresh) {
  comment : "mural: cell=DFFLQNx2_ASAP7_75t_R corner=FF scenario=fresh dvth_mv=0";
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
  lu_table_template (delay_template_7x7_53d8ebfe) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (DFFLQNx2_ASAP7_75t_R) {
    area : 0.30618;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQN, IQNN) {
      clocked_on : "!CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5144704159;
      rise_capacitance : 0.5144547066;
      fall_capacitance : 0.5144704159;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("14.905, 16.16939134, 20.095, 40, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("33.125, 33.375, 34.625, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.6124572732;
      rise_capacitance : 0.6124572732;
      fall_capacitance : 0.6098879593;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-1.631995086, -3.178885241, -6.319627038, -12.095, -20.21227761, -31.10961634, -45.79063689", \
            "-0.690729666, -2.226791801, -5.388143363, -11.08869496, -19.2859101, -30.20801539, -44.905", \
            "1.072014671, -0.4741257446, -3.66914467, -9.399456192, -17.78660806, -28.905, -43.88078472", \
            "3.855201555, 2.375238276, -0.7515693544, -6.68782199, -15.40349928, -27.13048044, -42.5269012", \
            "8, 6.452691634, 3.408423744, -2.470484972, -11.64631427, -24.13395242, -40.48285448", \
            "13.49176647, 11.90076722, 8.859728502, 3.075998009, -6, -19.16982514, -36.84409703", \
            "20.18402655, 18.68784636, 15.63857281, 9.870246859, 0.8801999514, -12.34433831, -31.1753042" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.400685555, 5.417274378, 3.731599033, 1.255774307, -2.595, -8.148753129, -16.3125", \
            "7.333301884, 6.365433483, 4.68455375, 2.180174696, -1.632130819, -7.25, -15.5", \
            "9.223293379, 8.095, 6.374037434, 3.750392417, 0, -5.595, -14", \
            "12.095, 10.87436195, 8.852887634, 6.051492382, 2.173846409, -3.3125, -11.5625", \
            "16.57237446, 15.2433124, 12.8602914, 9.59031504, 5.331381325, -0.372660721, -8.405", \
            "23.54652189, 22, 19.37181341, 15.59831624, 10.84983662, 4.668618179, -3.75", \
            "34.20385909, 32.53941591, 29.62544547, 25.38499405, 20.1585861, 13.62785901, 5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.277694513, 8.680293085, 11.55697206, 16.69523524, 24, 34.13699548, 48.2299046", \
            "6.333824192, 7.743809194, 10.59312247, 15.78873862, 23.17612316, 33.33841562, 47.42968364", \
            "5.259248628, 6.615143873, 9.483214638, 14.7348683, 22.12910322, 32.36731834, 46.595", \
            "3.776055921, 5.114181445, 8.094593739, 13.45440939, 21.095, 31.39920615, 45.78178455", \
            "1.0847936, 2.515229766, 5.620022875, 11.54464104, 19.76568881, 30.56822995, 45.16683816", \
            "-2.547908563, -1.246209782, 1.821628749, 8.095, 17.27495132, 29.26457816, 44.7973187", \
            "-6.039697938, -4.70124492, -1.916175914, 3.800734017, 13.06365789, 26.17944097, 43.37619969" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.210166895, -2.287963164, -0.6466431487, 1.595, 4.905, 9.9375, 17.6875", \
            "-4.19, -3.205629802, -1.636322431, 0.6282470423, 4, 9.077273897, 16.875", \
            "-5.817977625, -4.773625623, -3.19, -0.933099782, 2.405, 7.5, 15.4375", \
            "-8, -6.917931043, -5.095, -2.813684556, 0.345, 5.25, 13.095", \
            "-11.23818893, -10.095, -8.095, -5.595, -2.25, 2.616380296, 10.125", \
            "-16.65736257, -15.35811216, -13.22819331, -10.52641243, -7, -1.913771993, 5.6875", \
            "-25.22116625, -24, -21.72958678, -18.905, -15.38142896, -10.345, -2.655" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      max_capacitance : 92.16;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "41.27044724, 45.30583629, 51.66558996, 61.79082661, 78.84823668, 110.4869792, 172.5262839", \
            "42.6952337, 46.72955905, 53.08903386, 63.21547412, 80.2719881, 111.9096328, 173.9485001", \
            "45.61304585, 49.64726642, 56.00749305, 66.13383659, 83.19107878, 114.8285995, 176.8675549", \
            "51.07539768, 55.10941196, 61.46893079, 71.595376, 88.65361185, 120.2923894, 182.3314402", \
            "59.58929609, 63.61829531, 69.97089935, 80.09434377, 97.15355523, 128.7937333, 190.8342397", \
            "71.63227856, 75.65805883, 82.00558195, 92.12832926, 109.1942237, 140.8437889, 202.8868546", \
            "88.6944126, 92.71792538, 99.0591685, 109.1807082, 126.2475646, 157.8985336, 219.9470256" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.71904678, 20.99568252, 30.03389473, 46.69501832, 79.80649299, 147.3468382, 285.2198265", \
            "15.74686436, 21.02439888, 30.04897507, 46.69996803, 79.81145893, 147.3474972, 285.2193217", \
            "15.77696807, 21.02910074, 30.03640929, 46.70740937, 79.80897036, 147.3494596, 285.2201346", \
            "15.78179445, 21.02237085, 30.04618667, 46.71189556, 79.81125708, 147.3506413, 285.2204975", \
            "15.78097776, 21.0448178, 30.07972561, 46.71745179, 79.82115352, 147.3504744, 285.2201478", \
            "15.82812861, 21.0953768, 30.13159416, 46.76054522, 79.8532545, 147.37236, 285.2334251", \
            "15.98672546, 21.2395003, 30.25254058, 46.84231334, 79.89990849, 147.394512, 285.2402811" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "43.80909788, 48.06538651, 54.7809421, 64.80973685, 81.02070326, 109.9883593, 165.623098", \
            "45.22806037, 49.48467535, 56.19808209, 66.2294125, 82.44118402, 111.4076602, 167.0419417", \
            "48.151164, 52.40639013, 59.12115218, 69.15145758, 85.36302428, 114.3296467, 169.9635112", \
            "53.52326859, 57.77857473, 64.49423441, 74.52396572, 90.73516474, 119.7021478, 175.3366931", \
            "61.69843281, 65.95026737, 72.66331826, 82.69380114, 98.90603942, 127.873661, 183.5084636", \
            "73.13287305, 77.380237, 84.08613282, 94.1163039, 110.3260185, 139.2912072, 194.9265755", \
            "89.08444057, 93.31193148, 100.0038313, 110.0303403, 126.2422201, 155.2119201, 210.8490287" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.61565123, 21.46893278, 29.36115246, 43.49090724, 70.86120905, 126.4419719, 240.6721381", \
            "16.66266512, 21.48134713, 29.38411001, 43.50242561, 70.86576149, 126.4442064, 240.6720379", \
            "16.64197958, 21.49495263, 29.37793522, 43.50161963, 70.86724937, 126.4453104, 240.6721543", \
            "16.64495452, 21.49535782, 29.3802086, 43.50577396, 70.87149979, 126.445574, 240.6729016", \
            "16.62931607, 21.4874464, 29.37502491, 43.50359553, 70.8701119, 126.4479413, 240.6730617", \
            "16.65626865, 21.48063206, 29.37832422, 43.49973538, 70.86997449, 126.4427328, 240.6670059", \
            "16.61700772, 21.43508082, 29.35105904, 43.48817282, 70.86762798, 126.4454655, 240.6706417" \
          );
        }
      }
    }
  }
}

/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DFFLQNx2_ASAP7_75t_R_TT_fresh) {
  comment : "mural: cell=DFFLQNx2_ASAP7_75t_R corner=TT scenario=fresh dvth_mv=0";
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
      capacitance : 0.4725375451;
      rise_capacitance : 0.4725114195;
      fall_capacitance : 0.4725375451;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("20.6, 21.80765593, 25.80160092, 40, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("46.5375, 46.5375, 47.3125, 51.9375, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5504727896;
      rise_capacitance : 0.5504727896;
      fall_capacitance : 0.5474871799;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.137870896, -4.775530591, -8.162162783, -14.76271471, -25.76091978, -40.66961353, -60.11975131", \
            "-1.855479757, -3.493139452, -6.779771645, -13.38032357, -24.37852865, -39.37124887, -58.87138666", \
            "0.17116997, -1.366489725, -4.644534284, -11.14508621, -22.19329128, -37.30087498, -56.99258475", \
            "4.207859306, 2.592512547, -0.6855320115, -7.290642491, -18.52326453, -34.10299957, -54.26686068", \
            "10.55458825, 8.939241492, 5.661196933, -1.025774809, -12.70318974, -29.22806547, -50.33706726", \
            "19.72972181, 18.06437505, 14.73633049, 8.237392332, -3.475795881, -20.94581229, -43.84858879", \
            "32.37034081, 30.70499405, 27.32694949, 20.73834696, 9.209630443, -8.105526648, -32.55344383" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.263359547, 8.170305485, 6.253189535, 2.974623197, -2.067108493, -9.188129618, -18.86792639", \
            "10.39868429, 9.305630228, 7.388514278, 4.209947941, -0.9317837491, -8.052804875, -17.82517841", \
            "12.51469261, 11.42163854, 9.427449403, 6.170248449, 1.197396478, -6.031002894, -16.01075467", \
            "16.51138449, 15.18039507, 13.02092648, 9.5120261, 4.539174128, -2.69660349, -12.68373351", \
            "22.29131792, 20.91032849, 18.36910521, 14.23377271, 8.764767435, 1.547432537, -8.230642344", \
            "30.88295147, 29.27726049, 26.30428251, 21.52123947, 15.19504683, 7.17526912, -2.895248574", \
            "43.2573215, 41.52692896, 38.22219629, 32.69144271, 25.43233705, 16.47964631, 5.55923829" \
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
            "11.55255837, 13.03988613, 16.10954165, 22.18921013, 32.08032878, 45.78289759, 64.19691658", \
            "10.05538642, 11.54271418, 14.6123697, 20.74203818, 30.73315683, 44.43572565, 62.89974463", \
            "7.961042525, 9.448370286, 12.51802581, 18.69769429, 28.73881294, 42.64397753, 61.15799652", \
            "5.430797207, 6.918124969, 9.887780492, 16.06744897, 26.27946446, 40.3555259, 58.96954488", \
            "1.504860382, 2.992188143, 6.061843667, 12.39445885, 23.13736615, 37.47909337, 56.38895689", \
            "-5.146322392, -3.65899463, -0.5893391068, 6.194122776, 18.06474586, 33.61190922, 53.53694195", \
            "-13.35003166, -11.86270389, -8.9229602, -2.793356775, 9.084662516, 26.40333318, 48.60066099" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.471367265, -3.351555891, -1.227866059, 2.104702233, 6.545314905, 12.78897196, 21.66067339", \
            "-5.609798649, -4.489987276, -2.466297443, 0.8662708484, 5.406883521, 11.65054057, 20.62224201", \
            "-7.586661418, -6.548681658, -4.506823439, -1.174255148, 3.366357525, 9.77927256, 18.85097399", \
            "-10.79695557, -9.658975812, -7.517117593, -4.184549301, 0.1606300126, 6.473545048, 15.69524648", \
            "-14.94068111, -13.70270135, -11.26584313, -7.729935037, -3.284755723, 2.723159312, 11.48408068", \
            "-20.86022482, -19.62224506, -17.05443682, -12.98151747, -8.225827347, -1.919794132, 6.625388837", \
            "-29.69639018, -28.40841042, -25.79060218, -21.43170693, -16.465506, -9.848961973, -0.8854547652" \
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
            "58.00812995, 64.01027576, 73.35902468, 88.17507879, 113.4654159, 161.0820802, 255.0471155", \
            "59.51876325, 65.5214955, 74.87034375, 89.68572871, 114.9762507, 162.592144, 256.5566213", \
            "62.63105076, 68.63381479, 77.98262275, 92.7988717, 118.0888362, 165.7051317, 259.6694418", \
            "68.90090468, 74.90336051, 84.25213884, 99.06943904, 124.3604295, 171.9769163, 265.9412683", \
            "79.96446565, 85.96458905, 95.30872099, 110.1250065, 135.4179112, 183.037192, 277.0030019", \
            "96.40065828, 102.3964219, 111.7386547, 126.5537998, 151.8512546, 199.4745818, 293.4441701", \
            "119.1433495, 125.1335205, 134.4587869, 149.2730562, 174.576817, 222.2133447, 316.1901639" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.58458972, 30.1892747, 43.22631832, 67.59441922, 116.503383, 216.5992957, 420.8049715", \
            "22.59931902, 30.19565083, 43.2306043, 67.60121144, 116.5056585, 216.5996696, 420.801766", \
            "22.6062847, 30.19510779, 43.23752181, 67.60156635, 116.5067256, 216.6000494, 420.801673", \
            "22.61416427, 30.21402802, 43.24822251, 67.60860764, 116.5089106, 216.6016371, 420.8012888", \
            "22.61863942, 30.2145691, 43.2566726, 67.61515551, 116.5116637, 216.6022671, 420.8016217", \
            "22.71934165, 30.30495548, 43.32366099, 67.66407584, 116.5396045, 216.6114299, 420.8049702", \
            "22.88581682, 30.45337264, 43.44197861, 67.74445787, 116.5886602, 216.641794, 420.8216347" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "64.56174358, 70.89622364, 80.69562548, 94.97734252, 117.9801753, 159.1594403, 238.5194332", \
            "66.064498, 72.39871577, 82.19688002, 96.47993064, 119.4841456, 160.6621473, 240.0210318", \
            "69.17700555, 75.51067446, 85.30905467, 99.59176214, 122.5956187, 163.7738674, 243.1334559", \
            "75.43267435, 81.76613315, 91.56553541, 105.8472463, 128.8504982, 170.0296959, 249.3887391", \
            "86.31004964, 92.64495062, 102.4446611, 116.726965, 139.7306046, 180.9097721, 260.2698641", \
            "102.063265, 108.3867799, 118.1789306, 132.4619956, 155.4673531, 196.6485542, 276.0096233", \
            "123.3978849, 129.7165547, 139.5104125, 153.7959655, 176.8039453, 217.9816097, 297.3418516" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.61460441, 31.51278078, 42.35617238, 61.67092353, 99.10306072, 175.5917426, 333.259994", \
            "24.63271831, 31.52979689, 42.37178786, 61.67725663, 99.10929494, 175.5938394, 333.2599914", \
            "24.63483542, 31.52996952, 42.36881765, 61.67895681, 99.11036611, 175.5931873, 333.2602482", \
            "24.64300859, 31.5313591, 42.36774747, 61.68176487, 99.110485, 175.5948691, 333.2596201", \
            "24.6489293, 31.53024448, 42.36810254, 61.68464154, 99.11243965, 175.5962171, 333.259694", \
            "24.61880025, 31.51193707, 42.36165277, 61.67035524, 99.10739063, 175.5964146, 333.2613342", \
            "24.5848693, 31.49007284, 42.35227438, 61.68387484, 99.11706926, 175.5901554, 333.2542938" \
          );
        }
      }
    }
  }
}

/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_10y */
/* NBTI, each pMOS by its own stress (run/stress/DFFHQNx3_ASAP7_75t_R_TT.tsv): fully stressed 143.939865 mV; dVth per pMOS (mV): M14=128.4 M15=128.4 M16=128.3 M17=114.6 M18=114.9 M19=128.2 M20=128.3 M21=115 M22=114.7 M23=128.5 M24=128.2 M25=128.2 M26=128.3 M27=128.3 */
library (mural_DFFHQNx3_ASAP7_75t_R_TT_wc_10y) {
  comment : "mural: cell=DFFHQNx3_ASAP7_75t_R corner=TT scenario=wc_10y dvth_mv=143.939865 dvth_max_mv=128.451989";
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
  cell (DFFHQNx3_ASAP7_75t_R) {
    area : 0.32076;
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
      capacitance : 0.4541987834;
      rise_capacitance : 0.4541974448;
      fall_capacitance : 0.4541987834;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("89.8125, 89.25, 88.3125, 87.0625, 83.9375, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("37.64329896, 38.5515993, 41.905, 53.8275, 82.08925067, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5222221802;
      rise_capacitance : 0.5222221802;
      fall_capacitance : 0.5192201666;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.56419684, 11.1955146, 9.064373094, 5.577447947, 1.370477464, -2.255819541, -3.13552792", \
            "13.76579079, 12.41786359, 10.28704286, 6.877726996, 2.667344684, -1.083738727, -1.910449417", \
            "15.905, 14.51837601, 12.3749277, 9.043468637, 4.745404582, 0.81609362, -0.095", \
            "19.79600809, 18.38522489, 16.095, 12.82850439, 8.362150364, 4.115631213, 2.905382936", \
            "25.13375045, 23.72867048, 21.24823902, 17.65244862, 13.17836505, 8.773208096, 7.177251279", \
            "31.78087437, 30.24865276, 27.47667786, 23.41443674, 18.4232828, 13.68126053, 11.90340215", \
            "37.8731247, 36.23022296, 33.25194684, 28.52657732, 22.66828093, 17.17908863, 14.64641973" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.715813755, 2.391438995, -0.19, -5.971538894, -15.3531287, -28.22175287, -43.56299343", \
            "5.575718794, 4.094419678, 1.531559643, -3.905, -13.10008318, -25.60687958, -40.96176715", \
            "9.080010935, 7.584560046, 5.079606167, -0.19, -9.063230801, -21.35394153, -36.27314999", \
            "16.18866999, 14.66544158, 11.9004287, 6.799419759, -1.804938291, -14, -28.59662556", \
            "30.75582431, 29.22492003, 26.16012376, 20.72086173, 12.095, 0, -14.88270157", \
            "57.40165574, 55.76159803, 52.56872688, 46.57275109, 37.53140118, 25.20107309, 9.5200757", \
            "102.4794789, 100.8418786, 97.49851505, 91.05887437, 81.21419939, 68.26562428, 52.21584752" \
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
            "-4.095, -2.905, -0.9440517271, 1.584630467, 4.700904947, 7.624048627, 8", \
            "-5.322715395, -4.292691906, -2.266579657, 0.3583936015, 3.486220824, 6.444209137, 6.905", \
            "-7.405, -6.344519114, -4.447100862, -1.739963469, 1.598320085, 4.698688983, 5.123883573", \
            "-10.42224737, -9.215166347, -7.41793124, -4.734595361, -1.417777198, 1.81, 2.404264629", \
            "-14.41110889, -13.12830186, -11.11629764, -8.37908432, -5, -1.64938462, -0.905", \
            "-18.74688326, -17.32644529, -15.13724517, -12.095, -8.599432065, -5.15451602, -4.339063084", \
            "-20.33508083, -19.01598576, -16.59805147, -13.34919996, -9.529985231, -5.905, -4.902813612" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.31132557, 14.77677194, 17.79807128, 23.58952674, 32.23128692, 43.57277359, 56.62671452", \
            "10.79651287, 12.26319844, 15.31391911, 21.18088455, 29.87530843, 41.29282111, 54.50012911", \
            "5.650029514, 7.191804878, 10.15520629, 16.37709197, 25.41984121, 37.13173784, 50.52889901", \
            "-1.916324118, -0.5200158479, 2.3694582, 8.386030188, 17.65047503, 29.72754523, 43.64924687", \
            "-13.76113286, -12.41118873, -9.80972166, -4.171827834, 5.306700324, 17.80744228, 32.0989198", \
            "-34.52790459, -33.15375072, -30.54272608, -25.30094046, -16, -2.597217163, 13.0383105", \
            "-68.92013561, -67.50768503, -64.7780242, -59.81288568, -51.59403342, -38.67472995, -20.8012993" \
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
        timing_type : rising_edge;
        cell_rise (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "88.05994727, 95.22519803, 106.4841276, 124.605857, 154.2695367, 208.508284, 314.0690509", \
            "89.56435685, 96.72928585, 107.9880761, 126.1096664, 155.7732134, 210.0115316, 315.5719236", \
            "92.55733398, 99.72211115, 110.9806728, 129.1026163, 158.7664663, 213.0045677, 318.5649805", \
            "98.26054298, 105.4254271, 116.6838314, 134.8059454, 164.4697733, 218.7077042, 324.2678753", \
            "107.1627104, 114.3279108, 125.5863543, 143.7090947, 173.3727171, 227.6099007, 333.1701026", \
            "119.0151059, 126.1812854, 137.4402488, 155.5640505, 185.2279815, 239.4643512, 345.024611", \
            "133.3147906, 140.4819158, 151.7379674, 169.8639712, 199.527659, 253.7590721, 359.3190555" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "31.09240459, 39.71340716, 54.74259024, 81.20281649, 132.3862513, 235.6957236, 446.2224433", \
            "31.10904841, 39.71983851, 54.75466496, 81.20577337, 132.3878383, 235.6958055, 446.2230201", \
            "31.09494121, 39.72203437, 54.75250301, 81.2026003, 132.3896836, 235.696282, 446.223666", \
            "31.10803144, 39.71891937, 54.7547765, 81.20409208, 132.3879651, 235.6961921, 446.2232978", \
            "31.10602053, 39.72319379, 54.75581463, 81.20402525, 132.3895381, 235.6974106, 446.2238755", \
            "31.09920733, 39.72712416, 54.757413, 81.20675456, 132.3930334, 235.6997894, 446.2248167", \
            "31.12873905, 39.73208975, 54.76515124, 81.21009812, 132.3877595, 235.6974802, 446.2197703" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "93.7086066, 101.2370844, 112.3729129, 127.4200461, 148.0903199, 180.4986908, 236.7933901", \
            "95.25174785, 102.780456, 113.9154596, 128.9627054, 149.633642, 182.0435671, 238.3363726", \
            "98.35580162, 105.8837055, 117.0189341, 132.0666222, 152.7374705, 185.1478343, 241.4408164", \
            "104.3866193, 111.9134583, 123.0477489, 138.0966906, 158.7699569, 191.1813565, 247.4744568", \
            "113.6208711, 121.1460213, 132.2780222, 147.3281863, 168.0034303, 200.4156587, 256.7104148", \
            "125.9244999, 133.446333, 144.5734803, 159.6237628, 180.301446, 212.7161131, 269.0109887", \
            "140.7089608, 148.2446425, 159.3891504, 174.4631747, 195.1613832, 227.5928591, 283.8912077" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "40.69012933, 47.30231188, 56.4581432, 70.19564533, 94.95286541, 143.4872861, 244.4201655", \
            "40.69859743, 47.31091022, 56.46705822, 70.20333023, 94.95880869, 143.4938751, 244.4208279", \
            "40.70443967, 47.31374094, 56.47135986, 70.20773145, 94.96051084, 143.4936668, 244.4216317", \
            "40.72046677, 47.33041369, 56.47959958, 70.21018138, 94.95735409, 143.4948529, 244.4213745", \
            "40.7331858, 47.33390677, 56.48921133, 70.22245527, 94.96555542, 143.4945874, 244.4225152", \
            "40.73619058, 47.33913494, 56.49637457, 70.22710601, 94.9703683, 143.4977679, 244.4226804", \
            "40.81969176, 47.44569015, 56.62876366, 70.36726377, 95.08614041, 143.5776013, 244.4709194" \
          );
        }
      }
    }
  }
}

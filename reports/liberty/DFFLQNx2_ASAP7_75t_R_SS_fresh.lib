/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner SS, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DFFLQNx2_ASAP7_75t_R_SS_fresh) {
  comment : "mural: cell=DFFLQNx2_ASAP7_75t_R corner=SS scenario=fresh dvth_mv=0";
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
      capacitance : 0.4452133294;
      rise_capacitance : 0.4451818927;
      fall_capacitance : 0.4452133294;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("30.715, 31.78385571, 35, 44.8275, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("74.25, 74.0625, 73.75, 74, 85.8125, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5174063145;
      rise_capacitance : 0.5174063145;
      fall_capacitance : 0.5138505756;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-5.652321364, -7.252752392, -10.50657009, -17.12366826, -29.61099456, -48, -70.88224419", \
            "-4.115342988, -5.639616101, -8.85219526, -15.48662938, -27.89723908, -46.34675224, -69.2044497", \
            "-1.610050677, -3.170196231, -6.315692336, -12.81123424, -25.17410888, -43.61664776, -66.6676222", \
            "2.924577761, 1.390787575, -1.69533291, -8.25823886, -20.66458944, -39.3316765, -62.66628101", \
            "11.3380505, 9.780515734, 6.618245722, 0.095, -12.76621727, -32.16884415, -56.51923664", \
            "24.33414965, 22.73365827, 19.57648102, 12.99225071, 0.095, -20.47357721, -46.81594405", \
            "43.60016422, 42.05717176, 38.71780637, 32.1793982, 19.5728393, -1.103944154, -29.42051768" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.5450911, 13.43312782, 11.49607039, 8, 2.196914662, -5.547068511, -15.17277014", \
            "15.80187657, 14.60181467, 12.67958322, 9.222927049, 3.472906721, -4.37072767, -14.09536555", \
            "17.80759227, 16.66356816, 14.68574259, 11.15451288, 5.60746845, -2.320297584, -12.20490844", \
            "21.80313841, 20.52544205, 18.35587473, 14.63353096, 9.03733529, 1.094433335, -8.905", \
            "28.27786175, 26.91747006, 24.45283769, 20.095, 13.78752052, 5.794538331, -4.095", \
            "37.13253755, 35.67053746, 32.78046269, 27.61699471, 20.15568586, 11.16730977, 0.9288790843", \
            "49.25451216, 47.67486527, 44.51334335, 38.51519852, 29.8090602, 19.31587335, 7.796219474" \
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
            "19.31887818, 20.71555545, 23.62958022, 29.71204381, 41.20420833, 57.61727888, 78.76866378", \
            "17.51079598, 18.96952311, 21.93175722, 27.88513632, 39.46559909, 56, 77.18852563", \
            "14.61954876, 16, 18.99855999, 25.02127246, 36.71944731, 53.41235016, 74.67282682", \
            "10.84312792, 12.22047103, 15.1249181, 21.11802658, 32.86319957, 49.75865514, 71.16871725", \
            "5.908102401, 7.283812546, 10.16771822, 16.24358104, 28.08157858, 45.13824512, 66.89911584", \
            "-2.201334924, -0.8332480623, 2.129771523, 8.429817276, 21.17858513, 39.42770328, 61.84088525", \
            "-15.6271551, -14.29535364, -11.40291903, -5.070558105, 8.732733244, 29.51012075, 54.64439523" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.166149993, -5.124221147, -2.720470361, 1.248833889, 6.644115725, 13.1510299, 21.46383961", \
            "-7.354940287, -6.288210296, -4, 0, 5.489289017, 12, 20.32848221", \
            "-9.338134275, -8.306280597, -6.137493212, -2.15776633, 3.418054336, 10.08223001, 18.595", \
            "-12.7671802, -11.63874749, -9.432308182, -5.495804632, 0.095, 6.855640094, 15.5", \
            "-16.95253081, -15.7494986, -13.36795737, -9.2435397, -3.7415347, 2.618050135, 11", \
            "-22.06007853, -20.86935649, -18.28764702, -13.66753664, -7.582211273, -1.081219233, 6.888704878", \
            "-29.09702772, -27.878929, -25.19975189, -20.28880834, -13.6653223, -6.765300958, 1.586645782" \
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
            "87.55169995, 97.16198061, 112.1236469, 135.9038169, 176.9009411, 254.8102448, 409.0217546", \
            "89.01320519, 98.62404845, 113.5855356, 137.3669294, 178.3644045, 256.2718992, 410.4826023", \
            "92.03518904, 101.6455631, 116.6065105, 140.3884589, 181.3849114, 259.2934348, 413.5052675", \
            "98.21873181, 107.8290251, 122.7900619, 146.5719669, 187.5701476, 265.4782574, 419.6900977", \
            "110.3251824, 119.9372713, 134.8972021, 158.6805841, 199.6810902, 277.5905873, 431.8029408", \
            "129.9463236, 139.5404766, 154.4806758, 178.2562049, 219.2594911, 297.1753766, 451.391661", \
            "156.5588605, 166.1521977, 181.0842391, 204.8667695, 245.8893411, 323.8126676, 478.0343402" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "35.93150918, 48.15703733, 69.17986589, 108.8679502, 189.0827697, 353.5706, 688.8751617", \
            "35.94072223, 48.17037581, 69.19057127, 108.8709875, 189.0871161, 353.5668708, 688.8729021", \
            "35.93652509, 48.16557944, 69.18761802, 108.8744103, 189.086403, 353.5673947, 688.8725728", \
            "35.95692219, 48.16319106, 69.18628473, 108.8775928, 189.0863284, 353.5674094, 688.8727208", \
            "35.9762934, 48.18546939, 69.20600721, 108.8905689, 189.0934716, 353.570121, 688.8730575", \
            "36.0067628, 48.21878528, 69.23310379, 108.8973074, 189.0939342, 353.5693517, 688.8731777", \
            "36.34317483, 48.51233993, 69.46480814, 109.0639577, 189.1900311, 353.6180526, 688.8888226" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "103.3586902, 113.5983688, 129.3786935, 151.8950454, 187.6924621, 251.2416494, 373.2589142", \
            "104.8104725, 115.0497857, 130.8299321, 153.3462372, 189.142776, 252.6907694, 374.7082747", \
            "107.8244392, 118.0641525, 133.8435457, 156.3604592, 192.1568394, 255.7050475, 377.7225152", \
            "114.0106012, 124.2500288, 140.0289144, 162.546516, 198.342749, 261.890751, 383.9083029", \
            "126.0767329, 136.3159982, 152.0947627, 174.6122506, 210.4083974, 273.9569219, 395.9750518", \
            "145.1982687, 155.4375068, 171.2177068, 193.7379422, 229.5366515, 293.0874633, 415.1069829", \
            "170.389692, 180.6179971, 196.3950779, 218.9097266, 254.7058599, 318.257016, 440.278571" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "41.17816079, 52.03782938, 68.64174872, 97.86304759, 154.1305852, 269.369183, 507.6024623", \
            "41.18687524, 52.04610515, 68.65020071, 97.8643335, 154.1320866, 269.3703882, 507.598131", \
            "41.17972576, 52.0513253, 68.64772436, 97.8679732, 154.1304981, 269.369851, 507.5981741", \
            "41.19283028, 52.04734013, 68.64957624, 97.87006655, 154.1346992, 269.3696958, 507.5979029", \
            "41.19215608, 52.04942966, 68.64846754, 97.87063303, 154.1355317, 269.3698978, 507.5980244", \
            "41.17904732, 52.04984059, 68.65311864, 97.87756082, 154.1416164, 269.3743001, 507.5991802", \
            "41.1293881, 52.02068151, 68.63130101, 97.85931, 154.1298356, 269.3588222, 507.5933565" \
          );
        }
      }
    }
  }
}

/* Written by mural from its own ngspice runs: /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_10y */
/* NBTI dVth on every pMOS gate: 144.020561 mV */
library (mural_TT_wc_10y) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=wc_10y dvth_mv=144.020561 plant=none";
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
  lu_table_template (delay_template_7x7_803b9606) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_53d8ebfe) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_7x7_d36d3e24) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
      capacitance : 0.5890931197;
      rise_capacitance : 0.5890263997;
      fall_capacitance : 0.5890931197;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 46.08;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.43589392, 16.98289002, 27.82188163, 49.28856693, 92.08053798, 177.583958, 348.5473593", \
            "13.35443861, 18.93058747, 29.83412121, 51.36263035, 94.19681525, 179.7246711, 350.7015241", \
            "17.49010036, 23.03449361, 33.96970988, 55.56709168, 98.46556175, 184.0368828, 355.0389496", \
            "26.04298084, 31.52200775, 42.41844572, 64.04475702, 107.0131193, 192.649503, 363.6951764", \
            "41.74722856, 48.69992522, 59.61076946, 81.19350529, 124.1898147, 209.8964868, 381.0071596", \
            "67.73304842, 78.73637249, 93.7616473, 115.7931554, 158.746394, 244.4790106, 415.6590078", \
            "110.8398199, 128.5321181, 152.3699484, 183.751005, 228.1597221, 313.8546446, 485.0571023" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.78661446, 25.53123429, 47.018532, 89.99778534, 175.9553048, 347.8717833, 691.7047704", \
            "14.81320128, 25.54569762, 47.02327794, 90.0004591, 175.956676, 347.8723155, 691.7052532", \
            "15.0727721, 25.5437941, 47.02066325, 90.00010421, 175.9567058, 347.8723695, 691.7053221", \
            "17.32488173, 26.81688978, 47.24469216, 89.99994395, 175.9567539, 347.8723899, 691.7053702", \
            "24.43912741, 32.34516813, 50.65779926, 90.89435321, 175.9566697, 347.8720838, 691.7051246", \
            "39.11243167, 47.59716045, 62.75372898, 98.57879127, 178.304946, 347.8723255, 691.7053676", \
            "63.63395434, 76.05217166, 93.84507211, 123.814571, 194.5616077, 353.2091045, 691.705034" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.062968706, 8.545822758, 13.47091873, 23.29290009, 42.92207905, 82.17089714, 160.6636923", \
            "7.602752842, 10.10573461, 15.04015446, 24.86932471, 44.50206016, 83.7526731, 162.2472344", \
            "10.3910753, 13.22415201, 18.18753327, 28.03075799, 47.67385738, 86.92964477, 165.4267917", \
            "14.20071816, 18.37111076, 24.43539082, 34.34628488, 54.00751162, 93.27347971, 171.7758176", \
            "18.98975233, 25.28939929, 34.20405434, 46.76987811, 66.66100238, 105.9538529, 184.4679599", \
            "23.98837412, 33.74776296, 47.27361174, 65.79448124, 91.41523877, 131.2872436, 209.8442173", \
            "26.48843246, 41.93822688, 62.97513496, 91.12702828, 128.9298347, 180.6895373, 260.5411313" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.89883218, 11.87225416, 21.81098656, 41.70305424, 81.49612659, 161.07861, 320.2463768", \
            "7.401024916, 12.10754279, 21.82784315, 41.7098761, 81.49694174, 161.0786352, 320.2467499", \
            "9.271246945, 13.50035191, 22.63035091, 41.83742278, 81.49786397, 161.0792589, 320.2465283", \
            "13.46095124, 17.67706594, 25.85477219, 43.77130317, 81.90864577, 161.0800894, 320.2459093", \
            "20.42665306, 25.87199045, 34.67846858, 50.74833658, 86.16516478, 162.0752774, 320.2468924", \
            "32.4651023, 39.70979864, 50.94378029, 68.67687649, 100.6266141, 170.9977475, 322.4256062", \
            "53.13520924, 63.34635149, 78.44609289, 101.2350357, 136.7673608, 200.4405671, 340.6852732" \
          );
        }
      }
    }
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
      capacitance : 0.5141206799;
      rise_capacitance : 0.5141183093;
      fall_capacitance : 0.5141206799;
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
            "23.84431409, 29.76709878, 40.87952282, 62.52367385, 105.4508202, 191.1105064, 362.3313647", \
            "25.3748036, 31.29144623, 42.410443, 64.06289551, 106.9936605, 192.6536036, 363.8739089", \
            "28.41901762, 34.31569567, 45.44574991, 67.12742257, 110.0813442, 195.7532736, 366.9785871", \
            "34.29668458, 40.17866296, 51.31774467, 73.04141267, 116.0410981, 201.7428142, 372.9839141", \
            "43.32937278, 49.32963614, 60.51025966, 82.2343658, 125.268184, 211.0068433, 382.2718487", \
            "55.304831, 61.36575873, 72.62181046, 94.5173767, 137.5711501, 223.2927451, 394.5626553", \
            "69.57979542, 75.83279112, 87.11398785, 108.8845265, 152.0205166, 237.8742012, 409.0570538" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.75664385, 27.36257326, 48.71678034, 91.7097167, 177.9603797, 350.589502, 695.8824193", \
            "16.78136891, 27.37460103, 48.72540709, 91.710884, 177.9616573, 350.589324, 695.8828048", \
            "16.77817851, 27.38389891, 48.72751433, 91.71279607, 177.9608837, 350.5898118, 695.8827182", \
            "16.89870797, 27.44053096, 48.75086375, 91.71375239, 177.9623686, 350.5902843, 695.8826721", \
            "17.82215189, 28.14712982, 49.21254215, 91.95522808, 177.9922294, 350.5905588, 695.8824394", \
            "19.30332623, 29.41756418, 50.27440445, 92.67207987, 178.5159667, 350.8546008, 695.8832437", \
            "22.40546975, 31.87724424, 51.95603344, 93.85488035, 179.3372257, 351.4492878, 696.3698351" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "27.86649717, 31.48256858, 37.3618468, 47.75760414, 67.63775237, 107.0633631, 185.8138456", \
            "29.74637322, 33.3611286, 39.24325289, 49.6394295, 69.51919094, 108.9439485, 187.6938759", \
            "33.77890898, 37.39027659, 43.27313139, 53.67253631, 73.55331557, 112.9779446, 191.7281701", \
            "42.19009744, 45.79780524, 51.68471489, 62.09214563, 81.97894107, 121.4070578, 200.1587958", \
            "59.31676662, 62.92949017, 68.82893319, 79.25024058, 99.14952412, 138.5859309, 217.3421711", \
            "91.21148677, 95.14443516, 101.2772976, 111.753312, 131.6179846, 171.0261654, 249.7685302", \
            "144.0418953, 148.8568913, 155.8941689, 166.9780494, 186.9494411, 226.2101757, 304.7938824" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.34346019, 17.18021617, 26.6408689, 45.83074214, 85.17151858, 165.1845782, 326.3177131", \
            "12.38485172, 17.21935989, 26.65192453, 45.84367827, 85.17777246, 165.1856226, 326.3183532", \
            "12.37626338, 17.22335301, 26.65507701, 45.84079304, 85.17648684, 165.1864652, 326.3177965", \
            "12.41382141, 17.24696639, 26.67474828, 45.84314587, 85.17674387, 165.1866729, 326.317531", \
            "12.57010698, 17.36352576, 26.73327082, 45.87586979, 85.18705074, 165.1880709, 326.318259", \
            "15.25268053, 19.60235129, 28.36220524, 46.82591258, 85.60267034, 165.2827839, 326.3257087", \
            "21.26658519, 25.44975163, 33.55374566, 50.70164307, 87.89817797, 166.2688343, 326.5988404" \
          );
        }
      }
    }
  }
  cell (NAND2xp33_ASAP7_75t_R) {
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
      capacitance : 0.3237474922;
      rise_capacitance : 0.3237474922;
      fall_capacitance : 0.3188363028;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3457980995;
      rise_capacitance : 0.3457598739;
      fall_capacitance : 0.3457980995;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 23.04;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.04789256, 28.21349246, 44.35823105, 76.47592373, 140.5854835, 268.7268407, 524.9661628", \
            "21.9291216, 30.15380922, 46.36649673, 78.54028866, 142.6883676, 270.8522795, 527.1042013", \
            "25.97391197, 34.22050465, 50.49579054, 82.74615408, 146.9567771, 275.1610683, 531.4359641", \
            "34.41947994, 42.62613092, 58.90588049, 91.21731452, 155.5079353, 283.7769827, 540.0929533", \
            "51.66383666, 59.81419358, 76.03143911, 108.3309478, 172.6794447, 301.0296295, 557.410901", \
            "83.36924349, 94.01248974, 110.6565622, 142.8826382, 207.2064104, 335.6096302, 592.0711231", \
            "136.0912464, 152.8500732, 177.3842694, 212.3459673, 276.5983003, 404.9653923, 661.4719947" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.03670212, 44.15383825, 76.37182328, 140.7625606, 269.4820337, 526.8437443, 1041.481834", \
            "28.04020581, 44.16144747, 76.3718531, 140.7634501, 269.4824834, 526.8439085, 1041.481658", \
            "28.04644832, 44.16273167, 76.37107935, 140.7634268, 269.4825038, 526.8437602, 1041.481622", \
            "28.84710896, 44.34612266, 76.37255434, 140.7634422, 269.4825007, 526.8436378, 1041.481504", \
            "33.61115424, 47.64601166, 77.63122605, 140.7650268, 269.4822742, 526.8440987, 1041.481456", \
            "47.76188087, 59.55461078, 86.1260328, 144.6478386, 269.6222221, 526.8438889, 1041.481524", \
            "75.80105548, 89.74537431, 112.5129005, 163.6361728, 278.912914, 527.4057132, 1041.481519" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.349680082, 11.60388745, 18.09821582, 31.07299017, 57.01618396, 108.8986467, 212.6614914", \
            "9.596637814, 12.85691252, 19.35638782, 32.33428187, 58.27898586, 110.1621876, 213.9254114", \
            "11.83511395, 15.17507389, 21.6875478, 34.67443188, 60.62444892, 112.5105558, 216.2752855", \
            "15.23722521, 19.27053346, 26.25162004, 39.27029844, 65.23752105, 117.1325704, 220.9019597", \
            "19.93918327, 25.36395952, 33.99981003, 48.32982848, 74.40775157, 126.3371937, 230.1234197", \
            "25.00165962, 33.14660763, 45.2239088, 63.33731423, 92.43123805, 144.6703317, 248.5255023", \
            "27.33738337, 40.30614545, 58.8107836, 84.65624215, 121.9277291, 180.6221621, 285.1878084" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89004899, 17.6011431, 31.02192545, 57.87649138, 111.5872181, 219.0111128, 433.8602755", \
            "11.07869656, 17.64300758, 31.0293396, 57.87873504, 111.5882008, 219.0124043, 433.8605367", \
            "11.97755135, 18.34974335, 31.39084488, 57.90588318, 111.5875117, 219.0123888, 433.8604828", \
            "14.77003791, 20.71204241, 33.11108525, 58.8991952, 111.7601607, 219.0122141, 433.8603231", \
            "20.14266363, 26.71773328, 38.68622911, 62.91111625, 113.9837718, 219.4470494, 433.8597912", \
            "30.2369172, 37.96573517, 51.21054986, 75.04221096, 122.7037984, 224.2140725, 434.8186314", \
            "48.75148447, 58.58796145, 74.38491952, 100.7671002, 147.9424096, 242.4303176, 444.7203458" \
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
            "18.39480977, 26.84366504, 43.19486371, 75.43555394, 139.611579, 267.7877475, 524.0455274", \
            "19.99560122, 28.53724725, 45.04204401, 77.42018486, 141.6875977, 269.916627, 526.2027271", \
            "23.77524094, 32.28679085, 48.89489581, 81.44258448, 145.8553327, 274.1787485, 530.5185681", \
            "32.05417111, 40.41384114, 56.9688978, 89.62301011, 154.2132717, 282.6854193, 539.1206577", \
            "49.1614973, 57.43173437, 73.80479454, 106.3876477, 171.0865109, 299.7395046, 556.324979", \
            "79.13385016, 90.97979482, 108.2563603, 140.6432302, 205.2572984, 334.017131, 590.7840412", \
            "128.9710271, 147.7323975, 173.9600177, 209.9297475, 274.3502385, 403.0127091, 659.8801031" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.68827117, 40.76334974, 72.91943258, 137.235826, 265.8717898, 523.1428327, 1037.686209", \
            "24.68268143, 40.76429022, 72.92234432, 137.23855, 265.8725019, 523.143273, 1037.685452", \
            "24.69835124, 40.76969925, 72.92337343, 137.2378266, 265.8722831, 523.1432577, 1037.685476", \
            "25.62419973, 40.94035356, 72.92024207, 137.2368902, 265.8717405, 523.1432493, 1037.685489", \
            "30.95115664, 44.53025053, 74.1966576, 137.2384358, 265.87169, 523.1431726, 1037.68542", \
            "46.05026104, 57.14540025, 83.05867027, 141.1552351, 265.9828142, 523.1428984, 1037.68534", \
            "73.57634958, 87.86992819, 110.2487755, 160.5728041, 275.349071, 523.6707296, 1037.685413" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.264195321, 11.53743319, 18.0445631, 31.02643928, 56.9735736, 108.8580022, 212.6218722", \
            "9.681456076, 12.97638251, 19.49491396, 32.48524205, 58.43678311, 110.323391, 214.0883961", \
            "12.54904003, 15.87231244, 22.41461002, 35.41958639, 61.37975256, 113.2712388, 217.038725", \
            "16.64749508, 21.23517181, 28.25732928, 41.28750723, 67.26202313, 119.1617977, 222.9338038", \
            "21.66476017, 28.44111039, 38.41627019, 53.0222615, 79.03434256, 130.946523, 234.7246638", \
            "26.59262478, 36.8602561, 51.68113405, 72.64043947, 102.5448782, 154.5257442, 258.3136145", \
            "28.27749201, 44.16934979, 66.73185702, 97.94375253, 141.0079025, 201.5862719, 305.5089296" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89243296, 17.60150204, 31.02063761, 57.87589877, 111.5869384, 219.011007, 433.8602402", \
            "11.08646585, 17.60797842, 31.02469124, 57.88072664, 111.5882766, 219.0123053, 433.860415", \
            "12.59039619, 18.66413455, 31.42589568, 57.87628621, 111.589529, 219.0122168, 433.8605081", \
            "17.03975614, 22.37820851, 34.12625652, 59.18438534, 111.6505319, 219.0121194, 433.8602665", \
            "23.99918178, 30.86998049, 42.30385962, 65.28796363, 114.8045844, 219.2638984, 433.8605235", \
            "36.47978992, 45.0233014, 59.06137766, 82.3210417, 127.7694908, 226.1138989, 434.5072321", \
            "58.13017042, 69.54013875, 87.38107849, 115.7586875, 162.4263129, 252.8122691, 448.7705825" \
          );
        }
      }
    }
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
      capacitance : 0.3059259372;
      rise_capacitance : 0.3058553087;
      fall_capacitance : 0.3059259372;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3391276761;
      rise_capacitance : 0.3391166481;
      fall_capacitance : 0.3391276761;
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
            "19.54509799, 28.29206903, 45.6558232, 80.27444401, 149.4401412, 287.7297575, 564.2863388", \
            "21.56883835, 30.35993695, 47.77108263, 82.42848748, 151.6184202, 289.9218196, 566.4858383", \
            "25.55116614, 34.35942378, 51.81866036, 86.52944887, 155.7603312, 294.0891292, 570.6673859", \
            "33.15422668, 41.9373626, 59.40852086, 94.16922675, 163.4566625, 301.8278992, 578.4319993", \
            "47.91959262, 56.83890814, 74.29279345, 109.0705667, 178.4140048, 316.8459589, 593.4944438", \
            "73.77585365, 85.17733805, 103.9861046, 138.8003648, 208.1864423, 346.6884294, 623.4052246", \
            "117.5590438, 133.8903042, 158.9341884, 198.1579603, 267.7481142, 406.3511387, 683.1665263" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.92483587, 42.31976003, 75.10708806, 140.6824019, 271.8329873, 534.1337872, 1058.73611", \
            "25.92686631, 42.32612356, 75.11179643, 140.6831743, 271.8345244, 534.1344826, 1058.736159", \
            "25.93315059, 42.31957777, 75.11148696, 140.6844215, 271.8344994, 534.13456, 1058.736254", \
            "26.40618922, 42.44482621, 75.11183111, 140.6832768, 271.8344446, 534.13423, 1058.736327", \
            "29.43017554, 44.68717632, 76.14320122, 140.7195185, 271.8344955, 534.1341918, 1058.736386", \
            "38.81628121, 53.013381, 82.30871031, 144.0204773, 272.2335301, 534.134491, 1058.7363", \
            "57.539894, 73.95583684, 102.1036832, 158.5615552, 280.1789845, 535.3697932, 1058.736256" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.570343264, 13.31552405, 20.73011005, 35.48587549, 64.93639271, 123.7887958, 241.4556309", \
            "11.10453375, 14.86054471, 22.28571684, 37.04774666, 66.50193129, 125.3564159, 243.0241835", \
            "14.20022798, 17.98282153, 25.42800471, 40.20378692, 69.66680458, 128.5260489, 246.1963377", \
            "19.67917524, 24.16869209, 31.71675411, 46.51846148, 75.99828165, 134.8668775, 252.5422014", \
            "27.24075343, 33.79995089, 43.75093199, 59.14288553, 88.66111968, 147.5491971, 265.2350878", \
            "36.8003061, 46.68189054, 61.38363735, 82.60299724, 113.9538202, 172.909592, 290.619711", \
            "46.94866321, 62.18883951, 84.5283347, 116.0650743, 160.091323, 223.5358279, 341.3727757" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.47581195, 19.89806853, 34.76281996, 64.5065622, 123.9916968, 242.9472822, 480.8312432", \
            "12.62716458, 19.9070874, 34.76202643, 64.51026958, 123.9933592, 242.9475278, 480.8316951", \
            "13.78570935, 20.65683961, 34.96662017, 64.51179309, 123.9938606, 242.9471357, 480.8317354", \
            "17.61621824, 23.85085188, 37.14444326, 65.29909141, 123.9965396, 242.9477146, 480.8317014", \
            "25.62102732, 32.44140831, 44.49318093, 70.39337951, 126.0683145, 242.9530344, 480.8312127", \
            "39.06663317, 47.93478877, 62.14262118, 86.12352655, 137.0896998, 247.6669003, 480.8691323", \
            "61.81758601, 73.99416386, 92.70354663, 121.7248239, 169.5869531, 270.5625975, 490.8828069" \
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
            "19.46423395, 28.38033612, 45.86462177, 80.55660206, 149.7624603, 288.0732309, 564.640597", \
            "20.98357989, 29.99873101, 47.59725986, 82.3794834, 151.6421147, 289.984804, 566.5691977", \
            "24.46089004, 33.50318227, 51.2080335, 86.1139279, 155.4715766, 293.8727497, 570.4897488", \
            "31.99620939, 40.95356314, 58.66724974, 93.67979568, 163.1645224, 301.6616458, 578.337356", \
            "47.43313685, 56.47891039, 74.06459442, 109.0639884, 178.6497293, 317.272835, 594.043645", \
            "73.52294315, 86.41992918, 105.5409942, 140.3538553, 209.8935558, 348.6034875, 625.4935764", \
            "116.0413628, 135.6130122, 163.8141421, 203.7099501, 272.9673648, 411.5703481, 688.5166141" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.92263847, 42.32089564, 75.10803731, 140.6830416, 271.8329137, 534.1339782, 1058.736161", \
            "25.93781966, 42.32113257, 75.11157586, 140.6837557, 271.8345108, 534.134397, 1058.736198", \
            "25.93569619, 42.32386121, 75.1107349, 140.6849804, 271.8337839, 534.1345823, 1058.736429", \
            "27.11345611, 42.6389171, 75.11112439, 140.6850901, 271.8343665, 534.1344938, 1058.736221", \
            "32.85482436, 46.67751715, 76.81133832, 140.7058371, 271.8339602, 534.1345, 1058.736388", \
            "47.85454024, 59.98866116, 86.43211595, 145.5099391, 272.1981651, 534.1345489, 1058.736382", \
            "73.42394135, 89.44434553, 114.7929153, 166.3215057, 283.1153945, 535.2844348, 1058.7364" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.310551201, 13.05479404, 20.4529558, 35.1851793, 64.61027892, 123.4390108, 241.0853273", \
            "10.80236379, 14.58514258, 22.01070844, 36.76117334, 66.19844483, 125.0332178, 242.6825588", \
            "13.83277323, 17.65674912, 25.12333363, 39.9080466, 69.36544564, 128.2116126, 245.8670072", \
            "18.93547271, 23.72798929, 31.35250465, 46.18754699, 75.68008298, 134.5474587, 252.2145819", \
            "25.74578691, 32.80785257, 43.18146258, 58.74496055, 88.30316353, 147.2095752, 264.8985983", \
            "34.08893541, 44.78205441, 60.18921855, 81.93345448, 113.5244138, 172.5260493, 290.260336", \
            "42.26508376, 58.83429203, 82.31565607, 114.7265703, 159.3537337, 223.0816345, 340.9697548" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46832296, 18.89325695, 33.75407135, 63.48295708, 122.9436627, 241.8680273, 479.7189068", \
            "11.46566155, 18.89360299, 33.76026418, 63.48421288, 122.9456106, 241.8686668, 479.716901", \
            "12.6807033, 19.53437728, 33.89023273, 63.48239256, 122.9451265, 241.8686865, 479.7167603", \
            "16.75517844, 22.7497775, 35.986168, 64.17931929, 122.9435701, 241.8685203, 479.7171685", \
            "24.77115994, 31.57967758, 43.38500239, 69.20568529, 124.9139394, 241.8672263, 479.7175186", \
            "38.28795682, 47.07036988, 61.2196093, 84.98475044, 135.8516475, 246.4730944, 479.7415656", \
            "61.19160406, 73.24703955, 91.8057837, 120.7423112, 168.4079718, 269.2891998, 489.6505455" \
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
      capacitance : 0.4524026856;
      rise_capacitance : 0.4524026856;
      fall_capacitance : 0.4524026658;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("55.375, 54.8125, 54.0625, 54.1875, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("41, 41.81, 44.98990563, 56.69803046, 86.595, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.517206172;
      rise_capacitance : 0.517206172;
      fall_capacitance : 0.5141953453;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.04399585, 13.29769747, 10.54891394, 6.332683989, 1.244410931, -3.023684223, -4", \
            "16.26319872, 14.49229939, 11.75996678, 7.558069192, 2.468602639, -1.81058933, -2.817155289", \
            "18.38207704, 16.59579647, 13.85649609, 9.735475383, 4.588055647, 0.09805871617, -0.9476239259", \
            "22.40029017, 20.63067115, 17.75206209, 13.54353614, 8.193853638, 3.368985948, 1.930350374", \
            "27.88118467, 26.08438093, 23.10168026, 18.56331254, 12.9782714, 7.826058532, 6", \
            "34.2715122, 32.56067982, 29.4574374, 24.38910377, 18.35259417, 12.67566591, 10.50760177", \
            "40.35898696, 38.62668387, 35.20705448, 29.66258614, 22.60392187, 15.905, 12.94788878" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.168174021, 3.753386204, 1.224090516, -4.293097719, -13.76659683, -26.43677886, -42.31732624", \
            "7.029609881, 5.477160575, 3.002363974, -2.314410242, -11.41283489, -23.84515395, -39.41541839", \
            "10.76215754, 9.17583263, 6.601655435, 1.533237601, -7.232248235, -19.45951424, -34.33240646", \
            "18.02387788, 16.48317356, 13.73652824, 8.709418558, 0.3138607642, -11.7337627, -26.30652252", \
            "33.06382852, 31.46117817, 28.51260795, 23.12425479, 14.69905109, 2.846986678, -11.83695211", \
            "61.57483646, 59.88826093, 56.75525568, 50.82454614, 41.84551345, 29.79550715, 14.62820363", \
            "110.6805561, 108.9693304, 105.7053948, 99.31898821, 89.47019177, 76.71727283, 61.12931022" \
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
            "-4.222825255, -3, -1, 1.52348164, 4.557458051, 7.531133457, 7.792342618", \
            "-5.445467473, -4.350362997, -2.376716604, 0.2956865381, 3.400230414, 6.359058024, 6.65384746", \
            "-7.496958035, -6.439083443, -4.552490733, -1.734046713, 1.508293938, 4.595680382, 4.896715657", \
            "-10.54690817, -9.426619907, -7.544774155, -4.863126048, -1.459461015, 1.767982264, 2.235587963", \
            "-14.5254609, -13.29899452, -11.32174659, -8.578557733, -5.127936251, -1.696234864, -1.123728838", \
            "-18.89261134, -17.5667188, -15.30187455, -12.31336148, -8.818301676, -5.289910741, -4.506374233", \
            "-20.57615203, -19.18574794, -16.87238622, -13.57188114, -9.715503586, -6, -5" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.2768146, 14.75814742, 17.6108192, 23.33017393, 31.6926806, 42.70775788, 55.53212825", \
            "10.55687923, 12.04433079, 14.94687269, 20.65330857, 29.186985, 40.35243273, 53.28552567", \
            "4.753653833, 6.144980975, 9.066070506, 15.14606549, 24.1666355, 35.69221734, 48.9389942", \
            "-3.249072782, -2.060243528, 0.6159220489, 6.27468819, 15.40902956, 27.31677495, 41.12462119", \
            "-16, -14.7806877, -12.38277036, -7.335954679, 1.493771814, 13.72135809, 28.06687616", \
            "-38.60275381, -37.32120775, -34.90561103, -30.24123221, -22.00899188, -9.460159054, 5.934491326", \
            "-76.73060788, -75.40294195, -72.95296953, -68.567365, -61.24287089, -49.84230915, -33.31586987" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      max_capacitance : 46.08;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "73.71329644, 81.77151661, 95.50618654, 118.8384804, 162.3318975, 248.1566446, 419.239952", \
            "75.21749249, 83.27443402, 97.00878629, 120.3420975, 163.8344587, 249.6589021, 420.742244", \
            "78.18792334, 86.24527283, 99.97934897, 123.3128233, 166.8052585, 252.6294069, 423.7125335", \
            "83.86277788, 91.92020395, 105.6546031, 128.9886158, 172.4797957, 258.3032893, 429.3861937", \
            "92.76020791, 100.8190881, 114.5542608, 137.8886623, 181.3780783, 267.1999274, 438.2827998", \
            "104.5448365, 112.6012636, 126.3363143, 149.6724579, 193.1608482, 278.9807911, 450.0634818", \
            "118.6679432, 126.7310316, 140.4687276, 163.8082353, 207.2927367, 293.1080314, 464.1903645" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.56110171, 38.49569339, 59.65025139, 100.7978896, 184.1928339, 353.4903279, 696.0418899", \
            "26.57871185, 38.50145022, 59.65657947, 100.8014869, 184.1950795, 353.4909718, 696.0426629", \
            "26.56804133, 38.50717117, 59.650711, 100.7994057, 184.1943807, 353.4910744, 696.0429889", \
            "26.57655658, 38.50410482, 59.65429183, 100.7988269, 184.1952597, 353.4913819, 696.0428374", \
            "26.5744346, 38.50758674, 59.65311962, 100.7987336, 184.1962735, 353.4918995, 696.0429785", \
            "26.57054444, 38.50420652, 59.64755365, 100.7975601, 184.1973288, 353.4925933, 696.0432096", \
            "26.58951355, 38.52733621, 59.66475008, 100.8008626, 184.2006217, 353.4885112, 696.0375219" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "70.13537848, 77.74384737, 88.85732086, 103.6862399, 126.7387259, 167.651375, 246.6196472", \
            "71.67661773, 79.28298404, 90.39578722, 105.2267544, 128.2804099, 169.1924195, 248.1605393", \
            "74.72579149, 82.33207524, 93.44440718, 108.2763297, 131.3303748, 172.2425686, 251.2109386", \
            "80.64358675, 88.25152062, 99.36684182, 114.1996792, 137.2551194, 178.1679939, 257.1364138", \
            "89.80943904, 97.41830948, 108.5366815, 123.3737171, 146.4317926, 187.3458933, 266.3149125", \
            "102.2272404, 109.8568274, 120.9832729, 135.8264065, 158.8883278, 199.8040028, 278.7733593", \
            "117.1648766, 124.7811808, 135.919754, 150.7851954, 173.8628806, 214.7906132, 293.7643812" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.54019995, 36.00755621, 46.51015435, 64.66937425, 99.94412195, 174.1484298, 329.5968576", \
            "28.56085978, 36.02399319, 46.52484743, 64.67797896, 99.95124724, 174.1529593, 329.5981998", \
            "28.57146248, 36.01975033, 46.53091992, 64.67850156, 99.95375471, 174.1529644, 329.5988459", \
            "28.61364968, 36.07643844, 46.55697054, 64.69572102, 99.9546641, 174.1543075, 329.598861", \
            "28.65611011, 36.11756515, 46.58706334, 64.70997438, 99.95950384, 174.1542709, 329.5994986", \
            "28.80721506, 36.22948578, 46.68910351, 64.76979474, 99.98448872, 174.1637753, 329.6023975", \
            "28.82676646, 36.26818994, 46.7382929, 64.81905225, 100.035989, 174.2008044, 329.6249225" \
          );
        }
      }
    }
  }
}

/* Written by mural from its own ngspice runs: /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_1mo */
/* NBTI dVth on every pMOS gate: 64.847657 mV */
library (mural_TT_wc_1mo) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=wc_1mo dvth_mv=64.8476573 plant=none";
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
      capacitance : 0.6031206333;
      rise_capacitance : 0.6030771241;
      fall_capacitance : 0.6031206333;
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
            "8.247072712, 12.02437907, 19.41360856, 34.05042893, 63.23240343, 121.5414281, 238.1309822", \
            "9.982363946, 13.77113397, 21.20317699, 35.87874802, 65.08810612, 123.4133323, 240.0114466", \
            "13.63728699, 17.40677382, 24.85020187, 39.57164232, 68.82195355, 127.1758754, 243.79072", \
            "20.26249311, 24.82124931, 32.26100469, 47.00085009, 76.29665675, 134.6931192, 251.3366476", \
            "30.42263098, 37.31127197, 47.03371766, 61.97421416, 91.29694558, 149.7410371, 266.4275956", \
            "45.84794557, 56.44769959, 71.22538552, 91.39507117, 121.3997978, 179.8887443, 296.6265535", \
            "69.37600788, 85.51844101, 108.2260311, 138.9460023, 180.0784776, 240.2525996, 357.0707808" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.6756718, 18.38313742, 33.81703945, 64.68775993, 126.4281593, 249.9094945, 496.8733591", \
            "10.8009933, 18.40127344, 33.82497094, 64.68644612, 126.4290767, 249.9106028, 496.8736695", \
            "12.07263613, 19.0540869, 33.91367109, 64.69182789, 126.4294771, 249.9095168, 496.8739453", \
            "16.13406852, 22.19236783, 35.78083078, 65.12039542, 126.4297082, 249.9095572, 496.8739006", \
            "24.61500756, 30.89599092, 42.62713209, 69.38479206, 127.6103346, 249.9097657, 496.8737811", \
            "37.87396286, 46.99229327, 60.3222684, 83.64211802, 136.6871417, 252.6478973, 496.8733664", \
            "58.10625897, 72.12397026, 91.62618145, 119.1003605, 165.7269146, 271.3394017, 502.7438613" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.046056861, 8.552154357, 13.49403054, 23.32599879, 42.96080581, 82.21253383, 160.7068491", \
            "7.555711769, 10.0853384, 15.04533082, 24.89176262, 44.53509515, 83.79145538, 162.2889101", \
            "10.29806671, 13.17259259, 18.16592695, 28.03583406, 47.69669417, 86.9628149, 165.4656166", \
            "14.07241591, 18.2728968, 24.38290319, 34.32658516, 54.01373813, 93.29704286, 171.8094682", \
            "18.9515886, 25.20540893, 34.12518115, 46.72631394, 66.64652035, 105.9630877, 184.4931556", \
            "24.53224426, 33.97224641, 47.31415242, 65.76908885, 91.39387582, 131.2844997, 209.8597917", \
            "29.34962475, 43.61205342, 63.78389994, 91.43735494, 129.0193251, 180.7152423, 260.5617334" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.900346468, 11.87210082, 21.81169586, 41.70288862, 81.49594603, 161.0787939, 320.2462774", \
            "7.425413277, 12.11873263, 21.82785192, 41.70988383, 81.49654626, 161.0783119, 320.2468441", \
            "9.409616764, 13.56385256, 22.64356497, 41.83675726, 81.49764529, 161.0790349, 320.2466687", \
            "13.66926107, 17.82524439, 25.91887483, 43.78560145, 81.90714492, 161.0799983, 320.2460781", \
            "20.56724663, 26.05924894, 34.82340749, 50.81541106, 86.17633441, 162.0729709, 320.2468567", \
            "31.85163596, 39.44403882, 50.91784012, 68.73705671, 100.6617007, 171.0002281, 322.4213858", \
            "49.84961291, 61.07228763, 77.18853059, 100.7137121, 136.6174502, 200.4018102, 340.6674341" \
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
      capacitance : 0.5234790598;
      rise_capacitance : 0.5234703507;
      fall_capacitance : 0.5234790598;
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
            "19.82786412, 24.0077447, 31.67967225, 46.49379214, 75.81807383, 134.3049676, 251.1960047", \
            "21.33314029, 25.50671221, 33.18093927, 47.99995101, 77.32692249, 135.8140859, 252.7051157", \
            "24.36203266, 28.52271371, 36.20029191, 51.03769306, 80.38109092, 138.8772015, 255.7725144", \
            "30.16535116, 34.31726354, 42.00029167, 56.86117451, 86.23220078, 144.7490502, 261.6555693", \
            "38.89618617, 43.1642231, 50.95022534, 65.82143905, 95.1969054, 153.7281611, 270.6463737", \
            "50.66362665, 55.09682479, 62.92014348, 77.85358475, 107.346145, 165.8320545, 282.733105", \
            "65.09209464, 69.96741323, 77.98544563, 92.85975778, 122.2198021, 180.8264475, 297.70162" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.66011132, 20.15948137, 35.37519842, 66.15943994, 128.152594, 252.4278068, 501.0633028", \
            "12.68116815, 20.187281, 35.38115456, 66.1620103, 128.1550614, 252.4285935, 501.0632793", \
            "12.70840548, 20.20462764, 35.39189237, 66.16547749, 128.1544544, 252.4288102, 501.063646", \
            "12.91695979, 20.33821305, 35.45205707, 66.18144163, 128.1576163, 252.4281246, 501.0636644", \
            "14.05406819, 21.28821577, 36.0864758, 66.54234308, 128.3078105, 252.4353589, 501.0636573", \
            "16.21440455, 22.95600457, 37.32130055, 67.36645142, 128.7795595, 252.7541293, 501.1684765", \
            "20.34479291, 26.43136456, 39.79699526, 68.86382361, 129.668132, 253.2380659, 501.5569307" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.83120698, 25.16232299, 30.77370673, 40.99816935, 60.83147936, 100.2574464, 179.0107204", \
            "23.53392296, 26.86384294, 32.47824857, 42.70365358, 62.53751884, 101.9630744, 180.7159508", \
            "27.10911817, 30.43452534, 36.05031941, 46.28384369, 66.1210946, 105.5493278, 184.3033063", \
            "34.45154011, 37.77568818, 43.4011749, 53.64838149, 73.49842418, 112.9348243, 191.6931025", \
            "48.19363274, 51.64677196, 57.33591652, 67.59981324, 87.45238127, 126.8919333, 205.6529857", \
            "69.65296993, 73.55178093, 79.66367114, 90.17134618, 110.0702404, 149.4244719, 228.1408288", \
            "102.0849196, 106.7656546, 113.6831428, 124.6981901, 144.67485, 184.0397671, 262.6428575" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.68657155, 15.52380366, 25.13481972, 44.62740966, 84.33063894, 164.6343068, 325.8983986", \
            "10.73689536, 15.55281456, 25.14139803, 44.63637793, 84.33347076, 164.6359977, 325.8986517", \
            "10.70907326, 15.56697957, 25.15457411, 44.63941897, 84.33306773, 164.6344296, 325.8991989", \
            "10.82698864, 15.61611675, 25.17590133, 44.65134011, 84.33728732, 164.6355072, 325.8991509", \
            "12.04837909, 16.56461443, 25.80273056, 44.97406206, 84.44500667, 164.6552428, 325.8999942", \
            "15.18034326, 19.52114815, 28.25398929, 46.68539849, 85.3883443, 165.0263893, 325.9630193", \
            "20.63341069, 24.83824223, 32.97445203, 50.24140294, 87.65439371, 166.1167386, 326.4387187" \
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
      capacitance : 0.3284190516;
      rise_capacitance : 0.3284190516;
      fall_capacitance : 0.3235290475;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3504771533;
      rise_capacitance : 0.3504410316;
      fall_capacitance : 0.3504771533;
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
            "14.07053763, 19.64192265, 30.65137188, 52.54609401, 96.24468959, 183.5842881, 358.231225", \
            "15.77429275, 21.38396393, 32.43696156, 54.36814216, 98.09120311, 185.4457124, 360.1007809", \
            "19.37034154, 24.98854398, 36.0808745, 58.06149357, 101.8254642, 189.2066627, 363.8768371", \
            "26.79280035, 32.3836208, 43.47322984, 65.49037869, 109.3051854, 196.7280537, 371.4249267", \
            "40.26358474, 47.1949306, 58.45429719, 80.46486892, 124.3131704, 211.7863304, 386.5244076", \
            "61.18059941, 71.59670082, 87.27525458, 110.5994074, 154.4527854, 241.9575798, 416.7431485", \
            "93.58339211, 109.3529893, 133.0557517, 166.8976346, 214.8779373, 302.4278048, 477.2429597" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.08392803, 31.6317296, 54.73255992, 100.9120177, 193.2355707, 377.8310573, 746.9634776", \
            "20.0917248, 31.64167695, 54.73740377, 100.9118182, 193.2359338, 377.8313669, 746.9627593", \
            "20.48833033, 31.70411596, 54.73109207, 100.9141267, 193.2345913, 377.8313693, 746.9628898", \
            "23.18697251, 33.53171158, 55.36884078, 100.9144368, 193.2347222, 377.8313294, 746.96291", \
            "31.20108166, 40.27798418, 60.1192784, 102.9558953, 193.2717127, 377.8311786, 746.9629269", \
            "46.9996199, 57.3539158, 74.96628012, 113.6191113, 198.270828, 378.0284038, 746.9628599", \
            "71.22499061, 86.45874775, 109.1420197, 144.6434693, 220.771261, 388.9594408, 747.5325799" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.364182577, 11.62837517, 18.12935383, 31.10844254, 57.05392441, 108.9376919, 212.7012125", \
            "9.592716476, 12.86793234, 19.37914141, 32.36495513, 58.31426761, 110.1999707, 213.9645125", \
            "11.80488003, 15.16532905, 21.69599602, 34.696416, 60.65491037, 112.545795, 216.3130785", \
            "15.17458787, 19.23268738, 26.23936341, 39.27786841, 65.25935309, 117.1630738, 220.9372723", \
            "19.85727329, 25.30088296, 33.9630333, 48.31901096, 74.41671863, 126.3599786, 230.1545", \
            "25.02388987, 33.13741859, 45.20134663, 63.32211486, 92.43209907, 144.6860258, 248.5520654", \
            "28.21211022, 40.84456661, 59.08539386, 84.77469439, 121.9813256, 180.6573907, 285.2222364" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.88925368, 17.6008941, 31.0225928, 57.87687777, 111.5874121, 219.0112124, 433.8603261", \
            "11.07967901, 17.64171559, 31.02871937, 57.8792343, 111.5878126, 219.0124303, 433.8605585", \
            "11.99792553, 18.35346045, 31.38877387, 57.90458579, 111.587883, 219.0123713, 433.8604811", \
            "14.84198049, 20.7428889, 33.11886688, 58.8970928, 111.7586078, 219.0121556, 433.8602958", \
            "20.25863292, 26.80569755, 38.72987499, 62.9195436, 113.9808061, 219.4448198, 433.8598345", \
            "30.37712286, 38.06757811, 51.27634844, 75.06894592, 122.7040515, 224.2084092, 434.8159991", \
            "48.53626447, 58.33072989, 74.17382548, 100.6491998, 147.8829281, 242.4007237, 444.7069446" \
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
            "12.9674881, 18.71777378, 29.85770654, 51.83004581, 95.56948581, 182.9300845, 357.5880579", \
            "14.4921787, 20.29894768, 31.53664909, 53.59852386, 97.39870969, 184.7940338, 359.4707099", \
            "17.92030161, 23.69974671, 34.99853255, 57.17074229, 101.0660117, 188.5242119, 363.2362969", \
            "25.24838613, 30.92022566, 42.17406907, 64.40831575, 108.4175123, 195.9729359, 370.7478314", \
            "37.70395824, 45.3507958, 56.97198468, 79.15568747, 123.2289641, 210.8993332, 385.7716495", \
            "56.96948077, 68.51612111, 85.19151746, 109.100279, 153.1361685, 240.8707865, 415.856701", \
            "86.85677972, 104.3393272, 129.601197, 164.6619455, 213.3663445, 301.1055674, 476.1549293" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.75463711, 29.28659065, 52.35006055, 98.48206383, 190.7466811, 375.2780266, 744.3407976", \
            "17.7679811, 29.29394073, 52.3484604, 98.48445715, 190.7467933, 375.2784283, 744.340838", \
            "18.1684324, 29.30051425, 52.35341177, 98.48352678, 190.7480846, 375.2785075, 744.3407365", \
            "21.19881822, 31.25889324, 52.9204313, 98.48474948, 190.747626, 375.2783766, 744.3407235", \
            "29.85989035, 38.40701185, 57.85722309, 100.4623571, 190.7557701, 375.2781674, 744.3406941", \
            "45.2975365, 55.94036317, 73.18052395, 111.336571, 195.7178058, 375.4449212, 744.3405744", \
            "68.64930595, 84.50534623, 107.6083321, 142.8627094, 218.4502735, 386.3376755, 744.8740012" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.244562116, 11.54054423, 18.06404855, 31.05581448, 57.00829311, 108.8956236, 212.660936", \
            "9.624313725, 12.95021098, 19.4960622, 32.50415825, 58.46598189, 110.3581384, 214.1260352", \
            "12.44258251, 15.80711001, 22.38596313, 35.42013023, 61.39871071, 113.3005667, 217.0735764", \
            "16.46518281, 21.11002386, 28.19117535, 41.25978774, 67.26349014, 119.1813869, 222.9635152", \
            "21.49706399, 28.27389923, 38.29899783, 52.96357666, 79.01150393, 130.9508945, 234.7458671", \
            "26.84060131, 36.89857044, 51.61292693, 72.56699824, 102.50657, 154.5145394, 258.3243218", \
            "30.41729474, 45.39746576, 67.27864775, 98.11092381, 141.0365054, 201.5917485, 305.5219647" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89294959, 17.60150513, 31.02114548, 57.87627348, 111.5871519, 219.0111229, 433.8603046", \
            "11.10785793, 17.60707511, 31.02465287, 57.88090799, 111.5885821, 219.0122572, 433.8603985", \
            "12.70782833, 18.70901842, 31.43453773, 57.87627798, 111.5893986, 219.0122964, 433.8605622", \
            "17.310161, 22.54254452, 34.19755183, 59.19657887, 111.650435, 219.0120814, 433.8602588", \
            "24.3230598, 31.16006136, 42.48838701, 65.35843384, 114.8171186, 219.2634665, 433.8605463", \
            "36.36197259, 45.095819, 59.22787426, 82.45163682, 127.8204478, 226.1207487, 434.5059377", \
            "55.99307277, 68.13232315, 86.69363012, 115.53873, 162.3929953, 252.8063708, 448.7625353" \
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
      capacitance : 0.3190888735;
      rise_capacitance : 0.3189982709;
      fall_capacitance : 0.3190888735;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3484809749;
      rise_capacitance : 0.3484729218;
      fall_capacitance : 0.3484809749;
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
            "13.38370413, 19.06935791, 30.35501734, 52.85475328, 97.80680355, 187.6832917, 367.4212982", \
            "15.07973844, 20.7898704, 32.10713295, 54.63036094, 99.5980398, 189.483316, 369.2260067", \
            "18.17954317, 23.9032883, 35.25084892, 57.80909183, 102.8029639, 192.7045634, 372.4564493", \
            "24.09412627, 29.90339277, 41.26877583, 63.8657112, 108.8990836, 198.8294149, 378.5986393", \
            "33.73392212, 41.00747482, 53.1887891, 75.84296982, 120.9341778, 210.9140019, 390.7168779", \
            "48.61884372, 58.69319381, 74.45504639, 99.68366324, 144.9363248, 235.0127446, 414.8827531", \
            "70.48094241, 85.60756182, 107.9887625, 141.1441315, 192.5764134, 283.1203545, 463.1584182" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.3151315, 29.70893576, 52.49731585, 98.0752045, 189.2337904, 371.5502215, 736.1845803", \
            "18.31587747, 29.71573583, 52.50180007, 98.07786323, 189.2341686, 371.5510059, 736.1844576", \
            "18.63146143, 29.77302819, 52.49996781, 98.07727172, 189.2338482, 371.5510599, 736.184429", \
            "20.46663805, 31.17169475, 53.13847566, 98.09259145, 189.2353794, 371.5511062, 736.1848774", \
            "26.22295308, 36.07404157, 56.76704243, 100.0609232, 189.4772693, 371.5512016, 736.1847814", \
            "37.31886886, 48.50853906, 68.23151159, 108.4882483, 194.1095497, 372.279226, 736.1845608", \
            "57.41627127, 71.09242774, 93.87014794, 133.2264846, 212.2886647, 382.3369532, 737.9073483" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.80369896, 13.56156923, 20.98362458, 35.74094036, 65.18661052, 124.030399, 241.6863712", \
            "11.30250827, 15.08207445, 22.52330799, 37.2943408, 66.74782268, 125.5962249, 243.2548278", \
            "14.36695467, 18.17122193, 25.64037837, 40.4345751, 69.90404657, 128.76162, 246.4251986", \
            "19.8804182, 24.34774036, 31.89978275, 46.72549338, 76.22043231, 135.0940453, 252.7668638", \
            "27.63790245, 34.08040356, 43.95940213, 59.32878537, 88.86429439, 147.7637707, 265.4523804", \
            "37.86724379, 47.38655403, 61.80820419, 82.86760286, 114.1556561, 173.1148589, 290.829581", \
            "50.3002115, 64.44390724, 85.85384217, 116.7726342, 160.4705064, 223.7805702, 341.5957392" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.80984206, 20.23651829, 35.11036452, 64.86090284, 124.3507185, 243.3085406, 481.1965847", \
            "12.95277792, 20.25123309, 35.12028704, 64.86038718, 124.351852, 243.3100837, 481.1964922", \
            "14.17862928, 21.01307218, 35.32361158, 64.86147349, 124.3510134, 243.3100734, 481.1965563", \
            "18.14008223, 24.29091381, 37.52343452, 65.65599999, 124.3516297, 243.3097375, 481.196914", \
            "26.25306467, 32.98549474, 44.95075802, 70.7903359, 126.4309823, 243.3124712, 481.197185", \
            "39.30248179, 48.26756393, 62.54025561, 86.52124663, 137.461569, 248.0278848, 481.2330298", \
            "59.92958868, 72.69740487, 92.09634855, 121.6523547, 169.7861989, 270.8767822, 491.2326401" \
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
            "13.13644227, 18.92905309, 30.29141896, 52.83819104, 97.81615042, 187.7062204, 367.4511982", \
            "14.55121696, 20.40294544, 31.83511921, 54.43883389, 99.45261249, 189.3628605, 369.1185555", \
            "17.66471834, 23.52187689, 35.01366436, 57.69317995, 102.7658461, 192.7128689, 372.4890996", \
            "24.18651196, 30.05497751, 41.53312803, 64.26730438, 109.4141229, 199.4190749, 379.231294", \
            "34.50408989, 42.61867432, 54.90294341, 77.59839004, 122.7868536, 212.858787, 392.7247378", \
            "49.7365453, 61.6448626, 79.20328123, 104.6283296, 149.7479404, 239.8324858, 419.7486614", \
            "72.048178, 89.58652032, 115.4441135, 152.1901124, 204.0913171, 294.0570191, 473.9277306" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.32092111, 29.70921577, 52.49661572, 98.07504689, 189.2337201, 371.5502531, 736.1846097", \
            "18.31814916, 29.71429936, 52.49668376, 98.07573411, 189.2341158, 371.5511873, 736.1845836", \
            "18.88794143, 29.81435429, 52.49840556, 98.07596218, 189.2336177, 371.5510458, 736.1844826", \
            "22.23415453, 32.12290665, 53.37431895, 98.07684483, 189.2345779, 371.5505075, 736.1848239", \
            "31.18736735, 39.78165681, 58.89435442, 100.7019475, 189.3726807, 371.5511418, 736.184773", \
            "45.04486494, 56.63667869, 75.0495668, 112.6486813, 195.4800963, 372.0630453, 736.1847465", \
            "66.93195201, 83.07061134, 107.6090035, 145.5969511, 220.2739501, 385.1152865, 737.4739752" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.329446817, 13.12292187, 20.55771615, 35.31179221, 64.74944097, 123.5847192, 241.2342981", \
            "10.74732219, 14.59303697, 22.07523831, 36.86465357, 66.32425076, 125.1713736, 242.8270834", \
            "13.712346, 17.58875661, 25.125372, 39.97029694, 69.46777111, 128.3368144, 246.0043347", \
            "18.73468235, 23.58652569, 31.28067958, 46.18919417, 75.74313414, 134.6501545, 252.339681", \
            "25.58502968, 32.62791903, 43.0450551, 58.68046103, 88.31012879, 147.2757362, 265.0029081", \
            "34.44029187, 44.86551409, 60.11963921, 81.84390798, 113.4839526, 172.5464741, 290.3336705", \
            "44.79842307, 60.31029108, 82.98518191, 114.9277758, 159.3802991, 223.0949926, 341.0199254" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46833644, 18.89235172, 33.75258911, 63.48223481, 122.9444367, 241.8679687, 479.7190382", \
            "11.48780781, 18.8936205, 33.7598579, 63.48563751, 122.9460732, 241.8684757, 479.717271", \
            "12.79740062, 19.56949322, 33.88970955, 63.48362733, 122.9457786, 241.8686209, 479.7171206", \
            "17.03938418, 22.9380981, 36.03702244, 64.17874281, 122.9442051, 241.868684, 479.7168843", \
            "25.09192739, 31.89963256, 43.58812307, 69.26700831, 124.9109992, 241.8676195, 479.7175213", \
            "37.93367802, 47.03352336, 61.37749322, 85.13418338, 135.8973548, 246.4636808, 479.7398502", \
            "58.17106524, 71.22092044, 90.79011778, 120.4312443, 168.374281, 269.2744681, 489.6261809" \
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
      capacitance : 0.4617616605;
      rise_capacitance : 0.4617526003;
      fall_capacitance : 0.4617616605;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("42.625, 42.4375, 42.5, 44.9375, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("30.76066393, 31.34671281, 34.1972132, 45, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5367768647;
      rise_capacitance : 0.5367768647;
      fall_capacitance : 0.5337963177;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.7580184, 10.08875962, 7.645970014, 4.09922411, -0.095, -4.178268455, -7.23030875", \
            "12.95090176, 11.2926977, 8.833031457, 5.33947379, 1.164060945, -2.972173817, -6.099041643", \
            "15.06794491, 13.37553237, 10.89562851, 7.438200512, 3.212504792, -1.056162552, -4.218251008", \
            "18.97446629, 17.34123068, 14.66122793, 10.89437105, 6.515702253, 2.128970819, -1.275711598", \
            "24.34146917, 22.72561652, 19.73095209, 15.53056002, 10.82270865, 6.286880506, 2.833390561", \
            "31.35375723, 29.73404571, 26.47700631, 21.69440624, 16.15679173, 10.98370958, 7.260483324", \
            "38.83923694, 37.08480175, 33.61204384, 28.21718589, 21.67228377, 15.33844782, 10.62706189" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.63064097, 1.222222587, -1.673672659, -7.684670698, -17.10866881, -29.50948122, -44.19166313", \
            "4.069063896, 2.669951619, -0.19, -6.014400672, -15.25802334, -27.5990955, -42.30822963", \
            "7.036014836, 5.535786615, 2.653321957, -3.002405193, -12.15591098, -24.37749358, -39.07171046", \
            "12.76000012, 11.25085807, 8.299874267, 2.683444013, -6.393301888, -18.7899099, -33.62402098", \
            "24, 22.45700879, 19.28237982, 13.43148846, 4.252313626, -8.558754416, -24.3686461", \
            "42.37357197, 40.67782632, 37.39638094, 31.21177795, 21.74123784, 8.582499599, -8.41737272", \
            "70.93954732, 69.24983832, 65.85982539, 59.41169599, 49.61635014, 36.21431458, 18.54731362" \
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
            "-4.19, -3.095, -1.21566507, 1.215874942, 4.292427009, 7.690846987, 10", \
            "-5.359849528, -4.366975399, -2.554354472, 0, 3.114382247, 6.595, 8.905", \
            "-7.405, -6.405, -4.621605083, -2.095, 1.178505855, 4.711910203, 7.155875128", \
            "-10.38563946, -9.25444636, -7.508972163, -5, -1.710695187, 1.81, 4.32930439", \
            "-14.51520089, -13.22312884, -11.26187788, -8.566203909, -5.209406463, -1.690832187, 0.7548630856", \
            "-19.19198622, -17.84078186, -15.62180297, -12.62229243, -9, -5.222683068, -2.83927857", \
            "-22.5385764, -21.21327426, -18.93062074, -15.64226223, -11.70334427, -7.515491761, -4.640093126" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.14578383, 13.59570277, 16.52492334, 22.1566576, 30.2970441, 41.23370446, 54.30050281", \
            "10.04423062, 11.48903147, 14.42040323, 20.16375673, 28.38509313, 39.4432552, 52.59962086", \
            "6.469175124, 7.871132452, 10.84071622, 16.6385369, 25.09514619, 36.31746512, 49.65448664", \
            "1.573412587, 2.946235403, 5.832688308, 11.63641697, 20.22744412, 31.70304911, 45.12841008", \
            "-5.884486271, -4.645813846, -1.902869511, 3.911870634, 12.94930872, 24.80365397, 38.6463561", \
            "-18.04667914, -16.88971124, -14.47682759, -8.959165779, 0.6184471794, 13.6752026, 28.69195298", \
            "-36.88263362, -35.6864914, -33.40393046, -28.74936021, -20.05347196, -6.114095282, 11.17314733" \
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
            "57.72933282, 63.75339895, 73.679683, 90.28521977, 120.3040485, 178.8929343, 295.5399964", \
            "59.21815694, 65.24071664, 75.1668617, 91.77267355, 121.7918293, 180.3798016, 297.0264883", \
            "62.20911127, 68.23197366, 78.15791706, 94.76423977, 124.7830454, 183.3705439, 300.0170307", \
            "67.86576032, 73.88918578, 83.81572786, 100.4215894, 130.4395576, 189.0268398, 305.6734907", \
            "76.59043805, 82.61691653, 92.54465912, 109.1512786, 139.1680709, 197.7544526, 314.4015109", \
            "88.38465357, 94.41424699, 104.3413882, 120.9442497, 150.9601392, 209.5457031, 326.1935005", \
            "103.2237844, 109.2588622, 119.1896747, 135.803011, 165.8190844, 224.4011596, 341.0495527" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.92392222, 29.52596849, 44.76024347, 74.05382505, 133.3872555, 254.2621172, 499.4780763", \
            "20.95293881, 29.53703934, 44.76453913, 74.056611, 133.3898795, 254.263715, 499.4782772", \
            "20.93274252, 29.53381721, 44.77045806, 74.05480544, 133.3893433, 254.2641661, 499.4785137", \
            "20.9481545, 29.53270749, 44.76735814, 74.05369837, 133.3902613, 254.2643786, 499.4784716", \
            "20.9335909, 29.54301673, 44.77622518, 74.06192853, 133.392728, 254.2655114, 499.4787263", \
            "20.9635518, 29.54701525, 44.77319087, 74.06332456, 133.3887107, 254.2647065, 499.4788042", \
            "20.99340252, 29.57440486, 44.79393893, 74.08580719, 133.4059679, 254.2680472, 499.47514" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "55.23791745, 61.40488435, 70.81617345, 84.34914801, 106.3920252, 146.71411, 225.5577754", \
            "56.74911374, 62.91468839, 72.32437854, 85.85998028, 107.9035591, 148.2253178, 227.0686502", \
            "59.77970364, 65.94685628, 75.35634966, 88.892469, 110.9364919, 151.2584965, 230.1018915", \
            "65.58202764, 71.74952109, 81.16247669, 94.70147421, 116.7475103, 157.0700953, 235.9136066", \
            "74.54213626, 80.70615346, 90.119123, 103.6624447, 125.7119217, 166.0364004, 244.8807209", \
            "86.80559755, 92.97420875, 102.4001747, 115.9587546, 138.0164463, 178.3441503, 257.1895378", \
            "102.4434237, 108.5941123, 118.0057312, 131.5645889, 153.631467, 193.968044, 272.8221787" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.20830143, 28.89388086, 39.29356098, 57.938925, 94.55256208, 170.4194113, 327.308398", \
            "22.24166753, 28.89904932, 39.30031823, 57.94863391, 94.55968508, 170.4220189, 327.3089118", \
            "22.24328326, 28.92303068, 39.30886005, 57.94595516, 94.56004965, 170.4236113, 327.309658", \
            "22.28770684, 28.93639754, 39.33425651, 57.96881375, 94.56893881, 170.4257712, 327.309927", \
            "22.30886653, 28.96104024, 39.35427483, 57.97984714, 94.57303536, 170.4269779, 327.3103557", \
            "22.39284246, 29.07434822, 39.44073741, 58.04457348, 94.61137057, 170.4443089, 327.316985", \
            "22.42853409, 29.09016619, 39.45318664, 58.04542579, 94.61158854, 170.452533, 327.3269771" \
          );
        }
      }
    }
  }
}

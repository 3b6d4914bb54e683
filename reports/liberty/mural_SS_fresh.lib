/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner SS, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_SS_fresh) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=SS scenario=fresh dvth_mv=0";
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
      capacitance : 0.5741133954;
      rise_capacitance : 0.5740855455;
      fall_capacitance : 0.5741133954;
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
            "9.971182979, 14.88622409, 24.56014923, 43.79122878, 82.18052831, 158.9202994, 312.3779097", \
            "11.4243607, 16.37001656, 26.08209958, 45.3463837, 83.75524105, 160.5059293, 313.9697067", \
            "14.48710667, 19.42741732, 29.17387759, 48.48041024, 86.92258453, 163.6936853, 317.1687775", \
            "19.92790081, 25.68667708, 35.43380591, 54.77476469, 93.25950157, 170.0624306, 323.5570461", \
            "27.12731539, 35.70070181, 47.98268525, 67.44910319, 105.9704381, 182.8117895, 336.3358751", \
            "36.15872335, 48.82300975, 67.05480845, 92.45011802, 131.4752859, 208.3568004, 361.912481", \
            "46.93865045, 65.13953919, 91.95692134, 129.6563855, 181.3448234, 259.5281626, 413.1300769" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.46850948, 24.97800888, 45.99105633, 88.02630703, 172.0978719, 340.244335, 676.5381762", \
            "14.54052929, 24.98592017, 45.99565686, 88.02744102, 172.0988043, 340.2438868, 676.5368882", \
            "16.05196582, 25.68520666, 46.04370667, 88.02837853, 172.0983703, 340.2438706, 676.5367923", \
            "20.90805914, 29.37572701, 48.19116689, 88.44082055, 172.098787, 340.2437844, 676.5369427", \
            "31.23142777, 39.67492089, 56.26782684, 93.36690919, 173.2946801, 340.2429324, 676.5372382", \
            "46.47362642, 58.98891564, 77.2037789, 110.1463742, 183.8084882, 343.0469335, 676.5371758", \
            "69.1647768, 87.65893336, 114.342411, 152.0851735, 217.9526775, 364.7406056, 682.5805685" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.410265174, 12.26298046, 19.85522809, 34.96163783, 65.12827466, 125.4370019, 246.0408171", \
            "9.976001114, 13.85995621, 21.48514735, 36.61399369, 66.7938325, 127.1100904, 247.7178755", \
            "13.20915896, 17.11544567, 24.77723778, 39.93970251, 70.14339075, 130.4729891, 251.0880567", \
            "18.64434943, 23.62907609, 31.41170254, 46.60746263, 76.84142905, 137.1914144, 257.818539", \
            "26.36854915, 33.72255234, 44.28912538, 60.01045383, 90.26740613, 150.6390449, 271.2812114", \
            "37.2559877, 48.1018794, 63.71563322, 85.54245759, 117.2064391, 177.5856094, 298.2318145", \
            "52.53849605, 68.3431542, 91.3451145, 123.6066006, 168.0075921, 231.6033357, 352.2230386" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.39871434, 17.95996309, 33.08353742, 63.33570491, 123.8400413, 244.8494246, 486.8708259", \
            "10.57244353, 17.96878031, 33.0949006, 63.3398313, 123.8410326, 244.8500683, 486.8688048", \
            "11.99298323, 18.75779321, 33.25425002, 63.33844324, 123.8417578, 244.8496389, 486.869103", \
            "16.44976529, 22.26035794, 35.46176447, 63.97812267, 123.8426715, 244.8493619, 486.8694359", \
            "24.8188052, 31.57388275, 43.12936972, 69.02986179, 125.5588685, 244.8504688, 486.8691609", \
            "38.26831402, 47.59107644, 61.74611866, 85.02520967, 136.2747927, 248.7574686, 486.869268", \
            "59.88143926, 73.38730641, 93.1021432, 122.1204985, 168.8857787, 270.8341062, 495.1852105" \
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
      capacitance : 0.3112668865;
      rise_capacitance : 0.3112668865;
      fall_capacitance : 0.3083549852;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3332213816;
      rise_capacitance : 0.3332028238;
      fall_capacitance : 0.3332213816;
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
            "17.08032242, 24.37974569, 38.84147493, 67.64408924, 125.1614588, 240.1406028, 470.0664956", \
            "18.51325905, 25.85138355, 40.35321296, 69.18416391, 126.7196474, 241.7092026, 471.6412475", \
            "21.53142994, 28.895464, 43.4412222, 72.31539834, 129.8821618, 244.890687, 474.833135", \
            "27.80364701, 35.14544503, 49.70161823, 78.61503909, 136.2230447, 251.2609044, 481.2209309", \
            "38.87249317, 47.74952383, 62.41593009, 91.32339639, 148.9553675, 264.0240728, 494.0076078", \
            "54.16970333, 67.12048401, 86.89089461, 116.9583915, 174.5585464, 289.6223667, 519.6153283", \
            "75.01347686, 93.62347092, 122.432571, 164.6199288, 226.0230528, 341.0213799, 570.9484389" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.81392509, 42.57747767, 74.0832802, 137.0421829, 262.8831443, 514.4677577, 1017.522392", \
            "26.81517914, 42.57859051, 74.08662264, 137.0435804, 262.8825489, 514.4657261, 1017.522748", \
            "27.27744528, 42.62819519, 74.08551351, 137.0439214, 262.8822367, 514.4658111, 1017.522737", \
            "30.52312152, 44.78124666, 74.75736919, 137.0438692, 262.8820974, 514.4660894, 1017.522693", \
            "39.99521137, 52.76101583, 80.32507018, 139.2629889, 262.8861051, 514.4663775, 1017.522524", \
            "58.57074627, 72.80522463, 97.6579955, 151.6818901, 268.3815674, 514.5578127, 1017.522638", \
            "85.67189856, 106.3405752, 137.5438448, 187.5980664, 294.5004678, 526.6247237, 1017.837994" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.16074446, 17.32513635, 27.60861086, 48.144077, 89.19537181, 171.2871376, 335.4650698", \
            "13.59618108, 18.7786878, 29.08023282, 49.62584912, 90.68352979, 172.778691, 336.9582459", \
            "16.1342276, 21.34513385, 31.67086113, 52.23628089, 93.30586804, 175.4077228, 339.5907213", \
            "20.67669034, 26.2856601, 36.65002181, 57.24850483, 98.33989355, 180.4546658, 344.6448254", \
            "27.53351517, 34.61879399, 46.39899898, 67.19853312, 108.3313286, 190.4702111, 354.6735308", \
            "36.9309732, 46.90474762, 62.23160966, 86.51232408, 128.28627, 210.4780514, 374.7052072", \
            "48.3557776, 63.22222743, 85.18505263, 117.3268899, 166.7343797, 250.4741072, 414.7703721" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.61447917, 27.05492443, 47.94607356, 89.72927813, 173.3003904, 340.4450901, 674.7359467", \
            "16.62076237, 27.06399219, 47.95087829, 89.73265963, 173.3004459, 340.4451309, 674.7352896", \
            "17.17809307, 27.32127823, 47.95496012, 89.73223645, 173.302129, 340.4456998, 674.7350366", \
            "19.47643312, 29.09166922, 49.03727805, 89.97888695, 173.3011166, 340.4448744, 674.7352717", \
            "25.86205939, 35.0790321, 53.4929488, 92.6854012, 174.0736884, 340.4449252, 674.7352817", \
            "38.10939971, 48.43545729, 66.9515409, 102.8253992, 180.1905021, 342.3007666, 674.7352901", \
            "60.87871937, 73.23915696, 94.20171744, 131.0096154, 201.8334548, 355.333356, 678.7807415" \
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
            "16.13181464, 23.57449646, 38.12904686, 66.97927862, 124.5199739, 239.5101628, 469.4421571", \
            "17.40174765, 24.92664372, 39.57621949, 68.4995678, 126.0848481, 241.1002042, 471.0454275", \
            "20.23097515, 27.77935668, 42.52128361, 71.54775858, 129.2087779, 244.2697957, 474.240013", \
            "26.37124032, 33.82583508, 48.57377354, 77.69341017, 135.4575087, 250.5928691, 480.6074277", \
            "36.45961939, 46.08015506, 61.07304101, 90.18170295, 148.0290822, 263.259649, 493.3430838", \
            "50.13928897, 64.18234002, 84.96846162, 115.5882811, 173.4078767, 288.6936616, 518.8514715", \
            "68.66229797, 88.80140069, 119.0980216, 162.5265682, 224.6340393, 339.8633531, 570.017838" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.0773562, 39.78892843, 71.21886632, 134.0836712, 259.8204684, 511.2910035, 1014.231059", \
            "24.07981017, 39.791304, 71.22366757, 134.0848373, 259.8175852, 511.2893851, 1014.23036", \
            "24.42685891, 39.79286418, 71.22235675, 134.0858062, 259.8175011, 511.2891762, 1014.230361", \
            "27.94296999, 41.92929201, 71.76109055, 134.0861561, 259.816536, 511.2894546, 1014.230334", \
            "38.07916235, 50.26923289, 77.41459001, 136.1575317, 259.8177673, 511.2898045, 1014.230094", \
            "56.37556201, 70.99042251, 95.19165047, 148.6968928, 265.1564127, 511.3473034, 1014.230351", \
            "82.58378116, 103.8777224, 135.5848034, 185.1153927, 291.4223294, 523.2827418, 1014.508232" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.06955343, 17.28537729, 27.60378953, 48.15908344, 89.22106702, 171.3183176, 335.4990228", \
            "13.44690184, 18.70609947, 29.0640766, 49.64425679, 90.72072277, 172.825928, 337.0105522", \
            "16.31724531, 21.61991782, 32.02522742, 52.64679891, 93.74855786, 175.8679596, 340.0601276", \
            "21.8527113, 27.56739634, 38.00980486, 58.67410497, 99.81185309, 181.9540626, 346.1587383", \
            "29.58635635, 37.81030944, 50.12195425, 70.81247824, 111.9769044, 194.142147, 358.362024", \
            "39.81400528, 51.72278591, 69.43829327, 95.05092384, 136.4316861, 218.5852035, 382.8027723", \
            "52.74397773, 69.89238209, 95.55983685, 132.5087456, 184.8460073, 267.6754816, 431.8035404" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.61268594, 27.05541468, 47.94598105, 89.72911327, 173.3004776, 340.4451142, 674.7359484", \
            "16.6099781, 27.06480689, 47.95099024, 89.7328407, 173.3002354, 340.4452699, 674.735292", \
            "17.48109357, 27.36300562, 47.94951589, 89.73085944, 173.301619, 340.4447045, 674.7352215", \
            "21.33952698, 30.22126859, 49.41522235, 89.89259851, 173.3021749, 340.4456792, 674.7349202", \
            "30.42648438, 38.96860371, 56.11684924, 93.75669241, 173.9928713, 340.4454082, 674.7349876", \
            "44.82809637, 56.01655439, 74.36310654, 108.198301, 182.6129925, 342.2525947, 674.7352894", \
            "68.7919198, 83.81391158, 107.3656089, 144.9468104, 212.5194643, 360.4175563, 678.8138202" \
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
      capacitance : 0.3134510058;
      rise_capacitance : 0.3133841313;
      fall_capacitance : 0.3134510058;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3367211131;
      rise_capacitance : 0.3367211131;
      fall_capacitance : 0.3367181417;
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
            "16.04629915, 23.23016813, 37.52861875, 66.06932632, 123.1163668, 237.1908292, 465.3295396", \
            "17.42471597, 24.63635171, 38.96044646, 67.51900949, 124.5766015, 238.6567065, 466.7984078", \
            "19.78018382, 27.01979891, 41.38063004, 69.96817758, 127.0458231, 241.1374751, 469.2853693", \
            "24.10194221, 31.45259518, 45.85258661, 74.48596516, 131.598315, 245.7118869, 473.8721615", \
            "29.95676841, 39.19880203, 54.61677211, 83.32863311, 140.5023364, 254.6577612, 482.8428725", \
            "36.75888283, 49.26947379, 69.07332816, 100.9045066, 158.2324058, 272.4698077, 500.7012271", \
            "43.08226075, 60.61068461, 87.61654891, 128.7774029, 193.4430985, 308.0682926, 536.4025975" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.58221186, 39.9068748, 70.5681429, 131.892162, 254.5446624, 499.8533035, 990.4713795", \
            "24.59144836, 39.90955084, 70.57245001, 131.8946518, 254.5447885, 499.852336, 990.4703717", \
            "25.01824472, 40.00080862, 70.57128601, 131.8948429, 254.5451516, 499.8527856, 990.4705277", \
            "27.53958847, 41.87907773, 71.43313796, 131.9146164, 254.5453677, 499.8528727, 990.4705444", \
            "35.46680387, 48.35895328, 76.17342081, 134.4906541, 254.8617507, 499.8528162, 990.4705435", \
            "50.19128637, 64.82728382, 90.86826589, 145.2358397, 260.7901172, 500.7774957, 990.4704891", \
            "75.09856983, 93.00402925, 123.4744586, 176.1579746, 283.6067426, 513.4917583, 992.6215882" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.07083259, 19.82843695, 31.21591468, 53.87761956, 99.11717997, 189.5428926, 370.3641623", \
            "15.61711244, 21.40862896, 32.82457396, 55.50646027, 100.758709, 191.1919259, 372.0167386", \
            "18.82762803, 24.65221855, 36.10778765, 58.82252512, 104.0967842, 194.542674, 375.374374", \
            "25.4209619, 31.25838368, 42.73818389, 65.48688416, 110.7912101, 201.2563726, 382.0993316", \
            "36.5098649, 44.14604039, 56.15178553, 78.90289732, 124.2233371, 214.7067428, 395.5622709", \
            "52.84571195, 63.90048727, 80.85992332, 105.9298426, 151.2149418, 241.6771307, 422.5252329", \
            "77.26282698, 93.10139867, 117.6430512, 153.7747938, 205.4627358, 295.8236242, 476.571825" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.72150895, 31.06926409, 53.74810535, 99.07956714, 189.6880005, 370.8405746, 733.0711246", \
            "19.72688318, 31.07781616, 53.75470863, 99.08151116, 189.6884018, 370.8405755, 733.0711446", \
            "20.28670101, 31.23877912, 53.75610427, 99.08154882, 189.6879593, 370.8406232, 733.0711251", \
            "23.42800446, 33.43585034, 54.66999697, 99.09387561, 189.687649, 370.8404797, 733.0709372", \
            "32.24992593, 41.05361041, 60.23346439, 101.8287104, 189.8587002, 370.8401552, 733.0710571", \
            "47.95127569, 58.85815373, 76.75066481, 114.1518776, 196.2901144, 371.4042583, 733.0710233", \
            "72.75203835, 87.96260502, 111.5732024, 148.3106695, 222.1401905, 385.2524494, 734.4729986" \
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
            "15.92573919, 23.20347321, 37.56449373, 66.14169426, 123.2083824, 237.2931198, 465.4369289", \
            "17.04245883, 24.38302496, 38.80234373, 67.42302841, 124.5146739, 238.6128834, 466.7638211", \
            "19.49642626, 26.87026683, 41.35903739, 70.04097049, 127.1762985, 241.2997967, 469.4643569", \
            "24.71827695, 32.08709448, 46.59058739, 75.33116721, 132.5233095, 246.6861986, 474.8736774", \
            "31.79508667, 41.88275431, 57.32760297, 86.06228194, 143.2887169, 257.4928584, 485.7103783", \
            "40.10982072, 54.40617985, 75.99092685, 107.8287819, 165.0182315, 279.2077953, 507.4332541", \
            "48.53245081, 68.55694846, 99.17967172, 144.0508343, 208.8307208, 322.9366042, 551.0481011" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.57918857, 39.90638024, 70.56800331, 131.8921864, 254.5449045, 499.8533214, 990.4714523", \
            "24.5790579, 39.90991554, 70.57230869, 131.8943573, 254.5450258, 499.8523739, 990.4703375", \
            "25.22329279, 39.97517755, 70.57149863, 131.8946544, 254.5455429, 499.8529373, 990.4705277", \
            "29.28164288, 42.77935676, 71.60372665, 131.8949304, 254.5450711, 499.8528455, 990.4705437", \
            "40.13213432, 51.91681473, 78.21842163, 135.0231615, 254.6821836, 499.8525619, 990.4704936", \
            "56.2556954, 72.09193166, 97.23455764, 149.2728011, 261.9792521, 500.4047914, 990.4702432", \
            "81.01618778, 102.3044771, 135.6171424, 187.7647798, 291.4612885, 515.9506031, 991.8666967" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.45893835, 19.28902284, 30.71083299, 53.38347477, 98.62507139, 189.0505203, 369.8714802", \
            "14.89167517, 20.79877421, 32.29876922, 55.02340458, 100.2965329, 190.7389737, 371.5689028", \
            "17.93492598, 23.89983855, 35.48932043, 58.29538321, 103.622427, 194.0959757, 374.9424543", \
            "24.32847721, 30.32247599, 41.95947457, 64.8550526, 110.260479, 200.7855667, 381.6613097", \
            "34.4218406, 42.72168313, 55.17369974, 78.09995263, 123.5802389, 214.1731623, 395.0935427", \
            "49.30711851, 61.32269262, 79.18942694, 104.9162859, 150.3957675, 241.0272627, 421.9904543", \
            "71.54956063, 88.79256788, 114.6763882, 151.9344501, 204.4228329, 294.9929492, 475.918063" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.32375514, 28.63760563, 51.27053565, 96.5370854, 187.0741847, 368.1544145, 730.3115987", \
            "17.34177784, 28.64161406, 51.27318827, 96.53694129, 187.0749339, 368.15212, 730.3105147", \
            "17.7670345, 28.65581236, 51.27163822, 96.53651639, 187.0750854, 368.1518117, 730.3103122", \
            "21.04337083, 30.82629705, 52.00476706, 96.53647789, 187.0752866, 368.1518967, 730.3105609", \
            "30.19446206, 38.6746153, 57.55765535, 99.06288725, 187.176807, 368.1525046, 730.3107303", \
            "45.30510909, 56.53341228, 74.34518573, 111.3893736, 193.4239681, 368.636287, 730.3107621", \
            "69.3006784, 85.04052393, 109.0994101, 145.8856614, 219.297928, 382.2974047, 731.6252964" \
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
      capacitance : 0.442428443;
      rise_capacitance : 0.4424059474;
      fall_capacitance : 0.442428443;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("56.5, 56.65, 57.175, 60.325, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("42.65970878, 42.45492015, 42.91341656, 48.60791522, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5201324092;
      rise_capacitance : 0.5201324092;
      fall_capacitance : 0.5165595839;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.44779506, 15.66059531, 12.50184926, 7.971556929, 1.789275298, -6.308592375, -17.79919536", \
            "18.90086187, 17.11366212, 13.95491607, 9.42462374, 3.242342109, -4.855525564, -16.39612855", \
            "21.41525125, 19.5780515, 16.41930545, 11.88901312, 5.806731486, -2.374116178, -13.91471917", \
            "25.87522207, 24.13802232, 20.92927627, 16.21168643, 9.930856923, 1.650009259, -9.977709384", \
            "33.83434702, 32.09714727, 28.79624395, 23.48550529, 16.56152695, 7.998787028, -3.81082387", \
            "45.2926261, 43.65542635, 40.18310051, 34.27921302, 26.41948172, 16.81925542, 4.468317254", \
            "62.69376117, 60.96399635, 57.42024798, 51.11821167, 42.21757843, 31.21979722, 17.27482981" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.068659342, 3.341274568, 0.06633742881, -6.87525612, -19.42686092, -37.68347698, -62.70937128", \
            "6.242130187, 4.514745413, 1.239808274, -5.601785274, -18.05339008, -36.21000614, -61.28590043", \
            "8.294456603, 6.567071829, 3.29213469, -3.449458858, -15.80106366, -33.942498, -59.06839229", \
            "12.26833619, 10.54095141, 7.266014274, 0.5437732992, -11.78847893, -30.09349192, -55.52968644", \
            "20.26038384, 18.53299907, 15.12886622, 8.304693485, -4.206516947, -23.21831695, -49.96667115", \
            "31.90315627, 30.1757715, 26.64297138, 19.54356138, 6.857113685, -12.65416882, -41.11091231", \
            "47.29165347, 45.56426869, 41.90280131, 34.58591296, 21.64666999, 1.836172297, -27.76085706" \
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
            "-5.816806594, -4.629303743, -2.401794717, 1.012668154, 5.925368623, 13.11798502, 23.64579222", \
            "-7.24015658, -6.052653729, -3.825144703, -0.4106818322, 4.502018637, 11.69463503, 22.27244224", \
            "-9.690908514, -8.503405662, -6.382737643, -2.968274772, 2.044425698, 9.237042092, 19.8648493", \
            "-13.84692549, -12.65942263, -10.43875461, -6.924291744, -1.911591274, 5.38102512, 16.00883232", \
            "-20.0082075, -18.62570465, -16.21003663, -12.50057375, -7.387873285, -0.2878671669, 10.25877676", \
            "-28.74710328, -27.36460043, -24.75821048, -20.6293914, -15.09733472, -7.528293354, 2.918350577", \
            "-41.45025655, -40.0677537, -37.3706418, -32.99065364, -27.10742787, -19.13721742, -7.950004423" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.88601167, 19.38743673, 22.48528686, 28.704114, 39.62376284, 55.33923339, 77.57727416", \
            "16.30750641, 17.80893147, 20.8567816, 27.07560874, 38.09525758, 53.91072812, 76.24876889", \
            "13.84240574, 15.3438308, 18.39168093, 24.66050807, 35.83015691, 51.79562745, 74.28366822", \
            "11.20736755, 12.70879261, 15.70664274, 21.97546988, 33.21534119, 49.2510342, 71.85929744", \
            "8.988565985, 10.38999105, 13.43784118, 19.70666832, 31.22502521, 47.43920381, 70.11768952", \
            "6.981001059, 8.282426123, 10.97892301, 17.44275015, 29.75645279, 47.04944018, 70.46093882", \
            "4.884672766, 5.864372935, 8.239144926, 14.24461122, 27.61065691, 46.89279754, 72.48844941" \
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
            "73.32909948, 81.43258278, 94.62436328, 116.6488409, 156.2688212, 233.4044953, 386.9667572", \
            "74.88161607, 82.98460567, 96.17579193, 118.2017264, 157.8206752, 234.9554166, 388.5180534", \
            "78.05625271, 86.15938584, 99.35022236, 121.3759306, 160.9948843, 238.1297254, 391.6924392", \
            "84.45131432, 92.55519557, 105.7458489, 127.7715134, 167.3899606, 244.5243406, 398.0872772", \
            "95.91517316, 104.0217215, 117.2132464, 139.2383622, 178.8563812, 255.9907256, 409.5540788", \
            "113.3405989, 121.4525732, 134.6474424, 156.6752506, 196.2929495, 273.4278969, 426.9931816", \
            "138.6740602, 146.796672, 159.9938305, 182.0279714, 221.6420894, 298.777351, 452.3446158" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.4714873, 40.91134536, 61.36313646, 100.9663995, 181.5237734, 346.0987401, 680.0292882", \
            "29.49087126, 40.911906, 61.36834786, 100.9691833, 181.5259311, 346.0963356, 680.0277111", \
            "29.49150783, 40.91184119, 61.36696079, 100.9699351, 181.5259577, 346.0964881, 680.027742", \
            "29.48986391, 40.91637372, 61.36483503, 100.9711975, 181.525876, 346.0967383, 680.0277656", \
            "29.49429083, 40.92465304, 61.370648, 100.9730848, 181.5286384, 346.0975819, 680.0277102", \
            "29.50395074, 40.93664908, 61.38844059, 100.9943302, 181.5404164, 346.1032998, 680.0287769", \
            "29.5587218, 40.97661322, 61.43242892, 101.0166126, 181.5547098, 346.106527, 680.0239645" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.74412442, 83.72027461, 97.75775136, 118.1189436, 151.5961694, 213.3372685, 334.4684829", \
            "76.31845038, 85.29520553, 99.33138142, 119.6945998, 153.1707187, 214.9107607, 336.042165", \
            "79.5123291, 88.48839801, 102.5244023, 122.8880122, 156.364407, 218.1045247, 339.2359875", \
            "85.94482214, 94.9215395, 108.9589525, 129.3251832, 162.8029742, 224.5435215, 345.6750846", \
            "97.44830115, 106.4235387, 120.464496, 140.8355426, 174.3176793, 236.0601721, 357.1925163", \
            "115.0053461, 123.96487, 137.9988951, 158.3767214, 191.865736, 253.6129862, 374.747798", \
            "140.6036416, 149.5393719, 163.5695458, 183.9600581, 217.4724155, 279.2354471, 400.3751191" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.66900676, 42.72963327, 58.48592705, 86.83584516, 142.6786728, 258.3468335, 497.1532605", \
            "32.67480043, 42.73654701, 58.49493729, 86.83859368, 142.6803359, 258.3472764, 497.150066", \
            "32.67968433, 42.74048211, 58.49698967, 86.84078962, 142.6812611, 258.3474932, 497.1503121", \
            "32.71075811, 42.76774096, 58.51676571, 86.8549483, 142.6879768, 258.3497389, 497.1510876", \
            "32.76929057, 42.82532345, 58.55803748, 86.88306391, 142.7033531, 258.3536844, 497.1521808", \
            "32.80813011, 42.8698856, 58.60269907, 86.90222722, 142.7098523, 258.3577892, 497.1534138", \
            "32.86083337, 42.93400188, 58.66322089, 86.96958428, 142.7616091, 258.390368, 497.1753037" \
          );
        }
      }
    }
  }
}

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
  lu_table_template (delay_template_7x7_d36d3e24) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
}

/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_1mo */
/* NBTI, each pMOS by its own stress (run/stress/INVx1_ASAP7_75t_R_TT.tsv): fully stressed 64.811322 mV; dVth per pMOS (mV): M1=57.74 */
library (mural_TT_wc_1mo) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=wc_1mo dvth_mv=64.8113224 dvth_max_mv=57.7448654";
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
      capacitance : 0.6044135771;
      rise_capacitance : 0.6043724166;
      fall_capacitance : 0.6044135771;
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
            "8.050005363, 11.7225968, 18.90853177, 33.14454694, 61.52567143, 118.2362895, 231.6291822", \
            "9.757480279, 13.45069772, 20.67254283, 34.94743878, 63.35549797, 120.0814832, 233.4827937", \
            "13.36716242, 17.02906686, 24.27233499, 38.58839565, 67.03590609, 123.7900572, 237.2075308", \
            "19.75010661, 24.30577259, 31.57633434, 45.91203304, 74.40437606, 131.1996492, 244.6448364", \
            "29.43353968, 36.30499083, 46.0179969, 60.66926196, 89.19021711, 146.0316828, 259.5185443", \
            "43.97927436, 54.5084886, 69.23642559, 89.37888975, 118.8536224, 175.7443014, 289.2823793", \
            "65.94532844, 81.86631087, 104.3938123, 134.9940102, 176.0623441, 235.2212497, 348.8513222" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.42955223, 17.95584995, 33.03201014, 63.17527404, 123.4703463, 244.0606322, 485.2406455", \
            "10.60486795, 17.96687136, 33.03736812, 63.17957044, 123.4714, 244.0603908, 485.240949", \
            "11.9242218, 18.71803042, 33.17310182, 63.18019503, 123.4722026, 244.0615214, 485.241108", \
            "16.16197039, 21.97211702, 35.19183068, 63.71851384, 123.4712894, 244.0614453, 485.2411599", \
            "24.57076009, 30.92304313, 42.29765668, 68.26987166, 124.8915971, 244.0610584, 485.2412029", \
            "37.63039441, 46.8317919, 60.24157426, 83.0294302, 134.5302563, 247.3016254, 485.2410407", \
            "57.42199601, 71.53950472, 91.21863893, 118.8806417, 164.5404002, 267.093253, 492.1385237" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.043772105, 8.552136045, 13.49576938, 23.32883092, 42.96425858, 82.21630167, 160.7107691", \
            "7.550958949, 10.08278663, 15.04523596, 24.89349551, 44.53792585, 83.79490625, 162.292667", \
            "10.29047734, 13.16779154, 18.16340875, 28.03580845, 47.69847076, 86.96567563, 165.46907", \
            "14.06677606, 18.26651826, 24.37859148, 34.32458055, 54.0140021, 93.29897774, 171.8124096", \
            "18.9704164, 25.21064849, 34.12373183, 46.72414856, 66.64568661, 105.9640033, 184.4954293", \
            "24.65475097, 34.0407913, 47.34428687, 65.77876198, 91.39646609, 131.2861365, 209.8620463", \
            "29.8291556, 43.92398667, 63.95703951, 91.51907051, 129.0521092, 180.7275959, 260.5683396" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.900543402, 11.87210138, 21.81174668, 41.70295115, 81.4959283, 161.0788107, 320.2462709", \
            "7.429021865, 12.12013015, 21.8278518, 41.7099146, 81.49651154, 161.0782836, 320.246856", \
            "9.420850831, 13.56982004, 22.6451015, 41.83676698, 81.49762841, 161.0790164, 320.2466839", \
            "13.68178336, 17.83586919, 25.92415758, 43.7870578, 81.90708241, 161.0799921, 320.2460958", \
            "20.54858739, 26.05502427, 34.8272314, 50.81887677, 86.17698721, 162.072744, 320.2468565", \
            "31.72737396, 39.35929304, 50.87274039, 68.72169371, 100.6580103, 170.9988324, 322.4207777", \
            "49.47334308, 60.75745618, 76.96110971, 100.5856967, 136.5613401, 200.38273, 340.6617145" \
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
      capacitance : 0.5243415702;
      rise_capacitance : 0.524333056;
      fall_capacitance : 0.5243415702;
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
            "19.56061484, 23.63917606, 31.1099175, 45.52348245, 74.04983806, 130.9444643, 244.6522613", \
            "21.06347389, 25.13633581, 32.60690559, 47.02630007, 75.55539784, 132.4506751, 246.1583882", \
            "24.08848674, 28.14861878, 35.62662979, 50.06188577, 78.60721127, 135.5109846, 249.2227754", \
            "29.88807884, 33.94018327, 41.41771305, 55.87739935, 84.44877155, 141.3727056, 255.095779", \
            "38.59835563, 42.76830021, 50.34826803, 64.82359704, 93.39730946, 150.3339003, 264.0676921", \
            "50.36851678, 54.71403615, 62.33982905, 76.86630478, 105.5567162, 162.4476329, 276.1629104", \
            "64.89249646, 69.70428092, 77.54549956, 92.02017173, 120.5696619, 177.569647, 291.267601" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.42344101, 19.73536637, 34.58063291, 64.63649417, 125.1840985, 246.5792411, 489.463692", \
            "12.45248034, 19.74999634, 34.58675724, 64.63603418, 125.1832568, 246.5790988, 489.4636303", \
            "12.47477269, 19.7663642, 34.59551963, 64.64053629, 125.1842691, 246.5794584, 489.463928", \
            "12.73054581, 19.91045032, 34.66338715, 64.66110246, 125.1875951, 246.5799335, 489.4640655", \
            "13.89839527, 20.89745178, 35.31933188, 65.02727693, 125.3446545, 246.5887496, 489.4640235", \
            "16.04033896, 22.61265308, 36.58451996, 65.87493971, 125.8186901, 246.9070348, 489.5768251", \
            "20.25421229, 26.18435623, 39.13149748, 67.40824503, 126.7118598, 247.3865849, 489.952118" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.46133643, 24.77602243, 30.37228222, 40.58813973, 60.4187387, 99.84459033, 178.5978595", \
            "23.1433707, 26.45678212, 32.05626563, 42.27347387, 62.10408355, 101.5294087, 180.2825463", \
            "26.66830417, 29.977845, 35.58057608, 45.80410611, 65.64005654, 105.0677548, 183.8221571", \
            "33.89802832, 37.20620827, 42.81868234, 53.05752661, 72.90626969, 112.3422816, 191.1011731", \
            "47.22966799, 50.68437035, 56.37482737, 66.63177731, 86.48052944, 125.9194103, 204.6803479", \
            "67.77193973, 71.66528731, 77.7740373, 88.28049347, 108.1909587, 147.5428274, 226.256636", \
            "98.50874655, 103.1657827, 110.0655811, 121.0710299, 141.0477555, 180.4157337, 259.0312162" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.59375669, 15.43304092, 25.04715978, 44.55920503, 84.28095733, 164.6016234, 325.8712419", \
            "10.61504452, 15.44848855, 25.06986974, 44.56619029, 84.28301891, 164.6023784, 325.871964", \
            "10.63882433, 15.47736766, 25.07367495, 44.56504881, 84.28337583, 164.6030512, 325.8710509", \
            "10.70733782, 15.52813957, 25.11076427, 44.58056903, 84.2851431, 164.6031045, 325.8718387", \
            "12.05681461, 16.56457293, 25.78594119, 44.95218669, 84.41453249, 164.6246653, 325.8730387", \
            "15.18119066, 19.50917702, 28.23812713, 46.6814475, 85.3800853, 165.0168562, 325.951399", \
            "20.52681749, 24.72818261, 32.89191291, 50.18530116, 87.61591178, 166.1068051, 326.4309539" \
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
      capacitance : 0.3288519613;
      rise_capacitance : 0.3288519613;
      fall_capacitance : 0.3239600048;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3509073733;
      rise_capacitance : 0.3508714002;
      fall_capacitance : 0.3509073733;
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
            "13.70987619, 19.12866409, 29.83634964, 51.13100218, 93.63169497, 178.5766206, 348.4348171", \
            "15.39351679, 20.84751082, 31.59794164, 52.92797808, 95.45242908, 180.4117908, 350.2778953", \
            "18.94046755, 24.40623952, 35.19290271, 56.57065194, 99.13381337, 184.1189418, 353.9996482", \
            "26.25965876, 31.69844732, 42.48263811, 63.89584339, 106.5075371, 191.5329692, 361.4395666", \
            "39.26223278, 46.18456367, 57.25218303, 78.65900198, 121.3033069, 206.3766525, 376.3228081", \
            "59.26572853, 69.63730042, 85.28114471, 108.3586178, 151.0143875, 236.1179335, 406.1090529", \
            "90.017191, 105.6357389, 129.1992308, 162.9416889, 210.5581167, 295.7231554, 465.7436168" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.61095185, 30.88991134, 53.44350005, 98.53770457, 188.6912809, 368.9490619, 729.4074264", \
            "19.60981531, 30.89688684, 53.44408154, 98.53882844, 188.6914891, 368.9496094, 729.4070933", \
            "20.10341769, 31.00846427, 53.44919514, 98.54012542, 188.6916086, 368.9494579, 729.4070063", \
            "22.94538955, 32.98807007, 54.20211436, 98.5423927, 188.6919129, 368.9496003, 729.4070676", \
            "31.17518855, 39.98590906, 59.24046452, 100.8781557, 188.7894353, 368.9497238, 729.4071461", \
            "46.81773945, 57.22746947, 74.55260835, 112.0780275, 194.3585776, 369.3202603, 729.4071614", \
            "70.56388723, 85.91072416, 108.7714835, 143.9309774, 217.8989453, 381.3720464, 730.3725528" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.365137384, 11.63038372, 18.1321016, 31.11167203, 57.0574161, 108.9413294, 212.7049272", \
            "9.591814828, 12.86851776, 19.38098384, 32.36766482, 58.3174916, 110.2034766, 213.9681678", \
            "11.80156835, 15.16387501, 21.6963451, 34.69818837, 60.65760729, 112.5490231, 216.3165935", \
            "15.16919546, 19.22901582, 26.23784524, 39.27821919, 65.26115906, 117.1658016, 220.9405223", \
            "19.85481918, 25.29795983, 33.96081196, 48.31832527, 74.41759785, 126.3620946, 230.1574002", \
            "25.05505975, 33.15560517, 45.20991183, 63.32592105, 92.43458296, 144.6887002, 248.5551768", \
            "28.42677665, 40.98707657, 59.16695551, 84.81544832, 122.0012626, 180.6680325, 285.2293521" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.88919993, 17.6008701, 31.02264815, 57.87691114, 111.5874309, 219.0112248, 433.8603389", \
            "11.07990496, 17.64164626, 31.02866784, 57.87927737, 111.5877777, 219.012436, 433.8605684", \
            "12.00015026, 18.35401498, 31.38868911, 57.90448141, 111.5879169, 219.0123732, 433.8604888", \
            "14.84832873, 20.74593355, 33.11984275, 58.89699849, 111.7584812, 219.0121541, 433.8603012", \
            "20.26600745, 26.81144405, 38.73295435, 62.92015795, 113.9805236, 219.4446168, 433.8598552", \
            "30.37635457, 38.06141339, 51.27176904, 75.06606015, 122.702212, 224.2074591, 434.8156985", \
            "48.48329732, 58.26035905, 74.11013046, 100.604333, 147.8598194, 242.3918541, 444.7042014" \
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
            "12.63883236, 18.23026353, 29.06383795, 50.43385323, 92.97399852, 177.9392726, 347.8083015", \
            "14.15050902, 19.7922941, 30.72197001, 52.17961542, 94.77770035, 179.7769114, 349.6640613", \
            "17.5402396, 23.15350083, 34.14176014, 55.70392926, 98.39488051, 183.4543174, 353.3758284", \
            "24.74549548, 30.2790405, 41.22164036, 62.84406543, 105.6443102, 190.7979323, 360.7802383", \
            "36.70222248, 44.33697424, 55.81383081, 77.38711438, 120.2494077, 205.5135746, 375.5899919", \
            "55.07029397, 66.55985731, 83.19464202, 106.9038348, 149.7353109, 235.061567, 405.2467424", \
            "83.35714863, 100.6477637, 125.7488787, 160.7031653, 209.091068, 294.4387634, 464.6860707" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.33890936, 28.59968286, 51.12491542, 96.17122398, 186.2684539, 366.4640518, 726.8548779", \
            "17.34653158, 28.60885932, 51.12894336, 96.17343892, 186.2693184, 366.4641941, 726.8548969", \
            "17.84932541, 28.65430715, 51.12789333, 96.17088941, 186.2697683, 366.4645471, 726.8548754", \
            "20.99440489, 30.77891983, 51.83348452, 96.1742293, 186.2686672, 366.4641505, 726.8547677", \
            "29.91793424, 38.18347633, 57.05065869, 98.45063043, 186.3324693, 366.464242, 726.8546319", \
            "45.09404154, 55.81372885, 72.83427745, 109.8726051, 191.8719291, 366.7955381, 726.8549942", \
            "67.97360795, 83.94429351, 107.2363044, 142.2322579, 215.6550928, 378.8205056, 727.7750685" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.24189188, 11.54019782, 18.06544519, 31.05829559, 57.01137054, 108.8990213, 212.6645004", \
            "9.618209753, 12.94692971, 19.49554197, 32.5055171, 58.46846299, 110.3612238, 214.1294415", \
            "12.4324686, 15.80050447, 22.3825822, 35.41962009, 61.40011302, 113.3030767, 217.0766848", \
            "16.45224768, 21.0999091, 28.18504945, 41.25680552, 67.26323724, 119.1829398, 222.9661091", \
            "21.49976345, 28.26883851, 38.29234003, 52.95930831, 79.00963071, 130.9512703, 234.7477602", \
            "26.92570471, 36.94256214, 51.62861343, 72.56973137, 102.5065402, 154.5150809, 258.3260122", \
            "30.80125268, 45.64797044, 67.41517857, 98.17164062, 141.0594904, 201.6004685, 305.5274328" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89301293, 17.60150548, 31.02118125, 57.87630441, 111.5871716, 219.0111367, 433.8603183", \
            "11.11009855, 17.60695381, 31.02467219, 57.88092161, 111.5886093, 219.0122566, 433.8604048", \
            "12.71843633, 18.71352918, 31.43555345, 57.87629158, 111.589391, 219.012307, 433.8605751", \
            "17.32824395, 22.55695793, 34.20414383, 59.19789012, 111.6504563, 219.0120826, 433.860265", \
            "24.32882464, 31.17225363, 42.49959297, 65.36360611, 114.8181512, 219.2634339, 433.8605567", \
            "36.28868353, 45.0491376, 59.210445, 82.44902785, 127.8206955, 226.1204369, 434.5057396", \
            "55.72658459, 67.91189833, 86.53329302, 115.4542315, 162.3581598, 252.7949819, 448.7591488" \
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
      capacitance : 0.3205908886;
      rise_capacitance : 0.3204957356;
      fall_capacitance : 0.3205908886;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3501004409;
      rise_capacitance : 0.3500946345;
      fall_capacitance : 0.3501004409;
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
            "12.83118839, 18.23335048, 28.95304071, 50.32529212, 93.02513993, 178.3979151, 349.1295568", \
            "14.491037, 19.91648093, 30.66487947, 52.06064092, 94.77458466, 180.156073, 350.8920337", \
            "17.5277863, 22.9624983, 33.74199907, 55.17019327, 97.90939471, 183.3063211, 354.0509567", \
            "23.26003785, 28.85585184, 39.65486929, 61.12151015, 103.8992242, 189.3236232, 360.0851626", \
            "32.44293989, 39.54625553, 51.37068932, 72.90411805, 115.7417017, 201.2155676, 372.0100951", \
            "46.36569261, 56.30056243, 71.73858826, 96.25261084, 139.3565798, 224.9339991, 395.7970542", \
            "66.41269947, 81.3483155, 103.4205791, 135.9279935, 185.9436268, 272.2644954, 443.3109724" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.63733088, 28.56871014, 50.43836974, 94.17986347, 181.6642537, 356.6354324, 706.5785173", \
            "17.64802675, 28.5749285, 50.44159179, 94.18226481, 181.6664254, 356.6359894, 706.5786853", \
            "18.02976131, 28.69433968, 50.44352928, 94.18279262, 181.666133, 356.6362351, 706.5787319", \
            "20.00240231, 30.20422105, 51.2069704, 94.24646735, 181.6658445, 356.6361931, 706.5783856", \
            "25.97645838, 35.42988901, 55.13291781, 96.47947498, 182.0471149, 356.6359319, 706.5782505", \
            "37.23249167, 48.11036435, 67.19881227, 105.4898051, 187.2189683, 357.6790932, 706.578525", \
            "57.3948093, 70.80043558, 93.04709577, 131.306166, 206.5447263, 368.8323281, 708.9738895" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.836814034, 13.59506279, 21.01691034, 35.77313765, 65.21736674, 124.0596952, 241.7143998", \
            "11.33226623, 15.11302918, 22.55481957, 37.32569827, 66.77831799, 125.6254775, 243.2829994", \
            "14.39426754, 18.19907446, 25.6693173, 40.46423227, 69.93351307, 128.7904495, 246.4532389", \
            "19.91744684, 24.37768959, 31.92652946, 46.75297066, 76.24838778, 135.1219929, 252.7944766", \
            "27.70934766, 34.13148008, 43.99412041, 59.35589751, 88.89112767, 147.7907536, 265.4793674", \
            "38.05239612, 47.51358159, 61.88470829, 82.91268362, 114.1862272, 173.1428244, 290.8567717", \
            "50.84120934, 64.82420509, 86.08905528, 116.9016986, 160.5379164, 223.8205645, 341.6286422" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.86665119, 20.29926288, 35.1742064, 64.92449591, 124.4145046, 243.3733179, 481.2617434", \
            "13.00807315, 20.31168824, 35.18305907, 64.92500091, 124.4161667, 243.3745753, 481.2619105", \
            "14.24093436, 21.07258878, 35.38686532, 64.9232663, 124.4154777, 243.3746474, 481.2616849", \
            "18.21234414, 24.35694601, 37.5904532, 65.71837742, 124.4146762, 243.3744457, 481.2619864", \
            "26.32157961, 33.04936259, 45.01431046, 70.85460065, 126.4941808, 243.3764831, 481.2623887", \
            "39.31054283, 48.27931742, 62.57173984, 86.56930882, 137.5196657, 248.0906804, 481.2978833", \
            "59.7246164, 72.50606137, 91.95758633, 121.5967232, 169.794449, 270.922818, 491.2928365" \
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
            "12.5242853, 18.026273, 28.81926374, 50.23581277, 92.96003194, 178.3457251, 349.0839242", \
            "13.90287832, 19.45932953, 30.31834216, 51.78743865, 94.54578572, 179.9506569, 350.6989665", \
            "16.9275463, 22.48937334, 33.40212214, 54.94221479, 97.75577202, 183.1951504, 353.9627466", \
            "23.12193067, 28.83117034, 39.72761574, 61.31605244, 104.1974713, 189.6904924, 360.4915367", \
            "32.53085293, 40.58248322, 52.69085022, 74.241976, 117.1564605, 202.7089815, 373.5588199", \
            "46.0764296, 57.8306446, 75.23120805, 100.4320311, 143.2886101, 228.8430023, 399.7327719", \
            "65.38392834, 82.51201762, 107.9712624, 144.3534499, 195.8383494, 281.3912864, 452.2196422" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.63365254, 28.57112155, 50.43664322, 94.18043007, 181.6644979, 356.6353501, 706.5785417", \
            "17.64143731, 28.57719369, 50.44411269, 94.18280077, 181.6656615, 356.6364064, 706.5787266", \
            "18.40183047, 28.78247238, 50.44235259, 94.18233323, 181.6654538, 356.636418, 706.5787309", \
            "22.02131328, 31.37882642, 51.59849218, 94.22008714, 181.6650967, 356.6364185, 706.5787349", \
            "31.02124145, 39.49994108, 57.64962999, 97.42324665, 182.0121773, 356.6364167, 706.578728", \
            "44.59217906, 56.21498754, 74.55433492, 110.3736854, 189.1915234, 357.6483212, 706.5786004", \
            "65.73638839, 81.95360572, 106.623396, 144.5892128, 215.9136227, 372.7990348, 708.9457419" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.331259657, 13.13379411, 20.57577072, 35.33441546, 64.77458012, 123.6111862, 241.2614506", \
            "10.73766411, 14.59322528, 22.0857661, 36.88278242, 66.34689672, 125.1965533, 242.8535956", \
            "13.69447674, 17.57669188, 25.12503246, 39.98079295, 69.48597816, 128.3595789, 246.0295846", \
            "18.71457915, 23.5688149, 31.27024207, 46.18969323, 75.7543192, 134.6687674, 252.362647", \
            "25.60508896, 32.6263179, 43.0353324, 58.67451653, 88.31336332, 147.2884741, 265.0223585", \
            "34.65220429, 44.98178733, 60.16688514, 81.855941, 113.4886028, 172.5557397, 290.349671", \
            "45.68801882, 60.89789251, 83.3133121, 115.0785184, 159.4392238, 223.1216398, 341.041563" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46833416, 18.89214543, 33.75224543, 63.48251577, 122.9445269, 241.8679423, 479.7190695", \
            "11.49207111, 18.8936213, 33.7597604, 63.48584042, 122.946103, 241.8684276, 479.717347", \
            "12.81657333, 19.57555124, 33.88977713, 63.48382191, 122.9458549, 241.8686001, 479.7172053", \
            "17.06817749, 22.961602, 36.04438736, 64.17857155, 122.9443137, 241.8687112, 479.7168435", \
            "25.07244644, 31.9078133, 43.60421928, 69.27273172, 124.9096382, 241.8677017, 479.717536", \
            "37.70735745, 46.87581935, 61.30995668, 85.11796543, 135.8923426, 246.4594191, 479.7394918", \
            "57.41688354, 70.57438224, 90.34135145, 120.1890537, 168.2802849, 269.2436345, 489.6158796" \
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
      capacitance : 0.4626171114;
      rise_capacitance : 0.4626080229;
      fall_capacitance : 0.4626171114;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("41.1875, 41.0625, 41.25, 44, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("29.82395144, 30.45887337, 33.34009448, 44, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5389969274;
      rise_capacitance : 0.5389969274;
      fall_capacitance : 0.5360214576;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.84181384, 10.15952579, 7.691651092, 4.136482402, 0, -4.18252273, -7.585656654", \
            "13.0262669, 11.36612175, 8.878788943, 5.419965338, 1.256892104, -2.986581288, -6.352128471", \
            "15.14672859, 13.44644098, 10.94593727, 7.487411994, 3.280040819, -1.047189141, -4.540620344", \
            "19.05756251, 17.41431983, 14.71307254, 10.94702223, 6.587261102, 2.142982445, -1.500497854", \
            "24.45526387, 22.81755809, 19.83680973, 15.59597384, 10.89811168, 6.295826119, 2.590850315", \
            "31.58834662, 29.87161519, 26.65762105, 21.86939189, 16.31661866, 11.06178132, 7.045865274", \
            "39.31013157, 37.5855642, 34.11869408, 28.74424567, 22.19821767, 15.81, 10.74777582" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.306491931, 0.9257367481, -2.049259229, -8.128272448, -17.48906399, -29.87710222, -44.72506305", \
            "3.746688505, 2.326199028, -0.5419298573, -6.473349575, -15.72589405, -28.09904282, -42.87146451", \
            "6.589589016, 5.090685986, 2.288288089, -3.49678428, -12.70346963, -24.99165565, -39.74907419", \
            "12.2880287, 10.74217321, 7.776268839, 2.119917437, -7.065678995, -19.55566578, -34.56211853", \
            "23.16670962, 21.52033307, 18.33854609, 12.46094689, 3.269001673, -9.743059879, -25.74139218", \
            "40.58763586, 38.97922827, 35.61911514, 29.35417048, 19.87804122, 6.623909596, -10.65455805", \
            "67.55652582, 65.88374953, 62.47691771, 56.095, 46.28480153, 32.7276137, 14.85006273" \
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
            "-4.19, -3.095, -1.25670011, 1.149853478, 4.236152681, 7.80222787, 10.36646033", \
            "-5.366168903, -4.384358298, -2.585695731, -0.095, 3.095, 6.652967145, 9.243851488", \
            "-7.405, -6.409486164, -4.637977773, -2.095, 1.123207074, 4.753851846, 7.5", \
            "-10.39728755, -9.269144291, -7.468818947, -5, -1.76002861, 1.905, 4.722792603", \
            "-14.55179464, -13.26992432, -11.25650668, -8.603452161, -5.249975879, -1.663686715, 1.095", \
            "-19.30669938, -18, -15.71471771, -12.71293548, -9.130431952, -5.273252736, -2.612103766", \
            "-23.0199419, -21.70137715, -19.33548958, -16.095, -12.12918922, -7.905, -4.758494299" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.30772342, 13.7746332, 16.67787883, 22.31046759, 30.45247423, 41.43949063, 54.63240063", \
            "10.27510314, 11.72976273, 14.67178616, 20.3185134, 28.57495058, 39.68821009, 52.98843662", \
            "6.923812656, 8.333141125, 11.28440897, 17.09743817, 25.4913693, 36.75792717, 50.224105", \
            "2.35967067, 3.710141239, 6.620899451, 12.43405033, 21.01482293, 32.36905593, 46.03957088", \
            "-4.549899954, -3.287431305, -0.5556120043, 5.338370264, 14.32403035, 26.10993802, 40", \
            "-15.73515079, -14.58745739, -12.13779742, -6.480699517, 3.16763196, 16.20358806, 31.27148085", \
            "-32.90947878, -31.80795228, -29.56956582, -24.76303765, -15.86632268, -1.649433955, 15.75474719" \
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
            "56.47436198, 62.36765141, 72.05874827, 88.25485701, 117.4677392, 174.4202462, 287.7931079", \
            "57.96132012, 63.85336154, 73.54399946, 89.74018212, 118.9536389, 175.9049679, 289.2777533", \
            "60.95293598, 66.84518731, 76.53605437, 92.73273212, 121.9451305, 178.8965456, 292.2692668", \
            "66.60701869, 72.50015812, 82.19113479, 98.38736399, 127.5992928, 184.5502015, 297.9230831", \
            "75.32296346, 81.21862618, 90.91155118, 107.1083446, 136.318976, 193.269567, 306.642716", \
            "87.14590319, 93.04445972, 102.7377744, 118.9302837, 148.1397677, 205.0899189, 318.4635398", \
            "102.1414502, 108.0457998, 117.7412778, 133.9447335, 163.1550492, 220.1018175, 333.4764915" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.57260179, 28.97011536, 43.8381367, 72.41035604, 130.275581, 248.1973556, 487.4603737", \
            "20.59653256, 28.99161245, 43.84999207, 72.41464841, 130.2768725, 248.1973372, 487.4607234", \
            "20.60032395, 28.98426057, 43.85168099, 72.41178889, 130.2783489, 248.1987563, 487.4604491", \
            "20.60077668, 28.99012979, 43.85117717, 72.41397312, 130.2773967, 248.1985356, 487.4607257", \
            "20.61318736, 28.98279423, 43.85320518, 72.41937085, 130.2828169, 248.2006669, 487.4603899", \
            "20.62745644, 28.98649449, 43.85147223, 72.42061505, 130.280707, 248.1998767, 487.4609683", \
            "20.64862053, 29.01045727, 43.8788612, 72.44386839, 130.2980064, 248.2046125, 487.457837" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "53.67692892, 59.73309771, 69.0169895, 82.45202924, 104.4187179, 144.6992409, 223.5354602", \
            "55.18470378, 61.23959003, 70.52337262, 83.96063993, 105.9280961, 146.2085413, 225.0442439", \
            "58.21762995, 64.2723887, 73.55549226, 86.99429184, 108.9619068, 149.2426309, 228.0783849", \
            "64.00294637, 70.0601445, 79.34747624, 92.78820304, 114.7581783, 155.0393928, 233.8753434", \
            "72.92244607, 78.97595637, 88.26318681, 101.7087874, 123.6823176, 163.9655588, 242.8023612", \
            "85.14286556, 91.19885835, 100.4959302, 113.9574973, 135.9402927, 176.2272409, 255.0652435", \
            "100.837895, 106.8751735, 116.1599428, 129.6210568, 151.6123041, 191.9079293, 270.7549261" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.67322925, 28.32105184, 38.72818275, 57.4203128, 94.14100461, 170.1331871, 327.131257", \
            "21.69686812, 28.32771464, 38.73914757, 57.42977876, 94.14441883, 170.1351212, 327.1310996", \
            "21.71819039, 28.34968357, 38.74133737, 57.43018887, 94.14853326, 170.1383429, 327.1318903", \
            "21.74243106, 28.37541125, 38.77541107, 57.45037132, 94.1548884, 170.1384814, 327.1324774", \
            "21.76419844, 28.39496439, 38.79257999, 57.46224549, 94.15871234, 170.1401239, 327.1327153", \
            "21.84170645, 28.49632158, 38.883708, 57.5239139, 94.20125818, 170.1607278, 327.140116", \
            "21.89955235, 28.51852217, 38.887062, 57.5291377, 94.19720354, 170.1662228, 327.1489551" \
          );
        }
      }
    }
  }
}

/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner FF, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_FF_fresh) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=FF scenario=fresh dvth_mv=0";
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
      capacitance : 0.6780127695;
      rise_capacitance : 0.6779939665;
      fall_capacitance : 0.6780127695;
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
            "4.937142794, 6.935559426, 10.84483484, 18.57255833, 33.95591666, 64.67869578, 126.1002953", \
            "6.385440067, 8.380016249, 12.29813177, 20.04500311, 35.44671613, 66.18204021, 127.6100321", \
            "8.606758479, 11.20362703, 15.25338358, 23.01470759, 38.4437444, 69.19868408, 130.640126", \
            "11.73910118, 15.37984687, 20.80210188, 29.00523618, 44.45340076, 75.23455816, 136.6952899", \
            "16.05052232, 21.19352957, 28.86338997, 39.98908883, 56.50415773, 87.32629501, 148.8132103", \
            "22.07709839, 29.19423778, 40.0109606, 55.7957262, 78.35457766, 111.5047065, 173.0677219", \
            "30.71890318, 40.42995244, 55.3610537, 77.59294165, 109.6402063, 155.0820208, 221.5071476" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.17881549, 10.33438156, 18.9338032, 36.14549149, 70.57347252, 139.4252733, 277.1309699", \
            "7.06133975, 10.91842663, 19.10967261, 36.15343548, 70.57622947, 139.4251702, 277.1309286", \
            "9.389379885, 12.79223219, 20.39707145, 36.66237247, 70.57591364, 139.4259335, 277.1315522", \
            "13.29193741, 17.44737882, 24.36959461, 39.43679688, 71.78867101, 139.447575, 277.1318151", \
            "19.03303997, 24.64816245, 33.32611911, 47.50961666, 77.55115995, 142.0752991, 277.2038904", \
            "27.72439375, 35.52214309, 47.35682932, 65.14577051, 93.81440375, 153.8030001, 282.6457582", \
            "41.36285277, 52.0497664, 68.42269758, 92.76357692, 128.7844384, 186.4334408, 306.3196923" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.596834436, 6.381461843, 9.865689463, 16.76096215, 30.50199665, 57.95455716, 112.8434065", \
            "5.907066657, 7.738418498, 11.24593069, 18.15932278, 31.91270306, 59.37363116, 114.2673475", \
            "7.731567602, 10.23847144, 14.03416675, 20.97180892, 34.7486254, 62.22311648, 117.1255108", \
            "10.15880274, 13.66144523, 18.88512069, 26.62180063, 40.42841202, 67.92334414, 122.8382763", \
            "13.20856807, 18.10816522, 25.46116338, 36.16737754, 51.79289921, 79.33957947, 134.2714669", \
            "16.81386022, 23.61988834, 33.91895814, 49.02237385, 70.72108224, 102.133538, 157.1613764", \
            "20.62356668, 30.0153834, 44.31947081, 65.49170668, 96.13141631, 139.8240937, 202.8149611" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.191342868, 8.602006598, 15.74386279, 30.06623179, 58.72009425, 116.0312735, 230.6551272", \
            "6.161359981, 9.293871701, 16.01364194, 30.07079361, 58.72289913, 116.0329691, 230.6549129", \
            "8.401574192, 11.24212117, 17.43169899, 30.77681776, 58.75638053, 116.0334038, 230.65582", \
            "11.7266029, 15.42899797, 21.50152975, 33.79335588, 60.32551704, 116.1602315, 230.6556477", \
            "17.12217974, 21.9318441, 29.61165656, 42.06114373, 66.6048452, 119.4664888, 230.9552328", \
            "25.67329648, 32.23667242, 42.35491674, 58.04048048, 83.18038217, 132.2367142, 237.7630764", \
            "39.59343559, 48.68426297, 62.4369939, 83.19615993, 114.9233036, 165.4380739, 263.5157843" \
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
      capacitance : 0.5734197367;
      rise_capacitance : 0.5734074651;
      fall_capacitance : 0.5734197367;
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
            "13.05269137, 15.39797514, 19.56413757, 27.44806741, 42.96588046, 73.88643053, 135.6688246", \
            "14.39751239, 16.7317729, 20.90005557, 28.7836978, 44.30665453, 75.22899277, 137.0122447", \
            "17.07819041, 19.41025595, 23.57396696, 31.46702343, 46.99795977, 77.93004592, 139.718591", \
            "21.40259627, 23.79526974, 28.00853975, 35.90918947, 51.44348889, 82.3817605, 144.1754257", \
            "27.28094595, 29.78138653, 34.04689846, 41.98940371, 57.57839432, 88.50587619, 150.2959961", \
            "34.89731633, 37.65627457, 42.08499635, 50.02215088, 65.55011294, 96.54273608, 158.3271562", \
            "44.2428711, 47.47025348, 52.34383585, 60.4484468, 75.91274327, 106.7912478, 168.6078347" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.705597248, 11.82563746, 20.21121793, 37.32351345, 71.97933042, 141.6738189, 281.2597527", \
            "7.738003797, 11.83340032, 20.23717681, 37.33336256, 71.98095746, 141.6742825, 281.26021", \
            "7.852731255, 11.93193055, 20.25268932, 37.3366235, 71.98205895, 141.6745378, 281.2596971", \
            "8.511112958, 12.4550874, 20.6176507, 37.5413747, 72.05448611, 141.681899, 281.2596001", \
            "9.718022717, 13.49023156, 21.38800817, 38.03407933, 72.33540491, 141.835197, 281.2992795", \
            "11.81129488, 15.38854048, 22.83203889, 38.92158853, 72.82240105, 142.0632083, 281.4760589", \
            "15.02691743, 18.67442726, 25.64642631, 40.85505772, 73.86310125, 142.5475816, 281.7122431" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.58821014, 15.86672805, 19.75971234, 26.90797737, 40.79826792, 68.41825042, 123.5927316", \
            "15.00190613, 17.27703956, 21.17556605, 28.32518076, 42.21739434, 69.83809852, 125.0134017", \
            "17.89721115, 20.16848312, 24.06970232, 31.23109727, 45.13294903, 72.76083317, 127.9390879", \
            "22.94462456, 25.29977985, 29.26021665, 36.43637019, 50.34323675, 77.97528403, 133.1565004", \
            "30.13384881, 32.66828171, 36.80480977, 44.11583997, 58.0835029, 85.69053454, 140.8582384", \
            "40.0799812, 42.91454345, 47.35530334, 54.83411176, 68.81392918, 96.48277304, 151.6267656", \
            "53.8982829, 57.16233748, 62.12925057, 70.01481726, 84.08134039, 111.6436009, 166.8063787" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.153591189, 10.65031516, 17.63334052, 31.82761007, 60.6791977, 118.9373995, 235.8604355", \
            "7.179121307, 10.70254472, 17.65368199, 31.8376023, 60.68153552, 118.9392685, 235.8598039", \
            "7.291081141, 10.72633883, 17.69474187, 31.85550098, 60.68727332, 118.938086, 235.8611563", \
            "8.047018148, 11.34542242, 18.08497887, 32.07683148, 60.7670613, 118.9532202, 235.8619688", \
            "9.399265827, 12.64946603, 19.20930023, 32.87696893, 61.2473605, 119.1683766, 235.8978664", \
            "11.61405906, 14.83642446, 21.08476881, 34.25243234, 62.11366505, 119.6020591, 236.140193", \
            "14.85803317, 18.13724261, 24.24002508, 36.73088776, 63.6704915, 120.4020065, 236.4941526" \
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
      capacitance : 0.3636028558;
      rise_capacitance : 0.3636028558;
      fall_capacitance : 0.35912649;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3862412739;
      rise_capacitance : 0.3862080441;
      fall_capacitance : 0.3862412739;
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
            "8.249608535, 11.19761863, 17.00529971, 28.53292219, 51.52154096, 97.45564993, 189.2983158", \
            "9.664748532, 12.62313651, 18.45341348, 30.0041072, 53.01005094, 98.95477626, 190.8036404", \
            "12.62496619, 15.57906295, 21.41204084, 32.98203243, 56.01214928, 101.975265, 193.8357036", \
            "17.42540414, 21.23478866, 27.423422, 38.99688298, 62.04230454, 108.025051, 199.9006238", \
            "24.40768428, 29.68687927, 38.10974255, 51.11235919, 74.16790237, 120.1575409, 212.0438187", \
            "34.66728746, 41.93689067, 53.65853904, 71.603454, 98.45208098, 144.5081056, 236.3876324", \
            "50.48616415, 60.24837325, 76.26280301, 101.2175609, 138.4262513, 193.0696312, 285.1892978" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.55490026, 17.94545111, 30.76055804, 56.40010362, 107.6732002, 210.2035862, 415.2407098", \
            "11.96001424, 18.10523251, 30.76935714, 56.40376088, 107.6720474, 210.2031928, 415.2406255", \
            "13.60102838, 19.34673886, 31.40322558, 56.46837001, 107.6738845, 210.2041855, 415.2408982", \
            "17.91013198, 23.16056597, 34.36196944, 58.14579251, 107.9388443, 210.2045655, 415.2405535", \
            "24.99627433, 31.57845563, 42.47986171, 64.54764674, 111.6976248, 210.893425, 415.2408546", \
            "35.31163063, 44.25625733, 58.54058356, 81.11825436, 124.9819979, 218.8312216, 416.7964899", \
            "50.62667828, 62.82812465, 82.31051176, 112.2633051, 158.3556576, 245.8680456, 433.1054635" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.170745482, 8.429055203, 12.9140089, 21.84482515, 39.68069139, 75.33962581, 146.6495756", \
            "7.128836388, 9.407680254, 13.90200157, 22.84392523, 40.68821325, 76.35193287, 147.6637678", \
            "8.597073452, 11.18767, 15.79897713, 24.76355435, 42.62363559, 78.29606091, 149.6134447", \
            "10.66240637, 13.87036227, 19.23611492, 28.57091909, 46.46549417, 82.15886394, 153.4868921", \
            "13.0187833, 17.4391659, 24.33380157, 35.34574752, 54.11941961, 89.86958531, 161.223371", \
            "14.87576331, 21.19853219, 30.82397335, 45.22268908, 67.58157594, 105.2241199, 176.680863", \
            "14.84866659, 23.76506162, 37.42149372, 57.55624318, 87.00626343, 132.0749155, 207.4456543" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.020305579, 12.77395979, 22.34691853, 41.49800386, 79.80375948, 156.4208155, 309.6553526", \
            "8.489561012, 13.07468121, 22.4585061, 41.5010188, 79.80376782, 156.4225777, 309.6561158", \
            "9.807158413, 14.10838233, 23.16232254, 41.82725572, 79.81080116, 156.4219788, 309.6560138", \
            "12.5676226, 17.08238241, 25.55050655, 43.43407486, 80.57706561, 156.4691137, 309.6560493", \
            "17.64796, 22.5747379, 31.61090896, 48.61110865, 84.04581181, 158.077648, 309.7729629", \
            "26.85530478, 32.6114068, 42.73134389, 60.85881939, 94.81951007, 165.3148088, 313.0825674", \
            "42.57458226, 49.94042162, 62.23364126, 82.98407669, 119.4069526, 187.2559146, 327.8781638" \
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
            "7.422627619, 10.48410625, 16.39303764, 27.98889785, 51.01534578, 96.96962481, 188.8229593", \
            "8.744665518, 11.80331434, 17.75189351, 29.40693835, 52.4793207, 98.4617702, 190.3310246", \
            "11.54220766, 14.65664084, 20.59341607, 32.28792591, 55.42172034, 101.4507658, 193.3486593", \
            "15.71710143, 19.94667469, 26.48613188, 38.17444246, 61.34924968, 107.4361594, 199.3787068", \
            "21.78769964, 27.66492326, 36.66740458, 50.16144302, 73.34036617, 119.4649997, 211.4564328", \
            "30.73258503, 38.82296028, 51.37518151, 70.04611973, 97.45549583, 143.6753096, 235.6947692", \
            "44.47651398, 55.42125208, 72.64228142, 98.69145074, 136.7708507, 192.0391157, 284.3512927" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.975792982, 16.37001593, 29.18550273, 54.80711511, 106.0579477, 208.5585169, 413.5625652", \
            "10.39615703, 16.49517065, 29.19217768, 54.81148583, 106.0571065, 208.5581277, 413.5610569", \
            "12.21042019, 17.80864712, 29.78502577, 54.8307829, 106.0594823, 208.5593207, 413.5612966", \
            "16.87478108, 21.90746386, 32.85153616, 56.50204379, 106.2800322, 208.558673, 413.5604821", \
            "23.52672158, 30.38028814, 41.26071749, 63.0468418, 110.0278704, 209.2026494, 413.5607121", \
            "33.45444115, 42.76223613, 57.32880964, 79.93953816, 123.4675508, 217.1351482, 415.0735873", \
            "48.53425146, 61.12454065, 80.97010143, 111.1767807, 157.249642, 244.3481225, 431.3767185" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.064728792, 8.365406995, 12.87940402, 21.82958528, 39.67620059, 75.34074535, 146.653611", \
            "7.324863495, 9.63804184, 14.1783357, 23.14834452, 41.0096045, 76.68214995, 147.9995832", \
            "9.389788566, 12.22470413, 16.81389702, 25.81000858, 43.6936262, 79.38070426, 150.7059587", \
            "11.95722472, 15.87370758, 21.85638439, 31.17316952, 49.07791519, 84.78123255, 156.1174467", \
            "14.9389015, 20.39781872, 28.74736322, 41.10842721, 59.89326085, 95.61195962, 166.9538256", \
            "17.91166675, 25.45336009, 37.10063029, 54.42672277, 79.60035057, 117.3341328, 188.6814482", \
            "19.76940559, 30.13342713, 46.2336643, 70.40835835, 105.7444307, 156.5739, 232.2172512" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.00027716, 12.77018161, 22.34786653, 41.49773295, 79.80374276, 156.4208005, 309.6553624", \
            "8.746405557, 13.1539462, 22.42417377, 41.50358939, 79.80731234, 156.421414, 309.6552589", \
            "10.90114473, 14.92299129, 23.55446513, 41.83998629, 79.80692784, 156.4223684, 309.6561221", \
            "14.78183782, 19.48277735, 27.3814599, 44.45194666, 80.75025273, 156.4219192, 309.6560097", \
            "20.51456497, 26.28822245, 35.99173434, 52.36086569, 86.29794113, 158.5832891, 309.6556569", \
            "30.11503147, 37.48956896, 49.46652684, 69.06175344, 102.3474248, 170.0287362, 314.2644612", \
            "45.92137568, 55.82070811, 71.37898321, 95.88414486, 135.3078625, 202.3146723, 337.5117339" \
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
      capacitance : 0.3605941421;
      rise_capacitance : 0.360507748;
      fall_capacitance : 0.3605941421;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3875987239;
      rise_capacitance : 0.3875987239;
      fall_capacitance : 0.3875769201;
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
            "7.421199904, 10.25284141, 15.85951644, 27.01535652, 49.28579065, 93.8024785, 182.8225148", \
            "8.532699222, 11.37836991, 17.00078634, 28.17370579, 50.45603105, 94.9800493, 184.0041429", \
            "10.42742213, 13.49600931, 19.14248303, 30.34380638, 52.64927511, 97.18810031, 186.2209163", \
            "13.08165403, 16.86561189, 23.28140431, 34.61944646, 56.96835048, 101.5361038, 190.5867538", \
            "16.5685502, 21.60700429, 29.66886523, 42.80210522, 65.56740417, 110.2033171, 199.2904942", \
            "20.84640008, 27.76945211, 38.58672783, 55.29177005, 81.88922063, 127.4847433, 216.6815925", \
            "25.99265187, 35.43516827, 50.19092667, 72.6102239, 106.6045855, 160.118638, 251.3492109" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.23748734, 16.34806177, 28.57906172, 53.0514298, 101.9958517, 199.8884731, 395.6768913", \
            "10.61401551, 16.52564983, 28.59819018, 53.05240905, 101.9984145, 199.8900369, 395.677173", \
            "11.86041248, 17.50816054, 29.23453046, 53.2145995, 101.998246, 199.8901207, 395.6771473", \
            "15.10641604, 20.52473575, 31.54023286, 54.697717, 102.4739966, 199.8903342, 395.6770353", \
            "20.74431171, 26.85999981, 38.10623585, 59.77012209, 105.7065458, 200.9823796, 395.6765085", \
            "30.44262112, 37.65304116, 50.36099437, 73.02324268, 116.2973189, 207.7649173, 398.0019146", \
            "45.75447309, 55.09629401, 70.74317548, 97.05701143, 142.7898248, 229.3565443, 411.888827" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56370982, 10.20970376, 15.41371592, 25.73692619, 46.31966417, 87.44384549, 169.6681345", \
            "8.898103599, 11.56032342, 16.78421913, 27.12719968, 47.72268822, 88.85520424, 171.0842876", \
            "11.58558058, 14.34063752, 19.58033241, 29.94250764, 50.55833616, 91.70355277, 173.940095", \
            "15.61342942, 19.29910311, 25.22759081, 35.61613393, 56.24796094, 97.40794721, 179.6550244", \
            "21.17561974, 26.25123589, 34.3733756, 46.88283287, 67.68135034, 108.8486199, 191.1005295", \
            "28.88630397, 35.80307494, 46.99957522, 64.2569353, 90.08427936, 131.8031296, 214.0435714", \
            "39.8428146, 49.15930958, 64.36145746, 88.12658903, 123.8561507, 176.4227467, 260.0398234" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.72952871, 15.04578859, 25.73084929, 47.10548881, 89.86334201, 175.3699428, 346.3652636", \
            "10.20717989, 15.28905165, 25.75007378, 47.11004191, 89.8664792, 175.3700036, 346.3660245", \
            "11.96903978, 16.65566297, 26.56288848, 47.26367473, 89.8636492, 175.3713278, 346.365776", \
            "16.0465951, 20.63127794, 29.75698267, 49.26369214, 90.35026484, 175.3710157, 346.3660854", \
            "22.50044489, 28.30169864, 38.01751325, 56.12126199, 94.74150767, 176.5506932, 346.3654347", \
            "32.48135781, 40.09562918, 52.5429491, 72.72435903, 108.9172894, 185.7489873, 348.9495788", \
            "48.19465664, 58.44994299, 74.93178958, 100.8914625, 142.0343369, 214.5216708, 367.769159" \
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
            "7.148556443, 10.04722583, 15.70311746, 26.89144293, 49.18059579, 93.70752454, 182.7328489", \
            "8.408944367, 11.30860155, 16.99126433, 28.21265451, 50.52586111, 95.06757004, 184.1009262", \
            "10.83550636, 13.96003243, 19.65043761, 30.89584894, 53.24321432, 97.80814931, 186.8555998", \
            "14.08949377, 18.41343853, 25.09686509, 36.35048189, 58.71270057, 103.3015278, 192.3673999", \
            "18.32085, 24.29350396, 33.49182498, 47.24625488, 69.75832299, 114.3443924, 203.4171884", \
            "23.6916984, 31.8089808, 44.52731654, 63.5874742, 91.54103562, 136.5775108, 225.6075875", \
            "30.42284659, 41.32074776, 58.55566342, 84.88752063, 123.7438511, 180.1298874, 270.2164635" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.23930728, 16.35021456, 28.57934402, 53.05173287, 101.9961656, 199.8887828, 395.6767833", \
            "10.78683563, 16.54317759, 28.58924254, 53.05302228, 101.9986456, 199.8897099, 395.6772103", \
            "12.87848292, 18.15644195, 29.43803569, 53.17139872, 101.9967834, 199.8900407, 395.6763982", \
            "17.58021692, 22.61112664, 32.95934911, 55.27940336, 102.426334, 199.890091, 395.6764353", \
            "23.65874312, 30.65943335, 41.95897981, 62.66188125, 107.0056971, 200.9637488, 395.6765877", \
            "33.39870041, 42.47515752, 57.07463284, 80.47058069, 122.0716497, 210.5024423, 398.0508343", \
            "48.96787112, 60.92267365, 80.0571327, 109.958893, 157.2558399, 240.904805, 417.5091455" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.929420855, 9.653088249, 14.92003648, 25.27845555, 45.88011939, 87.01371553, 169.242582", \
            "8.183554154, 10.92052785, 16.23266483, 26.63742296, 47.27386478, 88.4284115, 170.6687073", \
            "10.62027568, 13.59798732, 18.92581725, 29.38408983, 50.06836531, 91.2582588, 173.5191751", \
            "14.03075257, 18.12011583, 24.43909088, 34.95172991, 55.68347405, 96.919208, 179.2118272", \
            "18.73507628, 24.35920102, 33.03305358, 46.02098351, 67.00527206, 108.2818821, 190.6111901", \
            "25.18883329, 32.87533488, 44.84875711, 62.79766949, 89.17201423, 131.1199804, 213.4746396", \
            "34.0614991, 44.54758543, 60.92454054, 85.73219597, 122.2976488, 175.4761962, 259.3507024" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.30315894, 13.64115179, 24.32034564, 45.68896102, 88.43035242, 173.9144618, 344.8848222", \
            "8.792697139, 13.81516187, 24.33219694, 45.69053975, 88.43165065, 173.9134857, 344.8847643", \
            "10.66751496, 15.23045261, 25.08108774, 45.79753845, 88.42971079, 173.9153222, 344.8847956", \
            "14.84460332, 19.40307484, 28.35973289, 47.76541157, 88.86149333, 173.914979, 344.8849964", \
            "20.92621263, 26.9422475, 36.85517022, 54.71463384, 93.22134154, 175.0318551, 344.8843002", \
            "30.53466331, 38.45278052, 51.16782303, 71.52730728, 107.4935031, 184.2000326, 347.4068365", \
            "45.89853104, 56.54027405, 73.34790525, 99.57667568, 140.8551354, 213.0992198, 366.1988924" \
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
      capacitance : 0.511691808;
      rise_capacitance : 0.5116815284;
      fall_capacitance : 0.511691808;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("25.625, 25.775, 26.9, 40, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("17.89, 18.27310681, 21.38232599, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.615250624;
      rise_capacitance : 0.615250624;
      fall_capacitance : 0.6126614931;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.506674835, 5.341576069, 3.809514424, 1.910489901, -0.3554974992, -3.135218674, -6.036771939", \
            "7.406674835, 6.241576069, 4.709514424, 2.810489901, 0.4445025008, -2.235218674, -5.236771939", \
            "9.047560251, 7.882461485, 6.189047502, 4.166451681, 1.80046428, -0.9699762699, -3.971529535", \
            "11.55802064, 10.29217097, 8.322849257, 6.024345708, 3.574333778, 0.7038932281, -2.197660037", \
            "15.03305599, 13.66645542, 11.33742178, 8.579206301, 5.80628602, 2.73584547, -0.3484263137", \
            "19.77266631, 18.20531483, 15.71156927, 12.53883459, 9.130529366, 5.62873871, 2.21311682", \
            "25.92732737, 24.3415246, 21.58014675, 18.04289287, 14.27006844, 10.21688223, 6.34986479" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.727544417, 0.3326412673, -2.662165032, -7.548948431, -13.98002402, -21.9553918, -31.38005177", \
            "2.737531496, 1.342628347, -1.552177953, -6.438961352, -12.87003694, -20.95438814, -30.49865049", \
            "4.572811842, 3.277908693, 0.3831023934, -4.403681006, -11.00028444, -19.3667997, -29.14322612", \
            "8.185130529, 6.760959313, 3.966153013, -0.8206303856, -7.694401572, -16.42107659, -26.81344527", \
            "13.57448756, 12.15031634, 9.264565992, 4.577782593, -2.314626543, -11.66860447, -22.92615716", \
            "21.69470197, 20.19073347, 17.22518583, 12.46067782, 5.668268688, -4.002893662, -16.35482454", \
            "33.54454005, 32.06077426, 28.98398347, 24.02978334, 17.05752989, 7.230131209, -6.008805791" \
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
            "-3, -2.195, -1.066471352, 0.3855859435, 2.357564024, 4.644462888, 6.873238922", \
            "-3.805, -3.1, -1.871471352, -0.4194140565, 1.452564024, 3.839462888, 6.168238922", \
            "-5.21, -4.405, -3.176471352, -1.724414056, 0.2475640236, 2.534462888, 4.958238922", \
            "-7.01, -6.051425162, -4.722896514, -3.170839218, -1.293861138, 0.9930377264, 3.21181376", \
            "-9.41, -8.297850323, -6.815746837, -5.110114703, -3.028136623, -0.7412377589, 1.577538275", \
            "-12.52364105, -11.42453168, -9.766539933, -7.785019535, -5.527153191, -2.940254326, -0.6214782922", \
            "-16.35092314, -15.20181377, -13.55119767, -11.57705292, -9.296894471, -6.687703497, -4.068927463" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.873467947, 9.11083196, 11.70732017, 15.75803628, 21.26298026, 28.22215214, 36.52563097", \
            "6.759202491, 8.096566504, 10.69305472, 14.79377082, 20.29871481, 27.30788668, 35.71136551", \
            "5.534417642, 6.871781656, 9.46826987, 13.66898597, 19.17392996, 26.23310183, 34.78658066", \
            "3.994113402, 5.231477415, 7.927965629, 12.32868173, 18.02862572, 25.13779759, 33.75684822", \
            "1.521605936, 2.758969949, 5.650458163, 10.34617426, 16.53611825, 24.06968371, 32.90976625", \
            "-2.629932611, -1.547035809, 1.365877437, 6.659951929, 13.7377752, 22.20921993, 31.79653896", \
            "-8.66550224, -7.872642865, -5.295838666, 0.1851603954, 8.476465051, 18.4853691, 29.51014743" \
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
            "34.69633683, 38.12921208, 43.71332369, 52.97926625, 69.19241176, 100.1547125, 161.5401081", \
            "36.02901327, 39.46009484, 45.04404595, 54.31070899, 70.52310793, 101.4836274, 162.8685972", \
            "38.65122829, 42.08443564, 47.66851877, 56.93433061, 73.14727168, 104.1077681, 165.4931362", \
            "42.90304023, 46.33576447, 51.92170515, 61.18851171, 77.40041219, 108.3614378, 169.74691", \
            "48.76542764, 52.19781266, 57.78029149, 67.0466624, 83.25809999, 114.2200681, 175.6056192", \
            "56.5971136, 60.03367221, 65.62078853, 74.89042411, 91.10478422, 122.0641824, 183.4498401", \
            "66.64648981, 70.08244938, 75.66843967, 84.94104405, 101.157452, 132.12058, 193.5073016" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8389378, 17.69141689, 26.2951256, 42.55654018, 75.2747821, 142.0372176, 277.8034589", \
            "12.8520159, 17.70663225, 26.31087792, 42.56097876, 75.27966393, 142.0405205, 277.8028818", \
            "12.86876658, 17.72006508, 26.3022622, 42.56464772, 75.27985417, 142.0368875, 277.8032871", \
            "12.85025576, 17.72121443, 26.31022132, 42.56791876, 75.2840965, 142.0414346, 277.8031279", \
            "12.85482244, 17.70585775, 26.31347421, 42.56233012, 75.2812963, 142.0438836, 277.8041307", \
            "12.88889378, 17.7140974, 26.3283262, 42.57870334, 75.28887732, 142.0466076, 277.8028118", \
            "12.87336347, 17.7085911, 26.33355383, 42.5870723, 75.30099115, 142.0529432, 277.8049569" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.62909085, 37.34953338, 43.32473105, 52.43269851, 67.62581855, 95.73696169, 150.8732113", \
            "34.96859372, 38.690015, 44.66359406, 53.77312187, 68.96629408, 97.0768796, 152.2126747", \
            "37.62829468, 41.34997545, 47.32460909, 56.43648374, 71.6309466, 99.74142837, 154.8770231", \
            "42.05549376, 45.77442825, 51.74799912, 60.86160108, 76.05829568, 104.1702246, 159.3063103", \
            "48.22143811, 51.93772143, 57.91743001, 67.03559765, 82.23694538, 110.3510883, 165.4882858", \
            "56.51121797, 60.21214924, 66.17708014, 75.29500765, 90.50072554, 118.6232566, 173.7650457", \
            "67.39094953, 71.08056222, 77.03688578, 86.15609945, 101.3687052, 129.4946822, 184.6389503" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.32488538, 17.84378712, 25.35595297, 39.08366113, 66.11928441, 121.4641402, 235.0683068", \
            "13.37382591, 17.87554561, 25.38306085, 39.09977452, 66.1273864, 121.4672141, 235.0667553", \
            "13.35035492, 17.86370846, 25.3820821, 39.09171322, 66.12999747, 121.4678608, 235.0691131", \
            "13.36422856, 17.86873123, 25.39569805, 39.09758197, 66.13080487, 121.4694998, 235.0691637", \
            "13.41377927, 17.93815589, 25.43359029, 39.13307264, 66.15327644, 121.4761766, 235.0716363", \
            "13.43192248, 17.95992611, 25.44739862, 39.14548053, 66.1585207, 121.4831182, 235.0782668", \
            "13.55967779, 18.05281373, 25.52064746, 39.18864629, 66.18013498, 121.48952, 235.0801325" \
          );
        }
      }
    }
  }
}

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
}

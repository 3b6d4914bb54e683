/* Written by mural from its own ngspice runs: /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_1y */
/* NBTI dVth on every pMOS gate: 98.120066 mV */
library (mural_TT_wc_1y) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=wc_1y dvth_mv=98.1200661 plant=none";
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
      capacitance : 0.5971350882;
      rise_capacitance : 0.5970804352;
      fall_capacitance : 0.5971350882;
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
            "9.331162487, 13.69413283, 22.22379381, 39.12015124, 72.8031796, 140.1064399, 274.6788652", \
            "11.15628581, 15.53822411, 24.11754354, 41.06004954, 74.77506505, 142.0974936, 276.6801044", \
            "15.02493331, 19.38756473, 27.98558254, 44.98138108, 78.7471218, 146.1026359, 280.7050196", \
            "22.68476193, 27.29182267, 35.86311497, 52.87978267, 86.69793862, 154.1038226, 288.7397662", \
            "35.12403497, 42.06509854, 51.82210084, 68.81970358, 102.6617716, 170.1221699, 304.808479", \
            "54.84133648, 65.68907581, 80.63058813, 100.8783658, 134.7354754, 202.225263, 336.9669745", \
            "86.14534324, 103.1432981, 126.5126249, 157.6393249, 198.9782717, 266.5680351, 401.3511007" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.04894864, 20.77071343, 38.2211796, 73.12619748, 142.939654, 282.5695802, 561.8289931", \
            "12.06224291, 20.7842411, 38.22630207, 73.12768852, 142.9399053, 282.5698661, 561.829452", \
            "12.9342426, 21.04119343, 38.22613855, 73.12959461, 142.9415989, 282.5693178, 561.8293765", \
            "16.28675811, 23.45825524, 39.33518041, 73.1897171, 142.9406965, 282.5704392, 561.829153", \
            "24.68574548, 30.98541695, 44.83046579, 76.04003795, 143.237156, 282.5704244, 561.8289931", \
            "38.71265472, 47.48604967, 60.56863682, 87.72780496, 149.5668807, 283.3929836, 561.829036", \
            "60.99860493, 74.39000761, 93.04956853, 119.8387735, 173.6291223, 296.6748306, 563.7306677" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.055191801, 8.550967188, 13.48512652, 23.31238893, 42.94455671, 82.19488019, 160.6884725", \
            "7.577171616, 10.09588991, 15.04459798, 24.88294087, 44.52150729, 83.77516363, 162.271235", \
            "10.33632038, 13.19513418, 18.17674833, 28.03500573, 47.68779049, 86.94912313, 165.4492737", \
            "14.11460692, 18.31007986, 24.40499809, 34.3359646, 54.01207614, 93.28764712, 171.7954687", \
            "18.92120266, 25.21501042, 34.14799492, 46.74210962, 66.65239221, 105.9594378, 184.4826827", \
            "24.13887561, 33.77754653, 47.24388375, 65.75707303, 91.39507276, 131.2827602, 209.8520134", \
            "27.63698904, 42.55573672, 63.23375362, 91.19858525, 128.9339811, 180.6860397, 260.5447271" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.899541007, 11.87212996, 21.81143106, 41.7026456, 81.4960267, 161.0787174, 320.2463171", \
            "7.409826459, 12.11294534, 21.82785032, 41.70972545, 81.49671227, 161.0784486, 320.246797", \
            "9.352923575, 13.53577132, 22.63695413, 41.83686487, 81.49773138, 161.0791273, 320.2466065", \
            "13.59689426, 17.76674436, 25.89189258, 43.77879358, 81.90754369, 161.0800333, 320.2460043", \
            "20.58017618, 26.02523139, 34.77975823, 50.79091558, 86.17179361, 162.0738797, 320.2468674", \
            "32.29075205, 39.70470454, 51.0223789, 68.75227077, 100.6588539, 171.0016742, 322.4234895", \
            "51.53744375, 62.38889592, 78.00575864, 101.1160226, 136.7655771, 200.4469365, 340.6821734" \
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
      capacitance : 0.5194857652;
      rise_capacitance : 0.5194781404;
      fall_capacitance : 0.5194857652;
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
            "21.25016021, 26.00462713, 34.81297284, 51.88679682, 85.71014372, 153.1822683, 288.0375424", \
            "22.76352213, 27.5142144, 36.32738746, 53.40748241, 87.23374981, 154.7061759, 289.5613611", \
            "25.80147211, 30.53618529, 39.35472766, 56.45700792, 90.30147813, 157.7839653, 292.6435933", \
            "31.6383612, 36.36058361, 45.18453296, 62.31819881, 96.19787367, 163.7043354, 298.5768537", \
            "40.4774665, 45.3119738, 54.23625569, 71.36271163, 105.2578204, 172.7874483, 307.6762714", \
            "52.2927235, 57.24447137, 66.19209034, 83.42807231, 117.421599, 184.9141468, 319.7936491", \
            "66.49740539, 71.77239648, 80.82815202, 97.97707039, 131.9008677, 199.5721616, 334.3656949" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.01658475, 22.55901836, 39.82466418, 74.68462637, 144.7742849, 285.1694874, 566.0196122", \
            "14.01877711, 22.5648952, 39.83291503, 74.68541289, 144.7757268, 285.1703207, 566.0201777", \
            "14.05172996, 22.58483311, 39.837231, 74.68835014, 144.7754121, 285.1702558, 566.0201267", \
            "14.21579177, 22.68434183, 39.88152614, 74.69750813, 144.7765406, 285.1699942, 566.0199847", \
            "15.25657598, 23.5306719, 40.44145884, 75.01083161, 144.8842603, 285.1717904, 566.0198308", \
            "17.10321743, 25.00167928, 41.56104534, 75.77886494, 145.3679859, 285.4854592, 566.0676626", \
            "20.8606691, 28.03302022, 43.68815164, 77.09846855, 146.2148835, 286.0047591, 566.5285458" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "23.8724948, 27.29668607, 32.99360338, 43.27183655, 63.11930961, 102.5459239, 181.2988407", \
            "25.664213, 29.08688739, 34.78568761, 45.06585943, 64.91257929, 104.3388714, 183.0913377", \
            "29.45077639, 32.86946153, 38.57179683, 48.85527887, 68.7058168, 108.1329225, 186.8860224", \
            "37.27976225, 40.69673779, 46.40439057, 56.70088542, 76.56061998, 115.9944229, 194.7504658", \
            "52.74079461, 56.19308876, 61.92909981, 72.24120145, 92.11168543, 131.5521184, 210.3131208", \
            "78.59874291, 82.51756662, 88.64201884, 99.15170106, 118.9977785, 158.3722859, 237.1006572", \
            "119.31671, 124.0698196, 131.0533245, 142.1072452, 162.0836573, 201.4313775, 279.9852409" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.21148148, 16.05866419, 25.62233149, 45.01954602, 84.60692807, 164.8190025, 326.0442387", \
            "11.27294693, 16.07767254, 25.64192577, 45.02528599, 84.60885267, 164.8191983, 326.0451748", \
            "11.26264481, 16.11433542, 25.63912193, 45.02652847, 84.61107476, 164.8205117, 326.0446478", \
            "11.33778672, 16.14602658, 25.67002585, 45.04071152, 84.61064524, 164.8186106, 326.0452255", \
            "12.01149505, 16.65458792, 25.95538357, 45.16828499, 84.65997011, 164.8302846, 326.0449266", \
            "15.2289447, 19.57691997, 28.3165, 46.71501465, 85.44001722, 165.0895161, 326.0641699", \
            "20.99232009, 25.16231211, 33.28842995, 50.48754145, 87.79590049, 166.1760467, 326.4852337" \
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
      capacitance : 0.3264255676;
      rise_capacitance : 0.3264255676;
      fall_capacitance : 0.3215293681;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3484815218;
      rise_capacitance : 0.3484460448;
      fall_capacitance : 0.3484815218;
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
            "16.07670716, 22.506815, 35.21461072, 60.49125345, 110.9413762, 211.7772444, 413.4126525", \
            "17.86849123, 24.34389206, 37.10404681, 62.42357762, 112.9028954, 213.756061, 415.401318", \
            "21.67173582, 28.16105243, 40.96821775, 66.34723007, 116.8745472, 217.7591591, 419.42207", \
            "29.55313448, 36.01020005, 48.81782026, 74.24105938, 124.8296123, 225.7637137, 427.458212", \
            "45.01132546, 51.98481055, 64.75096605, 90.16383306, 140.7941424, 241.7895146, 443.5337674", \
            "70.35653161, 80.91711453, 96.70950609, 122.2515782, 172.8677892, 273.9016341, 475.705247", \
            "110.9181386, 127.2546339, 151.4525279, 185.6295445, 237.2520027, 338.2791088, 540.1152389" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.72560332, 35.80205694, 61.94443442, 114.1957077, 218.6563544, 427.5162914, 845.1679062", \
            "22.73375553, 35.81334063, 61.94618747, 114.1977399, 218.65629, 427.5163998, 845.1672795", \
            "22.85587624, 35.80721027, 61.94722682, 114.1965277, 218.6560948, 427.5168234, 845.167289", \
            "24.79413003, 36.863696, 62.09994278, 114.1980589, 218.6567479, 427.5162209, 845.167525", \
            "31.59964312, 42.26120745, 65.4448224, 115.0269353, 218.6566447, 427.516292, 845.1675328", \
            "47.61296183, 57.7151166, 77.87135501, 123.000184, 221.0342246, 427.516547, 845.1674878", \
            "73.82242645, 88.45279394, 110.3846168, 149.5148179, 238.3007724, 433.1058032, 845.1672211" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.359074089, 11.61867075, 18.11649894, 31.09354252, 57.03793732, 108.921074, 212.684271", \
            "9.595938863, 12.8644734, 19.37022174, 32.35231048, 58.29943738, 110.1839492, 213.9478629", \
            "11.81948675, 15.17114498, 21.69366295, 34.68784457, 60.64236156, 112.5309839, 216.2970534", \
            "15.2014594, 19.25005566, 26.24601669, 39.27580791, 65.2507841, 117.1504693, 220.9224081", \
            "19.88401464, 25.32373041, 33.97777229, 48.32397012, 74.41344255, 126.3506605, 230.1414675", \
            "24.96202006, 33.1079687, 45.19312818, 63.32060299, 92.42847815, 144.677881, 248.5400417", \
            "27.57295545, 40.43595214, 58.86312867, 84.66991571, 121.9323883, 180.6300088, 285.2010995" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.88953938, 17.601003, 31.02232692, 57.87672105, 111.5873343, 219.0111665, 433.8602924", \
            "11.07887073, 17.64212222, 31.02896688, 57.87903233, 111.5879764, 219.0124155, 433.8605387", \
            "11.98810096, 18.35124284, 31.38934482, 57.90509266, 111.5877297, 219.0123745, 433.8604711", \
            "14.81095527, 20.72867759, 33.11463096, 58.89765988, 111.7592153, 219.0121751, 433.8602963", \
            "20.21506321, 26.77148876, 38.71179588, 62.91559007, 113.9818757, 219.4457258, 433.8597667", \
            "30.34869951, 38.05529487, 51.26743249, 75.06591162, 122.7064501, 224.2113256, 434.8171796", \
            "48.74373889, 58.56374843, 74.36934984, 100.7670477, 147.9403884, 242.4237835, 444.7151404" \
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
            "14.79153987, 21.435197, 34.29966873, 59.66843411, 110.1680088, 211.0293164, 412.6782926", \
            "16.37006112, 23.08252487, 36.06383681, 61.53865622, 112.1090139, 213.0111539, 414.6819553", \
            "19.96995604, 26.65727455, 39.71514937, 65.31981562, 116.0021292, 216.977706, 418.6904042", \
            "27.73474276, 34.29462497, 47.30479056, 72.98901075, 123.8071613, 224.8974826, 426.6838752", \
            "42.47005469, 50.14327139, 63.01898231, 88.64240364, 139.5404097, 240.7689539, 442.6710103", \
            "66.10080334, 77.83950845, 94.64735479, 120.5043934, 171.3398735, 272.6465256, 474.6861211", \
            "103.9500681, 122.1553697, 147.9911236, 183.414523, 235.4949069, 336.7462222, 538.8596639" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.06703765, 33.11088511, 59.20754513, 111.4048634, 215.7974968, 424.5836817, 842.1571707", \
            "20.07226817, 33.12064976, 59.2132305, 111.4070837, 215.7985209, 424.5838265, 842.1569624", \
            "20.14353295, 33.11666671, 59.21235851, 111.4038215, 215.7973693, 424.5839775, 842.1567374", \
            "22.3861861, 34.18936249, 59.3246521, 111.4057312, 215.7984089, 424.5841446, 842.156986", \
            "29.81109558, 39.96801002, 62.78557055, 112.1786671, 215.7975509, 424.583847, 842.1569892", \
            "45.93982468, 56.18408691, 75.66268622, 120.3092621, 218.1102335, 424.5834823, 842.1569849", \
            "71.4247406, 86.58183121, 108.8443706, 147.3176147, 235.558385, 430.1036062, 842.1568843" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.255106887, 11.54078437, 18.05669716, 31.0438129, 56.9937572, 108.8797299, 212.6443385", \
            "9.651075662, 12.96366788, 19.49715504, 32.49703248, 58.45403971, 110.3435776, 214.1101078", \
            "12.49042847, 15.83692271, 22.40026325, 35.4213728, 61.39149815, 113.2885286, 217.0589536", \
            "16.53571616, 21.16157849, 28.22034318, 41.27311264, 67.26401881, 119.1737321, 222.9512235", \
            "21.5308039, 28.32470319, 38.34186145, 52.98732523, 79.02150584, 130.9495101, 234.7371696", \
            "26.60190915, 36.79734169, 51.59825253, 72.58064872, 102.5170807, 154.5170272, 258.3188569", \
            "29.07921798, 44.5764972, 66.86604657, 97.94858287, 140.985291, 201.5744823, 305.5089877" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89268328, 17.60150422, 31.020957, 57.87612376, 111.587063, 219.0110702, 433.8602669", \
            "11.09793062, 17.60755426, 31.02461223, 57.88083989, 111.5884565, 219.0122732, 433.8603947", \
            "12.65730961, 18.68857797, 31.43023222, 57.876245, 111.5894458, 219.0122588, 433.8605284", \
            "17.20827678, 22.47366169, 34.16615491, 59.19072007, 111.6504319, 219.0120903, 433.8602415", \
            "24.24004846, 31.06280996, 42.41880643, 65.32986538, 114.8116245, 219.2635953, 433.860525", \
            "36.57231387, 45.18967175, 59.22698408, 82.42381106, 127.8061633, 226.1192008, 434.5065894", \
            "57.18421854, 69.03762886, 87.22064985, 115.7770111, 162.470482, 252.8287413, 448.7705734" \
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
      capacitance : 0.3135048342;
      rise_capacitance : 0.3134128622;
      fall_capacitance : 0.3135048342;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3444897219;
      rise_capacitance : 0.3444753346;
      fall_capacitance : 0.3444897219;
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
            "15.46668932, 22.17193263, 35.48326554, 62.02187639, 115.0437933, 221.0553692, 433.0612421", \
            "17.33414956, 24.07225316, 37.41966031, 63.98731214, 117.0278453, 223.0498785, 435.0612622", \
            "20.80593219, 27.55871931, 40.94163045, 67.5505866, 120.6221687, 226.6635069, 438.6856998", \
            "27.47758477, 34.21972309, 47.61700403, 74.26633841, 127.3823246, 233.4566613, 445.4989829", \
            "39.43797005, 47.2332885, 60.81406657, 87.49667744, 140.6659628, 246.7917505, 458.8703878", \
            "58.94388923, 69.44334534, 86.20679792, 113.9030542, 167.1616033, 273.3662877, 485.5090396", \
            "89.75417184, 105.4081499, 128.7267161, 163.9026749, 220.0544124, 326.4655715, 538.7373485" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.85802452, 33.91717257, 60.03957896, 112.286962, 216.782724, 425.777108, 843.7659988", \
            "20.86481136, 33.92299817, 60.04375667, 112.2872068, 216.7847065, 425.7776062, 843.7660815", \
            "20.90732394, 33.91748177, 60.04247547, 112.2883581, 216.7834426, 425.7779054, 843.766229", \
            "22.23909162, 34.71341325, 60.23654246, 112.2893725, 216.7846073, 425.7774685, 843.7659713", \
            "26.8929922, 38.5050447, 62.80718799, 113.2228996, 216.784859, 425.7775892, 843.7661351", \
            "37.6048608, 49.78611143, 72.1141604, 119.5248261, 219.3738574, 425.7928103, 843.7659564", \
            "57.42699664, 71.99286531, 96.47057554, 140.2316271, 233.3635215, 431.811577, 843.8843475" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.714798627, 13.4679328, 20.88787886, 35.64572245, 65.09409228, 123.9416374, 241.601585", \
            "11.22903013, 14.99996148, 22.43499364, 37.20311832, 66.65739006, 125.5083885, 243.1702551", \
            "14.30604591, 18.10294862, 25.56317182, 40.35052731, 69.81762911, 128.6757589, 246.3414982", \
            "19.80084009, 24.28024234, 31.83379683, 46.65130674, 76.1405534, 135.0119512, 252.6850768", \
            "27.45911528, 33.95857092, 43.8763567, 59.26003939, 88.7910016, 147.6865145, 265.373537", \
            "37.32379762, 47.02906104, 61.60320145, 82.75042376, 114.0751725, 173.0377305, 290.7520854", \
            "48.50689092, 63.21843959, 85.13017972, 116.3942552, 160.2808634, 223.6700424, 341.5037762" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.66849662, 20.09221775, 34.95950312, 64.7057507, 124.1955674, 243.1525227, 481.0386309", \
            "12.81309752, 20.10242242, 34.96664162, 64.7087911, 124.1954146, 243.1535221, 481.0388282", \
            "14.00918308, 20.85850201, 35.16712809, 64.7108391, 124.1954096, 243.1533468, 481.0389768", \
            "17.9241502, 24.10403457, 37.35757642, 65.50160692, 124.198365, 243.1526734, 481.039164", \
            "26.03645659, 32.78430315, 44.76595343, 70.62138161, 126.2744216, 243.1571391, 481.0390937", \
            "39.38586769, 48.26209841, 62.44698399, 86.38329632, 137.3099421, 247.8728652, 481.0757773", \
            "61.12704394, 73.62307126, 92.64059543, 121.8525977, 169.7767646, 270.7639249, 491.0861417" \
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
            "15.26974816, 22.10431586, 35.50766104, 62.10209195, 115.1547631, 221.1825035, 433.1966195", \
            "16.74379934, 23.65218019, 37.14180162, 63.8038458, 116.8998647, 222.9518069, 434.9787283", \
            "20.02874231, 26.95113077, 40.51793937, 67.27267413, 120.439819, 226.5359421, 438.5874844", \
            "27.05326163, 33.89496502, 47.45486341, 74.28421823, 127.5442841, 233.7118582, 445.8073213", \
            "39.77022581, 48.13928908, 61.71312884, 88.51123492, 141.835544, 248.091704, 460.2559422", \
            "59.43356119, 71.76629269, 89.88692445, 117.3964148, 170.6495844, 276.9472707, 489.1885668", \
            "89.81359601, 108.3268317, 135.2251488, 173.1880181, 228.7863454, 334.9391176, 547.1748622" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.8546991, 33.91727574, 60.03952132, 112.2870147, 216.7830834, 425.7771875, 843.7659271", \
            "20.86924815, 33.92171964, 60.04152226, 112.2886899, 216.7849119, 425.7773713, 843.7659838", \
            "21.03022501, 33.92286787, 60.04289969, 112.286816, 216.7840972, 425.7779017, 843.7662364", \
            "23.56455824, 35.32234624, 60.30581057, 112.2893619, 216.7849153, 425.7773827, 843.7660776", \
            "31.40473986, 41.57792584, 64.29789482, 113.4696239, 216.7845173, 425.7779169, 843.7662036", \
            "46.34280003, 58.09443503, 78.01718277, 122.5393624, 219.9537678, 425.7778385, 843.7662283", \
            "70.06267761, 86.04453736, 110.6778025, 151.122889, 239.1755344, 433.0067122, 843.766236" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.325486105, 13.09707692, 20.51505041, 35.25888986, 64.69055061, 123.52282, 241.1708487", \
            "10.77466468, 14.59390667, 22.05098527, 36.82250932, 66.2716541, 125.1129651, 242.7656295", \
            "13.76383572, 17.62108326, 25.12870076, 39.94685138, 69.42598291, 128.2843779, 245.946201", \
            "18.80826519, 23.64378313, 31.31331581, 46.19191473, 75.71893918, 134.6079625, 252.2871418", \
            "25.60599193, 32.6778419, 43.09367351, 58.70714962, 88.30902078, 147.2493498, 264.9595619", \
            "34.13090292, 44.72729948, 60.09352675, 81.85981832, 113.4944177, 172.5363142, 290.3024572", \
            "43.22231376, 59.33144673, 82.48786547, 114.7312041, 159.3216419, 223.0710542, 340.9905949" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46834037, 18.89277467, 33.75330018, 63.4821184, 122.9441776, 241.8680172, 479.7189849", \
            "11.47616561, 18.89362623, 33.76005, 63.48511377, 122.9459677, 241.8685769, 479.7171155", \
            "12.74171297, 19.55060052, 33.88919321, 63.483184, 122.9454721, 241.8686639, 479.7169469", \
            "16.93553804, 22.86216165, 36.01396797, 64.17777834, 122.9439684, 241.8686246, 479.7170013", \
            "25.02934358, 31.80729139, 43.51135528, 69.24161363, 124.9114569, 241.8674517, 479.7175142", \
            "38.3036935, 47.21549309, 61.4028362, 85.10514203, 135.8850585, 246.4683534, 479.7405708", \
            "59.86941776, 72.49030869, 91.54703096, 120.7551947, 168.4667995, 269.3020114, 489.6403479" \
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
      capacitance : 0.4577688384;
      rise_capacitance : 0.4577609946;
      fall_capacitance : 0.4577688384;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("47.0625, 46.6875, 46.4375, 47.875, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("34.13475186, 34.90876896, 38, 49.595, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.528461647;
      rise_capacitance : 0.528461647;
      fall_capacitance : 0.5254733656;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.91857864, 11.19022116, 8.641702258, 4.800650614, 0.3317867235, -3.603657073, -5.342005638", \
            "14.10250254, 12.41633259, 9.815067203, 6.055668846, 1.566935508, -2.375271355, -4.240114069", \
            "16.19273912, 14.5103097, 11.90957172, 8.149170096, 3.654176894, -0.5344870309, -2.371182421", \
            "20.20983398, 18.47632316, 15.69281966, 11.7545233, 7.130624253, 2.709157624, 0.5145385586", \
            "25.5309947, 23.8169081, 20.91873748, 16.49844256, 11.55948586, 6.97541669, 4.625131088", \
            "32.29406004, 30.59847569, 27.39778924, 22.54739961, 16.76749419, 11.6921363, 9.077280452", \
            "38.95060549, 37.15680899, 33.69583712, 28.19045712, 21.43145537, 15.14509953, 11.58929031" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.341478634, 1.973546175, -0.8079429897, -6.702467151, -16, -28.60945302, -43.35171873", \
            "4.97030889, 3.542575661, 0.9077154107, -4.803265985, -13.94452124, -26.40857265, -41.0901517", \
            "8.176151663, 6.697177558, 4, -1.428196418, -10.43931467, -22.66545614, -37.14967722", \
            "14.65781574, 13.08725454, 10.21693784, 4.886682769, -3.905, -16.095, -30.57448714", \
            "27.69339946, 26.07623688, 23.04127997, 17.34768936, 8.509740234, -3.905, -18.97586421", \
            "50.29123224, 48.67139253, 45.40615158, 39.23575989, 30.00550348, 17.33322389, 1.195003345", \
            "87.17053839, 85.52604941, 82.13856827, 75.69879946, 65.94348255, 52.76641432, 36.19077545" \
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
            "-4.20652483, -3.095, -1.129658352, 1.343377534, 4.371129903, 7.482924363, 8.595", \
            "-5.405, -4.381982166, -2.482187419, 0.06766529431, 3.187168469, 6.306550831, 7.405", \
            "-7.430508105, -6.445198449, -4.615205494, -2, 1.311566267, 4.493853355, 5.70238162", \
            "-10.45430954, -9.319014245, -7.547737084, -4.905, -1.721281611, 1.64021863, 3", \
            "-14.54319476, -13.2340486, -11.28764831, -8.584456798, -5.216436093, -1.852035914, -0.5014662227", \
            "-18.98401895, -17.65303428, -15.41210495, -12.4597721, -8.905, -5.326351538, -4", \
            "-21.27060408, -19.905, -17.60049312, -14.29347452, -10.44176245, -6.533392292, -4.864676919" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.60785895, 14.03961365, 16.98847922, 22.59154576, 30.90296939, 41.78808454, 54.58664584", \
            "10.1738853, 11.65960051, 14.53796436, 20.2742141, 28.63541873, 39.70720175, 52.61588509", \
            "5.770113611, 7.151096818, 10.09612417, 16, 24.68307234, 36, 49.11936983", \
            "-0.5214653852, 0.7906343266, 3.627564393, 9.433678916, 18.27821076, 29.83214972, 43.31523386", \
            "-10.1696506, -8.910383768, -6.418381799, -0.828237378, 8.220529458, 20.31345325, 34.08907366", \
            "-26.6301048, -25.36824743, -23.03989798, -17.98759976, -8.831108827, 4.2200155, 19.35588209", \
            "-52.95760922, -51.68142186, -49.32910831, -44.85111571, -36.9933007, -24.02247853, -6.656873914" \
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
            "63.48956348, 70.20978916, 81.41098933, 100.2550631, 134.7186201, 202.3139981, 336.9684044", \
            "64.98610039, 71.70512815, 82.90584567, 101.7501537, 136.2139889, 203.8084765, 338.4626287", \
            "67.97300975, 74.69203897, 85.89305866, 104.7379846, 139.2008308, 206.7954827, 341.4494786", \
            "73.64024125, 80.35980412, 91.56100372, 110.4056865, 144.8680618, 212.4617942, 347.115819", \
            "82.42290142, 89.14455272, 100.3472061, 119.1924129, 153.652719, 221.245967, 355.9001438", \
            "94.15006153, 100.8742616, 112.0710851, 130.9163516, 165.3754311, 232.9677124, 367.6219036", \
            "108.4816846, 115.2105157, 126.4156008, 145.2666525, 179.7251268, 247.3120693, 381.9668627" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.81937493, 32.55143732, 49.7665794, 83.00705229, 150.3565815, 287.3664761, 565.0551697", \
            "22.83543661, 32.56253409, 49.77092054, 83.00612732, 150.3582517, 287.3676473, 565.0556443", \
            "22.82948222, 32.5545999, 49.77022136, 83.01143251, 150.3572025, 287.3673176, 565.0552119", \
            "22.82643144, 32.55972448, 49.76743498, 83.00796919, 150.3582042, 287.3677108, 565.0555589", \
            "22.8390216, 32.56122476, 49.77329693, 83.01413406, 150.3592887, 287.3684461, 565.055211", \
            "22.85971853, 32.56466412, 49.77724825, 83.01084528, 150.3578555, 287.3695569, 565.055932", \
            "22.86119723, 32.58276201, 49.79439036, 83.02788206, 150.369598, 287.3688826, 565.0511166" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "60.37589197, 67.01253444, 76.96190062, 90.91705398, 113.2945544, 153.8071078, 232.6891477", \
            "61.89990351, 68.53555795, 78.48426713, 92.44105119, 114.8196569, 155.3311747, 234.213306", \
            "64.93947523, 71.57382337, 81.52263795, 95.48051462, 117.8597435, 158.37152, 237.2536814", \
            "70.78822602, 77.42676528, 87.37804138, 101.3375203, 123.7182077, 164.2304687, 243.1127797", \
            "79.81605701, 86.45314586, 96.4061143, 110.3699497, 132.7539146, 173.2677503, 252.1507219", \
            "92.07914107, 98.72672273, 108.7006211, 122.6757988, 145.0653569, 185.581551, 264.4649682", \
            "107.2240535, 113.8545547, 123.815246, 137.7991792, 160.2005613, 200.7262928, 279.6182462" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.27153963, 31.17624756, 41.60536487, 60.10659279, 96.29795989, 171.6333908, 328.0548573", \
            "24.29819256, 31.20063289, 41.61069296, 60.11537717, 96.30389174, 171.6363957, 328.055889", \
            "24.30619995, 31.20093535, 41.62317936, 60.11454714, 96.30377466, 171.6366387, 328.0556406", \
            "24.34518079, 31.24512341, 41.6487179, 60.13484159, 96.31310705, 171.6389277, 328.0567441", \
            "24.37469025, 31.27042143, 41.67594005, 60.14906268, 96.31843012, 171.6403852, 328.057173", \
            "24.49011723, 31.38590221, 41.78148596, 60.21492779, 96.35385528, 171.6535335, 328.0611118", \
            "24.51669485, 31.39884009, 41.79422747, 60.22080525, 96.36311804, 171.6710443, 328.0753055" \
          );
        }
      }
    }
  }
}

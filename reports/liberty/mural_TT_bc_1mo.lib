/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario bc_1mo */
/* NBTI, each pMOS by its own stress (run/stress/INVx1_ASAP7_75t_R_TT.tsv): fully stressed 29.042446 mV; dVth per pMOS (mV): M1=25.88 */
library (mural_TT_bc_1mo) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=bc_1mo dvth_mv=29.0424461 dvth_max_mv=25.875913";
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
      capacitance : 0.6102737035;
      rise_capacitance : 0.6102407115;
      fall_capacitance : 0.6102737035;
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
            "7.272183381, 10.54867525, 16.95905897, 29.6608534, 54.98698611, 105.5923733, 206.7785336", \
            "8.883914582, 12.1711241, 18.61023906, 31.34623561, 56.69367481, 107.3132169, 208.5065563", \
            "12.2237915, 15.52047481, 21.97098714, 34.7435043, 60.12660456, 110.7698185, 211.9771626", \
            "17.47392957, 22.0084396, 28.78722676, 41.57562671, 66.99845242, 117.6768273, 218.9085583", \
            "25.07546919, 31.84071202, 41.48904966, 55.32091188, 80.78066377, 131.5017895, 232.7703539", \
            "35.86531478, 45.9882698, 60.42144697, 80.38848605, 108.3874864, 159.1876195, 260.5070324", \
            "51.26369589, 66.05989706, 87.5862821, 117.486732, 158.1554696, 214.5194319, 316.0002016" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.485472325, 16.31934402, 29.99927537, 57.3619032, 112.0927276, 221.5551316, 440.4804441", \
            "9.804232623, 16.38988531, 30.00589615, 57.36623203, 112.093244, 221.5559202, 440.4807913", \
            "11.53088286, 17.50399318, 30.38421898, 57.36688213, 112.0918821, 221.5551916, 440.4810098", \
            "16.29442025, 21.38255551, 33.03439981, 58.47859262, 112.1047471, 221.5557436, 440.4803301", \
            "24.24136778, 30.77802315, 41.2583363, 64.26382484, 114.7462567, 221.6406332, 440.480675", \
            "36.38368581, 45.88750802, 59.6995115, 81.03910731, 126.7512614, 227.3220008, 440.7230821", \
            "54.41090691, 68.70254328, 88.99686002, 117.5327866, 160.6501973, 251.7736372, 452.4947124" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.032295852, 8.550966163, 13.5028884, 23.34122587, 42.97965675, 82.23329959, 160.7285721", \
            "7.529504195, 10.07040546, 15.04387365, 24.90068084, 44.55037617, 83.81037601, 162.3096817", \
            "10.26064484, 13.1473447, 18.15183268, 28.03511406, 47.70605851, 86.97838552, 165.4846524", \
            "14.06095379, 18.24806332, 24.36293893, 34.31667324, 54.01538201, 93.30770762, 171.825743", \
            "19.12373736, 25.27659125, 34.1387702, 46.72324576, 66.64582175, 105.9698819, 184.5065687", \
            "25.42289824, 34.49951129, 47.56695588, 65.86631615, 91.42733796, 131.3029108, 209.8770929", \
            "32.51267265, 45.77150654, 65.04374041, 92.06307942, 129.28918, 180.8230225, 260.6186665" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.901506463, 11.87213172, 21.81195335, 41.70322111, 81.4958504, 161.0789157, 320.2463541", \
            "7.445252686, 12.12687598, 21.82785211, 41.7100435, 81.49636215, 161.0784088, 320.2469337", \
            "9.465248974, 13.59522875, 22.65216071, 41.83685893, 81.49756175, 161.0789451, 320.2467764", \
            "13.70828657, 17.86885569, 25.94361086, 43.79282592, 81.90676193, 161.0799761, 320.2462", \
            "20.39688026, 25.97912791, 34.81222894, 50.82183811, 86.17700488, 162.0712967, 320.2468784", \
            "31.08678987, 38.88600492, 50.57881687, 68.58391097, 100.6131459, 170.9845178, 322.416737", \
            "47.93129484, 59.27795202, 75.76430837, 99.81782073, 136.1737758, 200.2370297, 340.6182811" \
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
      capacitance : 0.528251843;
      rise_capacitance : 0.5282424606;
      fall_capacitance : 0.528251843;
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
            "18.47839703, 22.16799673, 28.86880749, 41.74655391, 67.21603414, 118.0095085, 219.520968", \
            "19.96951209, 23.65134671, 30.35404473, 43.23565746, 68.70703214, 119.5013159, 221.0127579", \
            "22.98792289, 26.66305429, 33.36550511, 46.26328292, 71.74899077, 122.5508056, 224.0660786", \
            "28.76098164, 32.42649319, 39.13351677, 52.04625937, 77.55375466, 128.3723706, 229.8976456", \
            "37.40838144, 41.20553539, 48.00476933, 60.95311343, 86.45141741, 137.2762515, 238.8081402", \
            "49.2615136, 53.28701738, 60.17058437, 73.13174902, 98.72200616, 149.5190624, 251.0266256", \
            "64.47557255, 69.05848388, 76.26208279, 89.2146594, 114.6568768, 165.4974558, 267.0137328" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.51695783, 18.10414282, 31.52061995, 58.75864891, 113.7148425, 223.9919565, 444.6751506", \
            "11.5309211, 18.13482169, 31.5288668, 58.75773625, 113.7148431, 223.993316, 444.6751231", \
            "11.56904248, 18.15372619, 31.53909358, 58.76270245, 113.7162566, 223.9932374, 444.6756586", \
            "11.87371549, 18.35389247, 31.63753693, 58.79241733, 113.7203008, 223.9934253, 444.6754134", \
            "13.17898369, 19.43239081, 32.37268626, 59.21187836, 113.9058619, 224.014625, 444.6752378", \
            "15.60815011, 21.37136863, 33.78418513, 60.12993469, 114.3882119, 224.3185469, 444.8115558", \
            "19.961709, 25.23196591, 36.6410275, 61.86592236, 115.3389958, 224.786283, 445.1341978" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.02238518, 23.27457862, 28.81529262, 38.99691061, 58.81948254, 98.24457142, 176.9978835", \
            "21.60245643, 24.85390134, 30.39642429, 40.57994712, 60.40313306, 99.82806633, 178.5815162", \
            "24.89695448, 28.14310858, 33.68972046, 43.88201409, 63.71188386, 103.1405893, 181.8957126", \
            "31.56781666, 34.81414022, 40.3719492, 50.58099516, 70.42543594, 109.8645032, 188.6249661", \
            "42.95173354, 46.39769002, 52.11372846, 62.3589694, 82.1933582, 121.6271027, 200.3870579", \
            "59.50287513, 63.3586829, 69.44407896, 79.94280948, 99.88149419, 139.2505601, 217.953404", \
            "82.95375099, 87.5081759, 94.31153384, 105.2613358, 125.2347877, 164.6209308, 243.2938211" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.22959865, 15.06965153, 24.71810527, 44.29490765, 84.09328336, 164.4718948, 325.7637206", \
            "10.24223568, 15.10653576, 24.72889734, 44.29801429, 84.09381328, 164.4730984, 325.7638382", \
            "10.29301745, 15.12981962, 24.73926466, 44.30054678, 84.09528967, 164.4731901, 325.7637646", \
            "10.4570695, 15.24350898, 24.79498686, 44.32848814, 84.10472778, 164.4737659, 325.7645678", \
            "12.07451855, 16.59003746, 25.75814206, 44.88059551, 84.33361315, 164.5124267, 325.7651474", \
            "15.05214038, 19.40791867, 28.16151896, 46.63403373, 85.34566888, 164.9810817, 325.9134398", \
            "19.99935565, 24.23445188, 32.46021126, 49.85453292, 87.42096414, 166.0418835, 326.400917" \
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
      capacitance : 0.3308068187;
      rise_capacitance : 0.3308068187;
      fall_capacitance : 0.3259165689;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3528627903;
      rise_capacitance : 0.3528268698;
      fall_capacitance : 0.3528627903;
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
            "12.30655656, 17.14182056, 26.69546353, 45.69308045, 83.60802374, 159.3872507, 310.9163611", \
            "13.88900159, 18.75339817, 28.34467056, 47.37251713, 85.30779008, 161.0992569, 312.6350311", \
            "17.21262327, 22.08355678, 31.70420905, 50.77245959, 88.74149289, 164.5552211, 316.1036287", \
            "23.96406179, 28.89915241, 38.51401174, 57.61059546, 95.62013734, 171.467644, 323.0383386", \
            "34.81932097, 41.68194858, 52.28920543, 71.38807602, 109.423233, 185.3093623, 336.9120941", \
            "50.86723226, 60.97954548, 76.40820445, 99.03135148, 137.134112, 213.0457765, 364.6817497", \
            "74.64457665, 89.43721221, 112.2079999, 145.3582293, 192.3486754, 268.6201993, 420.2862314" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.78403362, 28.01598252, 48.47645305, 89.38252248, 171.1678319, 334.6963033, 661.7017804", \
            "17.80779903, 28.02075116, 48.47664664, 89.38475272, 171.1686838, 334.6959042, 661.7011588", \
            "18.64896909, 28.37520746, 48.48396474, 89.3836785, 171.1685335, 334.6964863, 661.7014383", \
            "22.11165947, 30.99462561, 49.89573508, 89.5616096, 171.1667651, 334.6969183, 661.7016491", \
            "31.06249344, 39.04027006, 56.12288132, 93.16383373, 171.8104063, 334.6969259, 661.7016553", \
            "45.73865928, 56.44282287, 73.19804142, 106.6026735, 179.8328513, 336.3469026, 661.7015276", \
            "67.37841509, 83.081678, 106.6630835, 141.5639974, 207.6742457, 353.2071427, 665.4023611" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.368244405, 11.63852014, 18.14386573, 31.12580653, 57.07285391, 108.9574931, 212.7214789", \
            "9.586193989, 12.86977555, 19.38828973, 32.37919022, 58.33154635, 110.2189262, 213.9843613", \
            "11.7853963, 15.15584203, 21.69658774, 34.70517951, 60.66907208, 112.5630878, 216.3320728", \
            "15.14742372, 19.21314204, 26.23058713, 39.27906131, 65.26863186, 117.1775851, 220.9547819", \
            "19.86626464, 25.29902155, 33.95823161, 48.31854678, 74.42299939, 126.3721973, 230.1706286", \
            "25.30831765, 33.31546784, 45.29487648, 63.36789937, 92.45842667, 144.7075929, 248.572806", \
            "29.80129179, 41.94227163, 59.73997313, 85.11693615, 122.1536859, 180.7481405, 285.2796584" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.889026, 17.60076999, 31.02288236, 57.87706013, 111.5875274, 219.0113112, 433.8604604", \
            "11.08131133, 17.64149882, 31.02846562, 57.8794658, 111.5876396, 219.0124923, 433.860676", \
            "12.01102155, 18.35708411, 31.38864051, 57.90407772, 111.5880767, 219.012413, 433.8605872", \
            "14.87544611, 20.75958651, 33.12461566, 58.89680057, 111.7580169, 219.0121797, 433.8603897", \
            "20.29166192, 26.82877121, 38.74126563, 62.92098447, 113.9788333, 219.4437121, 433.8600121", \
            "30.3591668, 37.99823468, 51.2181863, 75.031692, 122.6846326, 224.2008378, 434.8140482", \
            "48.27572327, 57.91191265, 73.73419837, 100.3159466, 147.6974098, 242.3268526, 444.6850178" \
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
            "11.3602858, 16.34368752, 26.00564398, 45.06823143, 83.01712806, 158.8133381, 310.35124", \
            "12.79205782, 17.8199581, 27.56421334, 46.70158763, 84.70175757, 160.5277724, 312.0814945", \
            "15.98331614, 20.97939769, 30.77195538, 49.998448, 88.07875205, 163.9571924, 315.5412197", \
            "22.4321766, 27.65475229, 37.40055926, 56.67631312, 94.84910332, 170.8082625, 322.4445553", \
            "32.27106052, 39.82485404, 51.02493628, 70.26343312, 108.4857032, 184.5376661, 336.253933", \
            "46.77335598, 57.93090109, 74.31588808, 97.70321407, 136.0017234, 212.1055737, 363.9101698", \
            "68.29997993, 84.58526764, 108.7882698, 143.110111, 190.9609477, 267.4815641, 419.3438747" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.7518675, 25.9651687, 46.39625718, 87.2627057, 168.997647, 332.4691979, 659.4130518", \
            "15.75311281, 25.96991684, 46.39876383, 87.26439803, 168.9980024, 332.4698305, 659.4133767", \
            "16.65434096, 26.25733999, 46.40002759, 87.26475632, 168.9984655, 332.4693962, 659.4131579", \
            "20.47927313, 29.06909191, 47.75400265, 87.38485785, 168.998866, 332.4696202, 659.4132462", \
            "29.76286805, 37.53240347, 54.20981219, 90.9888576, 169.5795943, 332.469139, 659.4129204", \
            "43.91514227, 54.99750813, 71.76282877, 104.681007, 177.6082276, 334.0512321, 659.4133196", \
            "64.75372071, 81.06190262, 105.1212716, 140.1813133, 205.7248643, 350.9266228, 663.0401959" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.228218238, 11.5374332, 18.07097834, 31.06909873, 57.02510678, 108.9143265, 212.6806258", \
            "9.589524122, 12.93063475, 19.49204493, 32.51095638, 58.47928666, 110.3750158, 214.1448021", \
            "12.38879654, 15.77061753, 22.36641732, 35.41647013, 61.40591494, 113.3141505, 217.0906312", \
            "16.40868527, 21.06107476, 28.15952084, 41.24368869, 67.26194392, 119.1897965, 222.9777587", \
            "21.56579831, 28.28004111, 38.27879305, 52.9465538, 79.00408356, 130.9542436, 234.7569182", \
            "27.49188242, 37.26627384, 51.77161803, 72.61760306, 102.5217126, 154.5256048, 258.3377949", \
            "33.00626424, 47.16313987, 68.29223716, 98.59720402, 141.2374393, 201.6726492, 305.5705414" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89331216, 17.60150878, 31.02132659, 57.87644463, 111.5872732, 219.0112299, 433.8604456", \
            "11.12050756, 17.6063317, 31.02480385, 57.88098463, 111.5887433, 219.0122845, 433.8604971", \
            "12.76400533, 18.73426192, 31.44040065, 57.87638117, 111.5893762, 219.0123861, 433.8606968", \
            "17.39227512, 22.6129406, 34.23167523, 59.20366684, 111.6505808, 219.0121205, 433.8603569", \
            "24.30389064, 31.18324839, 42.52725218, 65.37954893, 114.8212566, 219.2631877, 433.8606669", \
            "35.89947076, 44.76794779, 59.0458295, 82.38730402, 127.802841, 226.1142186, 434.5043945", \
            "54.60143829, 66.85135863, 85.6787984, 114.9109583, 162.0970508, 252.7014721, 448.7325234" \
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
      capacitance : 0.3258796681;
      rise_capacitance : 0.3257644173;
      fall_capacitance : 0.3258796681;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3535959467;
      rise_capacitance : 0.3535907732;
      fall_capacitance : 0.3535959467;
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
            "11.45810928, 16.22526008, 25.68534602, 44.54578244, 82.22707236, 157.566533, 308.2327027", \
            "12.92943161, 17.71543183, 27.20197703, 46.08277732, 83.77626787, 159.1232437, 309.7930751", \
            "15.61208742, 20.41137186, 29.92164165, 48.83215949, 86.54870397, 161.9089487, 312.5867485", \
            "20.34083196, 25.62556215, 35.17465452, 54.12492928, 91.87832449, 167.2647021, 317.9579335", \
            "27.34592227, 34.15054433, 45.33785854, 64.60914685, 102.4345704, 177.8728348, 328.5986661", \
            "37.01491425, 46.62658884, 61.43894395, 84.64062665, 123.458808, 199.0284014, 349.8294702", \
            "49.59359713, 63.6898069, 84.80160319, 115.9073283, 163.247713, 241.1805843, 392.2218315" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.0332996, 25.92524054, 45.69991875, 85.26181765, 164.3856663, 322.6339729, 639.1322642", \
            "16.05813611, 25.92825218, 45.70370054, 85.26198444, 164.3874211, 322.6343624, 639.1324792", \
            "16.71876361, 26.28393115, 45.73120744, 85.26508581, 164.3855685, 322.6348811, 639.1320774", \
            "19.24389884, 28.26766737, 47.01429487, 85.6138542, 164.3866586, 322.6349987, 639.132071", \
            "25.66800281, 34.5363803, 51.89342288, 88.74838135, 165.4222556, 322.6343495, 639.1324661", \
            "37.16757876, 47.47526108, 65.5444406, 99.572481, 172.4041561, 325.0889736, 639.1322759", \
            "56.8431436, 69.74942568, 91.18723457, 127.6099986, 195.1660149, 339.8202423, 644.4489139" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.891958148, 13.65345243, 21.07677139, 35.83232906, 65.27488488, 124.1152566, 241.7682314", \
            "11.37423956, 15.16049149, 22.60688925, 37.38050332, 66.83364299, 125.6799459, 243.3364745", \
            "14.42845476, 18.23544628, 25.71137664, 40.5119392, 69.98440501, 128.8426746, 246.5056377", \
            "19.98044648, 24.42254726, 31.96416445, 46.79400973, 76.29402036, 135.1709961, 252.845109", \
            "27.9180856, 34.26360803, 44.06894931, 59.40550243, 88.93754902, 147.8384355, 265.5288348", \
            "38.82206664, 48.01848384, 62.17232236, 83.05834555, 114.2678139, 173.2060954, 290.9131237", \
            "53.45293209, 66.70221392, 87.25098478, 117.5225506, 160.8345048, 223.9726394, 341.7315979" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.00463156, 20.43889497, 35.31278884, 65.06321657, 124.5540504, 243.5153534, 481.4052434", \
            "13.13783268, 20.44786873, 35.31951136, 65.06591693, 124.5568877, 243.5159441, 481.405458", \
            "14.39167377, 21.22401948, 35.5275577, 65.06433479, 124.5565105, 243.5161791, 481.4052956", \
            "18.37814708, 24.51313676, 37.74462399, 65.85738001, 124.5561154, 243.5163176, 481.4048825", \
            "26.37790905, 33.13638258, 45.13718037, 70.99411846, 126.63327, 243.5184666, 481.405505", \
            "38.94513489, 48.02342465, 62.44361439, 86.58244814, 137.6220225, 248.2228501, 481.440548", \
            "58.34149898, 71.16645205, 90.89213909, 120.9531086, 169.561325, 270.9410943, 491.4054873" \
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
            "11.16963524, 16.02261505, 25.54705165, 44.44639903, 82.14900321, 157.4997096, 308.1716449", \
            "12.48488889, 17.38200453, 26.95901961, 45.90482124, 83.6366683, 159.0039587, 309.6845261", \
            "15.34995039, 20.24229057, 29.86369384, 48.86685838, 86.64572304, 162.0420662, 312.7393314", \
            "20.72598986, 26.20938346, 35.81373842, 54.85151649, 92.6841584, 168.124904, 318.8497796", \
            "28.22778643, 36.05160625, 47.8422678, 66.98418949, 104.8355507, 180.3193026, 331.0815847", \
            "38.30854965, 49.58912481, 66.45169207, 90.9402283, 129.3376038, 204.8088709, 355.5895129", \
            "51.5505956, 67.59830568, 91.89621382, 127.0849214, 177.0957261, 254.0517143, 404.7579112" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.03948089, 25.92165941, 45.70157338, 85.26118722, 164.3854439, 322.6340011, 639.132212", \
            "16.04105892, 25.92734298, 45.70693016, 85.26268891, 164.3871148, 322.6339309, 639.1324679", \
            "17.25886408, 26.44502773, 45.70655136, 85.26495854, 164.3856071, 322.6345838, 639.1323189", \
            "21.45458642, 29.68576608, 47.59476734, 85.61122426, 164.3873358, 322.6349228, 639.1322466", \
            "30.31158909, 38.72851563, 54.80382553, 90.05952055, 165.4936434, 322.6349843, 639.1320662", \
            "43.17367568, 54.73270481, 73.17017116, 105.1568676, 175.0873342, 325.3039827, 639.1324702", \
            "62.91941847, 78.97500671, 103.539628, 141.2632148, 205.8951869, 345.1949815, 644.9533579" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.328149734, 13.15048392, 20.60884269, 35.37816701, 64.82430423, 123.6640934, 241.3160137", \
            "10.7106609, 14.58599017, 22.10102288, 36.91542353, 66.3901671, 125.2458347, 242.9060635", \
            "13.65459921, 17.54658306, 25.11664258, 39.99596568, 69.51866782, 128.402899, 246.0787792", \
            "18.68479126, 23.53446243, 31.24481658, 46.18444404, 75.7715953, 134.7026233, 252.4064977", \
            "25.70864466, 32.65875142, 43.02939718, 58.66431536, 88.31717212, 147.3108395, 265.0589217", \
            "35.31035215, 45.37414389, 60.35129553, 81.91970582, 113.5126524, 172.5792648, 290.3828131", \
            "48.12984654, 62.60240129, 84.31913328, 115.5771059, 159.649135, 223.2157754, 341.1051842" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46833988, 18.89179913, 33.75155449, 63.48289262, 122.9446845, 241.8679076, 479.7191972", \
            "11.50388658, 18.89359984, 33.7596102, 63.48618043, 122.9461493, 241.8683554, 479.7175706", \
            "12.85910312, 19.59296603, 33.89140504, 63.48410757, 122.9459959, 241.868588, 479.7174463", \
            "17.11350845, 23.00759866, 36.06336718, 64.18044708, 122.9445011, 241.868796, 479.7170408", \
            "24.95520939, 31.87675617, 43.61808959, 69.28285479, 124.9080811, 241.8678824, 479.7176461", \
            "37.10661669, 46.4365583, 61.06718974, 85.03018942, 135.8668068, 246.4486622, 479.7388768", \
            "55.87641858, 69.1117867, 89.16859008, 119.4668129, 167.953367, 269.1356457, 489.5856974" \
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
      capacitance : 0.4665312451;
      rise_capacitance : 0.4665223754;
      fall_capacitance : 0.4665312451;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("38.4375, 38.375, 38.9375, 42.5625, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("27.692219, 28.095, 30.54967808, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5468467495;
      rise_capacitance : 0.5468467495;
      fall_capacitance : 0.5438746077;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.84356007, 9.226709441, 6.860814201, 3.624570787, -0.3986795145, -5.159708066, -10.38409542", \
            "12.095, 10.44530029, 8.053424707, 4.802084629, 0.7357008611, -4, -9.207127255", \
            "14.15386876, 12.52428326, 10.1140833, 6.844736474, 2.805107183, -2.056744274, -7.393040509", \
            "18.07249728, 16.41715326, 13.79751243, 10.2331281, 5.944439544, 1.098989452, -4.334154521", \
            "23.5206526, 21.87753216, 18.9773171, 14.85979507, 10.2100114, 5.188581835, -0.285", \
            "30.99977796, 29.30870061, 26.12596333, 21.45077848, 16, 10.26187345, 4.511145814", \
            "40.31996317, 38.59607184, 35.17236433, 29.92318302, 23.58409013, 16.77639715, 9.882484705" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.275685403, 0.791516251, -2.234979271, -8.463542538, -17.9043994, -30.4041202, -45.905", \
            "3.537081196, 2.076456656, -0.9416335952, -7.056427345, -16.40093289, -28.83644273, -44.42516701", \
            "6.017659708, 4.470882311, 1.520830426, -4.420748556, -13.77236109, -26.2841375, -41.905", \
            "10.96372133, 9.372809695, 6.316862687, 0.4199000632, -8.956253392, -21.79116335, -37.85087022", \
            "19.88612255, 18.23470073, 15.00273902, 8.954044573, -0.5233204969, -13.99547639, -31.1341402", \
            "33.32222059, 31.71475349, 28.37049303, 22.0695782, 12.47473479, -1.346596985, -19.905", \
            "53.27906662, 51.5817068, 48.172684, 41.6990206, 31.87190938, 17.95305024, -1.372952774" \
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
            "-4.095, -3.095, -1.260638092, 1.132997326, 4.441268808, 8.5, 12.905", \
            "-5.23646397, -4.280659351, -2.557605248, -0.095, 3.213787148, 7.318529993, 11.845", \
            "-7.264196579, -6.300251274, -4.571521683, -2.095, 1.313121908, 5.427036416, 10", \
            "-10.30278459, -9.173396353, -7.38405369, -4.915304278, -1.643738606, 2.5, 7.129367881", \
            "-14.42812527, -13.24668817, -11.24129128, -8.537094801, -5.112014941, -1, 3.405", \
            "-19.6649191, -18.36686479, -16.095, -13.09042882, -9.35909316, -5, -0.595", \
            "-25.27987797, -24, -21.69059481, -18.46211118, -14.42458463, -9.617296177, -4.702721452" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.8230623, 13.26247642, 16.20729649, 21.80405199, 29.8788736, 40.92339644, 54.8802003", \
            "10.08891465, 11.56730385, 14.4333769, 20.06796275, 28.30049386, 39.44014083, 53.50734405", \
            "7.477360982, 8.858814946, 11.81096499, 17.57365224, 25.83629283, 37.12238012, 51.29124173", \
            "4.1472443, 5.537278155, 8.485953339, 14.24728031, 22.70300202, 34.0238046, 48.25394593", \
            "-0.6176921046, 0.6481926622, 3.507783949, 9.473917023, 18.37755225, 30.10563103, 44.5181194", \
            "-8.071703526, -6.908144267, -4.325776925, 1.675970893, 11.3949635, 24.30729011, 39.72325929", \
            "-19.18689028, -18.07480577, -15.93098695, -10.66368878, -0.8093969582, 13.70753946, 31.18205679" \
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
            "52.06548289, 57.46423719, 66.27360215, 80.9348115, 107.1480204, 158.0118925, 259.2036663", \
            "53.54274965, 58.94049933, 67.74929336, 82.41162758, 108.6243098, 159.4873566, 260.6787639", \
            "56.5391813, 61.93709539, 70.74607297, 85.40827071, 111.6210263, 162.4836048, 263.675036", \
            "62.18589223, 67.58478549, 76.39404926, 91.05606458, 117.2679075, 168.1303306, 269.3218665", \
            "70.89647368, 76.29858934, 85.11009393, 99.77237774, 125.9840354, 176.8462454, 278.0384742", \
            "82.94808642, 88.35331047, 97.16613316, 111.8256377, 138.0353796, 188.8975848, 290.0905425", \
            "98.93148404, 104.3427599, 113.1573499, 127.8273105, 154.0399958, 204.9020552, 306.0941484" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.28186579, 26.88511054, 40.37606739, 66.23680233, 118.6013378, 225.4534235, 442.4130773", \
            "19.31257565, 26.9080936, 40.38080527, 66.24334528, 118.6042942, 225.4551102, 442.4134944", \
            "19.3149787, 26.90024421, 40.38705222, 66.24029879, 118.6026306, 225.4551129, 442.4135421", \
            "19.31640599, 26.90639824, 40.38313785, 66.2430126, 118.6041474, 225.4557402, 442.4136557", \
            "19.31809975, 26.89905823, 40.39598813, 66.24581083, 118.6085254, 225.4571187, 442.4138603", \
            "19.33151653, 26.91450802, 40.4013901, 66.24891892, 118.6085463, 225.4546093, 442.4140096", \
            "19.35038942, 26.93344633, 40.42938884, 66.27532965, 118.6275536, 225.4644476, 442.4122467" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "50.39064793, 56.13532374, 65.08291857, 78.24168611, 99.98591329, 140.1453478, 218.956911", \
            "51.88667692, 57.63132609, 66.57793313, 79.73816928, 101.4827674, 141.6415081, 220.4528449", \
            "54.91125494, 60.65506148, 69.60203108, 82.76362083, 104.5089978, 144.6679752, 223.4792345", \
            "60.6626518, 66.40915306, 75.35851595, 88.52243901, 110.2694637, 150.4290978, 229.24066", \
            "69.58129348, 75.32080661, 84.26861119, 97.4367055, 119.1876183, 159.3495492, 238.1621112", \
            "82.0030373, 87.74198901, 96.69478071, 109.8769383, 131.6389768, 171.8059953, 250.6199947", \
            "98.69733847, 104.4155806, 113.3549186, 126.5344266, 148.3028758, 188.4779317, 267.3017163" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.43280201, 26.9345866, 37.31091949, 56.07094154, 93.03977866, 169.359571, 326.6543571", \
            "20.45868618, 26.95537365, 37.32550984, 56.08102437, 93.04764215, 169.3616302, 326.6552226", \
            "20.4741127, 26.97607047, 37.33326471, 56.08573748, 93.0469412, 169.3622913, 326.6547725", \
            "20.49707367, 26.99163598, 37.35486419, 56.09932669, 93.05691332, 169.3649987, 326.6563086", \
            "20.51586301, 27.01603642, 37.37283818, 56.10574115, 93.0599429, 169.3663429, 326.656445", \
            "20.5911961, 27.07493169, 37.43823145, 56.15571667, 93.09261178, 169.3883464, 326.6627188", \
            "20.62015687, 27.11771982, 37.46166037, 56.16994114, 93.09033788, 169.388046, 326.6713125" \
          );
        }
      }
    }
  }
}

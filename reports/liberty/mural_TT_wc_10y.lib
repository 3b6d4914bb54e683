/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_10y */
/* NBTI, each pMOS by its own stress (run/stress/INVx1_ASAP7_75t_R_TT.tsv): fully stressed 143.939865 mV; dVth per pMOS (mV): M1=128.2 */
library (mural_TT_wc_10y) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=wc_10y dvth_mv=143.939865 dvth_max_mv=128.245927";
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
      capacitance : 0.5918279973;
      rise_capacitance : 0.5917685443;
      fall_capacitance : 0.5918279973;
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
            "10.61041119, 15.68721692, 25.61009922, 45.26188153, 84.43804324, 162.7162982, 319.2334368", \
            "12.49952146, 17.60314196, 27.58413993, 47.29265035, 86.50685527, 164.8075159, 321.3368756", \
            "16.55275587, 21.62735973, 31.63522522, 51.4050176, 90.67772912, 169.0178663, 325.5702435", \
            "24.89672298, 29.92486072, 39.89633532, 59.69189848, 99.02838726, 177.4276297, 334.0196963", \
            "39.46122263, 46.41413448, 56.68248378, 76.44138316, 115.8036442, 194.2668258, 350.91799", \
            "63.2546243, 74.22394592, 89.23447694, 110.2044212, 149.536759, 228.0256813, 384.7399714", \
            "102.1874614, 119.699087, 143.4237306, 174.7479597, 217.2488661, 295.7291291, 452.4688278" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.70784685, 23.65020284, 43.53957949, 83.32193184, 162.8934195, 322.0366641, 640.3230094", \
            "13.70459869, 23.65071336, 43.537332, 83.32591594, 162.8952342, 322.0373883, 640.322955", \
            "14.15923156, 23.69897815, 43.54167441, 83.3263463, 162.8953331, 322.037361, 640.3229169", \
            "16.81554388, 25.39019697, 44.02242443, 83.32553813, 162.8951717, 322.0372492, 640.3229442", \
            "24.5879626, 31.64163415, 48.16861056, 84.8226545, 162.8944045, 322.0368762, 640.3231376", \
            "39.07042201, 47.62363084, 61.60962825, 93.93940579, 166.5665242, 322.0501368, 640.3233721", \
            "62.95452402, 75.6715647, 93.69691517, 121.7399866, 185.6059581, 330.1165021, 640.4030899" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.060967415, 8.548047594, 13.47604112, 23.29968513, 42.92980267, 82.17908617, 160.6721348", \
            "7.594644759, 10.10303281, 15.04214125, 24.87437971, 44.50882736, 83.76039919, 162.2554329", \
            "10.37246746, 13.21475746, 18.18447823, 28.0326572, 47.67886707, 86.93641504, 165.4345109", \
            "14.16875537, 18.3497139, 24.42537244, 34.34327048, 54.00945413, 93.27853546, 171.7826289", \
            "18.95563227, 25.25844515, 34.18310646, 46.7602751, 66.65832942, 105.9560127, 184.4731375", \
            "24.00132762, 33.73544252, 47.25214947, 65.77743806, 91.40722489, 131.2854763, 209.8468631", \
            "26.75145728, 42.06525999, 63.01658385, 91.12867544, 128.921994, 180.6851715, 260.5410939" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.899016565, 11.87220103, 21.81115023, 41.7029145, 81.49609398, 161.0786475, 320.2463565", \
            "7.403857323, 12.1090285, 21.82784598, 41.70997114, 81.4968633, 161.0785719, 320.246752", \
            "9.29908541, 13.51178496, 22.63222301, 41.83717341, 81.4978169, 161.0792136, 320.2465551", \
            "13.51137338, 17.7085327, 25.86701789, 43.77349143, 81.9081766, 161.0800694, 320.245942", \
            "20.49772453, 25.93461248, 34.71616191, 50.76304763, 86.16722173, 162.0747365, 320.2468832", \
            "32.46827493, 39.74776459, 50.9920631, 68.71047764, 100.6393589, 170.9992905, 322.4248872", \
            "52.73201334, 63.13580718, 78.37889442, 101.2379124, 136.7839625, 200.4477595, 340.6853142" \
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
      capacitance : 0.5159436987;
      rise_capacitance : 0.5159390325;
      fall_capacitance : 0.5159436987;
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
            "22.84994226, 28.31053079, 38.5100068, 58.34514547, 97.66842939, 176.1274943, 332.9506393", \
            "24.37676657, 29.82887294, 40.03556539, 59.87809571, 99.20506245, 177.6643504, 334.4870157", \
            "27.41887347, 32.85223132, 43.06801811, 62.93761244, 102.285877, 180.7563405, 337.583834", \
            "33.2833457, 38.70523499, 48.92853346, 68.83470085, 108.2240953, 186.7222831, 343.5643734", \
            "42.24522052, 47.78130833, 58.07244304, 77.97440166, 117.3904579, 195.9205483, 352.7837858", \
            "54.1572029, 59.77347729, 70.11238368, 90.16378702, 129.6350528, 208.1401307, 365.0028234", \
            "68.37440872, 74.22183236, 84.61035211, 104.5510087, 144.0428654, 222.7106632, 379.4790734" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.68004196, 25.46617292, 45.20921845, 84.99733, 164.8742951, 324.7862768, 644.6506701", \
            "15.698284, 25.46973821, 45.21250532, 84.99584411, 164.8762194, 324.7860415, 644.6509645", \
            "15.72080654, 25.49112914, 45.21769116, 84.99951891, 164.8756735, 324.786367, 644.6507502", \
            "15.82055163, 25.55410266, 45.24742632, 85.00545426, 164.8766239, 324.7868762, 644.6511014", \
            "16.78433412, 26.31004874, 45.74785596, 85.27333088, 164.929018, 324.7874389, 644.6508666", \
            "18.38778265, 27.63413702, 46.80797818, 86.0016515, 165.4437707, 325.076165, 644.6537058", \
            "21.71475508, 30.28397583, 48.63939382, 87.21618384, 166.2684944, 325.6402801, 645.1528276" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "26.29748318, 29.83697341, 35.64242453, 45.98996012, 65.85661775, 105.2830797, 184.0349048", \
            "28.15054603, 31.69041881, 37.49819481, 47.84646977, 67.71247255, 107.1386439, 185.8898492", \
            "32.10906991, 35.64138152, 41.4514156, 51.80298528, 71.67104563, 111.0971224, 189.8486818", \
            "40.32919762, 43.86026816, 49.67436216, 60.03592253, 79.91107411, 119.3413406, 198.0949862", \
            "56.96214604, 60.50443941, 66.33389293, 76.71082542, 96.59846791, 136.0380805, 214.796421", \
            "86.8486283, 90.77874564, 96.91042575, 107.3976831, 127.2405134, 166.6374433, 245.3756956", \
            "135.4489779, 140.2453643, 147.2680254, 158.3436621, 178.3171829, 217.6097863, 296.1754169" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.89857683, 16.73646276, 26.23123461, 45.50706093, 84.94477345, 165.0399969, 326.2118916", \
            "11.95308236, 16.75070995, 26.24073406, 45.51195043, 84.94967888, 165.0393418, 326.2127334", \
            "11.94140844, 16.78090428, 26.24371502, 45.51028976, 84.95105689, 165.0414131, 326.2122603", \
            "11.96100709, 16.80558401, 26.27643361, 45.51758564, 84.94794891, 165.0418168, 326.2119521", \
            "12.25864061, 16.98379094, 26.37537045, 45.56957234, 84.96568541, 165.0435494, 326.2128948", \
            "15.26179536, 19.58661007, 28.33226103, 46.77427615, 85.52565852, 165.1877905, 326.222018", \
            "21.21350126, 25.38079389, 33.47347767, 50.63816586, 87.8636599, 166.2321144, 326.5498423" \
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
      capacitance : 0.3246554668;
      rise_capacitance : 0.3246554668;
      fall_capacitance : 0.3197504668;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3467086757;
      rise_capacitance : 0.3466694126;
      fall_capacitance : 0.3467086757;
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
            "18.48391342, 25.96183284, 40.74522239, 70.15222263, 128.8494684, 246.1713432, 480.7745529", \
            "20.33957081, 27.87073898, 42.71547187, 72.17416151, 130.9062429, 248.2487315, 482.8633678", \
            "24.30798074, 31.85864224, 46.76023639, 76.28792888, 135.0769595, 252.4562843, 487.0918658", \
            "32.56952608, 40.08334195, 54.98758911, 84.56964445, 143.4315968, 260.8697068, 495.542708", \
            "49.36883826, 56.87242147, 71.72006018, 101.2909588, 160.2041863, 277.7156404, 512.4479804", \
            "78.87012586, 89.50123184, 105.5141061, 135.0272923, 193.9179308, 311.4765105, 546.281055", \
            "127.3304204, 143.9827905, 168.4379343, 202.7899503, 261.6492907, 379.1781159, 614.0221772" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.9411372, 40.85671931, 70.67162887, 130.2707335, 249.4110381, 487.620406, 963.9612479", \
            "25.94656517, 40.86310472, 70.67720182, 130.2720075, 249.4107665, 487.6203567, 963.9607011", \
            "25.94256866, 40.86394634, 70.67542771, 130.2722516, 249.4110459, 487.6203222, 963.9606889", \
            "27.15078114, 41.28249046, 70.6740923, 130.2718165, 249.4113613, 487.6205696, 963.9606545", \
            "32.6521109, 45.33257672, 72.62622913, 130.4049326, 249.4113381, 487.6209064, 963.9605702", \
            "47.79035273, 58.57252833, 82.53123822, 135.7318991, 250.0558115, 487.6210836, 963.9604494", \
            "75.3349014, 89.47256247, 111.3189825, 157.4425066, 262.1684777, 489.4275575, 963.9606965" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.353183972, 11.60911419, 18.10453451, 31.08001734, 57.02358293, 108.9062553, 212.6692113", \
            "9.596877561, 12.85984429, 19.36130359, 32.34051623, 58.28597689, 110.1695867, 213.9330255", \
            "11.83039896, 15.17426702, 21.6900032, 34.6792123, 60.630645, 112.517538, 216.2826857", \
            "15.22539904, 19.26412489, 26.25022377, 39.27254411, 65.24224604, 117.1387581, 220.9089467", \
            "19.91922083, 25.3499488, 33.99256609, 48.3282085, 74.40997686, 126.3419421, 230.1296335", \
            "24.97907367, 33.12792089, 45.21080185, 63.33074638, 92.43010645, 144.6728794, 248.5304476", \
            "27.36433397, 40.31576904, 58.80930066, 84.65145109, 121.9252366, 180.6230826, 285.1914767" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.88986151, 17.60109726, 31.02206748, 57.87657194, 111.5872585, 219.0111309, 433.8602814", \
            "11.07863662, 17.64266368, 31.02920895, 57.87883947, 111.5881248, 219.0124081, 433.8605363", \
            "11.98073925, 18.35005147, 31.39024276, 57.90560223, 111.5875876, 219.0123838, 433.8604777", \
            "14.78356637, 20.71724583, 33.11196789, 58.89856897, 111.759824, 219.0122003, 433.8603128", \
            "20.16827924, 26.73621323, 38.69457298, 62.9123458, 113.9830286, 219.4465821, 433.8597722", \
            "30.28219966, 38.0022401, 51.23291043, 75.05116517, 122.7048275, 224.2131418, 434.8181363", \
            "48.78341299, 58.61118195, 74.40348424, 100.780108, 147.9469671, 242.4295859, 444.7189035" \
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
            "16.97769626, 24.71033407, 39.6803058, 69.19871666, 127.9558747, 245.3093954, 479.9302313", \
            "18.57710819, 26.39423182, 41.50450235, 71.14786704, 129.9882833, 247.3899254, 482.0365141", \
            "22.30692226, 30.0947763, 45.29742351, 75.09401576, 134.067029, 251.5549311, 486.2505009", \
            "30.4178255, 38.06782253, 53.21830211, 83.11167969, 142.245474, 259.868724, 494.6512502", \
            "46.85433849, 54.70449563, 69.68816689, 99.51442791, 158.7461607, 276.5334604, 511.452811", \
            "74.62170305, 86.44781646, 103.3259928, 132.982877, 192.1359103, 310.018814, 545.1024571", \
            "120.2383085, 138.8596183, 164.9959877, 200.5832381, 259.5959484, 377.3924473, 612.5656234" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.86292113, 37.74313922, 67.50549653, 127.0365943, 246.0997278, 484.2262695, 960.4805409", \
            "22.87373458, 37.74839181, 67.50934747, 127.0386465, 246.0998669, 484.2262548, 960.479811", \
            "22.86429984, 37.74723491, 67.50774546, 127.0384726, 246.1004032, 484.2261969, 960.4797809", \
            "24.24196964, 38.16539134, 67.50906083, 127.0375074, 246.1005739, 484.2266106, 960.4796774", \
            "30.3265422, 42.54303719, 69.49425388, 127.1330444, 246.099866, 484.2268671, 960.4795786", \
            "46.10663241, 56.50171368, 79.80675214, 132.5557615, 246.7019028, 484.2262997, 960.4798891", \
            "73.08161543, 87.61988399, 109.3967362, 154.7231838, 258.9273066, 485.9819616, 960.4795669" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.261811629, 11.53905086, 18.04896892, 31.0324907, 56.98050136, 108.8654394, 212.6295118", \
            "9.672005378, 12.97282161, 19.49616976, 32.48952987, 58.44279149, 110.3303176, 214.0957998", \
            "12.52996268, 15.86112275, 22.41046935, 35.42067475, 61.38401411, 113.2772522, 217.0456618", \
            "16.60817325, 21.21033498, 28.24541074, 41.28324535, 67.26312376, 119.1660912, 222.9398434", \
            "21.61055027, 28.3974535, 38.39008894, 53.01060434, 79.03037179, 130.9478312, 234.7290834", \
            "26.56374209, 36.81952368, 51.64381507, 72.61706175, 102.5347399, 154.522674, 258.3154222", \
            "28.44364275, 44.23582608, 66.73683472, 97.92605258, 140.9927511, 201.5797447, 305.5078331" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89250047, 17.60150329, 31.02075506, 57.87597859, 111.5869819, 219.0110284, 433.860248", \
            "11.09005411, 17.60786197, 31.02464691, 57.8807684, 111.5883397, 219.0122941, 433.860407", \
            "12.61255858, 18.67188446, 31.42714904, 57.87626063, 111.5894988, 219.012231, 433.8605139", \
            "17.09917343, 22.41049359, 34.13912662, 59.18626172, 111.6504526, 219.0121083, 433.8602565", \
            "24.09498034, 30.93647719, 42.34224433, 65.30194471, 114.8067619, 219.2637645, 433.8605226", \
            "36.55963921, 45.11242606, 59.13332299, 82.36090241, 127.7828389, 226.1157642, 434.507009", \
            "57.93316089, 69.46777813, 87.39324843, 115.7983089, 162.4537419, 252.8212424, 448.7712735" \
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
      capacitance : 0.3091613885;
      rise_capacitance : 0.3090893852;
      fall_capacitance : 0.3091613885;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3425627721;
      rise_capacitance : 0.3425502039;
      fall_capacitance : 0.3425627721;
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
            "17.251961, 24.78866375, 39.74881644, 69.57576822, 129.1670754, 248.3136053, 486.5871576", \
            "19.23186695, 26.80426865, 41.80624482, 71.6661485, 131.278665, 250.4369715, 488.7167511", \
            "23.0736633, 30.66412982, 45.70667856, 75.61237751, 135.2598166, 254.4400618, 492.7320873", \
            "30.422545, 37.99381525, 53.04835079, 82.99768715, 142.6942324, 261.9111302, 500.2255587", \
            "44.40515084, 52.47939152, 67.53444502, 97.50668815, 157.2556312, 276.5266396, 514.8803209", \
            "68.17740096, 78.92573878, 96.30065635, 126.4857097, 186.2931196, 305.6346499, 544.0519255", \
            "107.4884831, 123.3592351, 147.1951485, 183.5938447, 244.3471863, 363.826062, 602.3501386" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.99274529, 37.42693697, 66.29341837, 124.0267476, 239.4948603, 470.4313741, 932.305814", \
            "23.003261, 37.4325172, 66.29438255, 124.0287402, 239.4959376, 470.4319494, 932.3060459", \
            "23.00294492, 37.42915025, 66.29588292, 124.029148, 239.4964622, 470.4323055, 932.3062832", \
            "23.80749111, 37.78697676, 66.30234355, 124.0286908, 239.4964331, 470.4323221, 932.3062872", \
            "27.53048972, 40.69851812, 67.99110618, 124.3394325, 239.4948136, 470.4319786, 932.3063131", \
            "37.77066456, 50.50944993, 75.57842759, 128.9438112, 240.6430188, 470.4321814, 932.3063491", \
            "57.21978547, 72.38482439, 98.01690527, 146.358232, 251.272523, 473.3852356, 932.3061867" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.668741808, 13.41739588, 20.83449078, 35.59105146, 65.03995467, 123.8891504, 241.5513679", \
            "11.19598599, 14.95872457, 22.38757715, 37.15195124, 66.60526196, 125.4569952, 243.1205966", \
            "14.28595226, 18.0741433, 25.52503919, 40.3051855, 69.76882165, 128.6261868, 246.2927965", \
            "19.78313631, 24.2601271, 31.80713508, 46.61480726, 76.09730655, 134.9655068, 252.6380273", \
            "27.40464549, 33.92551881, 43.8507694, 59.23256559, 88.75523885, 147.6448957, 265.3292548", \
            "37.09553266, 46.89403356, 61.53291918, 82.71049136, 114.0432022, 173.0011204, 290.7112141", \
            "47.6063751, 62.64192204, 84.81427103, 116.242849, 160.208626, 223.6252641, 341.461498" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.59968222, 20.02252901, 34.88868905, 64.63383692, 124.1215829, 243.0782761, 480.9635741", \
            "12.74371787, 20.03080414, 34.89300488, 64.63713729, 124.1217621, 243.0790466, 480.9638759", \
            "13.91466194, 20.77775917, 35.09091294, 64.63890728, 124.1225719, 243.0787654, 480.9639705", \
            "17.78191106, 23.99093682, 37.26998337, 65.42594258, 124.1253563, 243.0779434, 480.964086", \
            "25.85346833, 32.62570541, 44.64290276, 70.52788031, 126.196994, 243.0832563, 480.9638596", \
            "39.33565555, 48.16674569, 62.33014652, 86.27426726, 137.2215904, 247.795418, 481.0008689", \
            "61.87923176, 74.1147013, 92.85157569, 121.8761266, 169.7230775, 270.6916758, 491.0120964" \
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
            "16.96546263, 24.64676384, 39.71072656, 69.60046795, 129.2263423, 248.3909704, 486.6738237", \
            "18.43908387, 26.20302447, 41.36574559, 71.33248683, 131.0071431, 250.1992129, 488.4965212", \
            "21.76309168, 29.54875347, 44.79881924, 74.87104194, 134.6269289, 253.8691034, 492.1943786", \
            "28.92189167, 36.62268781, 51.87406053, 82.03340008, 141.8961368, 261.2197583, 499.5949878", \
            "42.71770013, 51.32591913, 66.44892733, 96.58303947, 156.524215, 275.9517262, 514.4064484", \
            "64.66135546, 77.3266313, 96.00516474, 126.1579839, 186.0323135, 305.5178707, 544.0662322", \
            "99.29288411, 118.3617863, 145.9960851, 185.0985465, 245.6035968, 364.9460032, 603.509578" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.99507489, 37.42774363, 66.29357534, 124.0270633, 239.4947974, 470.4315065, 932.3058501", \
            "23.00702458, 37.43380005, 66.29680053, 124.0290298, 239.4964545, 470.4323006, 932.3062739", \
            "23.00809657, 37.43198947, 66.29453783, 124.0289331, 239.4955229, 470.4315382, 932.3061478", \
            "25.0578274, 38.33565685, 66.33408465, 124.0288805, 239.4962904, 470.4318734, 932.3060062", \
            "32.1029871, 43.73640722, 69.44891118, 124.5956077, 239.4960589, 470.4322977, 932.306124", \
            "47.32685548, 59.26297207, 81.59328178, 131.9724567, 241.2717677, 470.4319507, 932.3063481", \
            "71.84841566, 88.01860853, 113.3228051, 157.5870383, 257.1853581, 474.7117289, 932.3059863" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.325104068, 13.08645466, 20.49679366, 35.23605098, 64.66511599, 123.4959953, 241.1433378", \
            "10.79071371, 14.59666476, 22.04191281, 36.80524854, 66.24967916, 125.0883925, 242.7397143", \
            "13.79387597, 17.64044631, 25.13336262, 39.93872827, 69.40938836, 128.2629362, 245.922185", \
            "18.85704925, 23.67958396, 31.33409072, 46.1970864, 75.7110028, 134.5915565, 252.265947", \
            "25.64934189, 32.72457121, 43.12996957, 58.72708319, 88.31349262, 147.2410228, 264.9430011", \
            "34.07888017, 44.72606517, 60.1212873, 81.88845288, 113.5101979, 172.5385895, 290.2930165", \
            "42.74669013, 59.06478139, 82.37764739, 114.709882, 159.3298357, 223.0774637, 340.9876625" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46834312, 18.89292084, 33.75355991, 63.48234086, 122.9440424, 241.8680281, 479.718962", \
            "11.46929671, 18.89363733, 33.76010985, 63.48487723, 122.9459064, 241.8686112, 479.7170505", \
            "12.71216618, 19.5414362, 33.88829125, 63.48302388, 122.9453851, 241.8686756, 479.7168762", \
            "16.86662735, 22.81450657, 35.99924909, 64.1759525, 122.9438893, 241.868599, 479.7170506", \
            "24.94154925, 31.7251734, 43.45913826, 69.22268066, 124.9095565, 241.8673995, 479.7175146", \
            "38.35885273, 47.19779395, 61.34601188, 85.05824518, 135.8672355, 246.4672949, 479.7407913", \
            "60.49267018, 72.89017066, 91.72149589, 120.7860564, 168.450832, 269.2942622, 489.6417738" \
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
      capacitance : 0.4542106693;
      rise_capacitance : 0.4542079443;
      fall_capacitance : 0.4542106693;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("50.1875, 49.6875, 49.1875, 50.0625, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("37.32942025, 38.24117117, 41.63840764, 53.75, 82, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5220035557;
      rise_capacitance : 0.5220035557;
      fall_capacitance : 0.5190041898;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.35067401, 13.61071021, 10.79066979, 6.575768321, 1.537524139, -2.693311934, -3.905", \
            "16.57659172, 14.8038445, 12.00069154, 7.809116641, 2.770445064, -1.519276226, -2.709091335", \
            "18.70885038, 16.8856575, 14.08622574, 9.976344732, 4.863755586, 0.413924856, -0.8737182823", \
            "22.68917269, 20.92079088, 17.97946504, 13.72676244, 8.484055107, 3.664609563, 2.095", \
            "28.23059035, 26.43239198, 23.3703577, 18.78828881, 13.21600132, 8.14634513, 6.157477166", \
            "34.73986112, 33.01870846, 29.84999621, 24.7773509, 18.59980806, 13.02441947, 10.73261675", \
            "41.02050668, 39.31272946, 35.89413043, 30.32661324, 23.22424648, 16.47856993, 13.3408881" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.503724569, 2.242726757, -0.457029685, -6.242326614, -15.67594365, -28.5901178, -43.83916844", \
            "5.374033407, 3.885306389, 1.389590089, -4.17827088, -13.35573387, -25.98758293, -41.23846089", \
            "8.883718136, 7.395347591, 4.81520517, -0.4242283783, -9.339560997, -21.73674279, -36.64840096", \
            "16, 14.48459254, 11.73857816, 6.546584308, -2.101440988, -14.29339899, -28.90811129", \
            "30.61941439, 28.99786933, 26.00563884, 20.50251412, 11.85723425, -0.2897393242, -15.16257245", \
            "57.16965436, 55.53066481, 52.37434463, 46.33336912, 37.25060998, 24.87435601, 9.28592696", \
            "102.148293, 100.4961514, 97.18794734, 90.75833552, 80.89635484, 67.94192838, 51.90270728" \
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
            "-4.285154953, -3.095, -1.107792674, 1.35522514, 4.436666621, 7.375295307, 7.769627138", \
            "-5.508873434, -4.409732627, -2.467221029, 0.1969763112, 3.248482436, 6.241008861, 6.622319372", \
            "-7.523470072, -6.504436233, -4.644637014, -1.905, 1.339653986, 4.399321975, 4.898240919", \
            "-10.5958911, -9.425828925, -7.634875706, -5, -1.669367444, 1.571290157, 2.179091249", \
            "-14.61940753, -13.38146855, -11.35949321, -8.650153504, -5.321976326, -2, -1.192417482", \
            "-19.10559324, -17.72701999, -15.50296785, -12.54923486, -9.052975553, -5.486180787, -4.685058767", \
            "-20.95862735, -19.60697466, -17.25494471, -14, -10.15198587, -6.387241113, -5.305787698" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.65844789, 15.1515659, 18.09030477, 23.72755599, 32.1318619, 43.22745311, 56.13536564", \
            "11.19138863, 12.68596583, 15.58550877, 21.29046194, 29.86415286, 40.9767919, 53.96893809", \
            "6.138415078, 7.575762178, 10.56672191, 16.47112248, 25.28384933, 36.76924598, 49.99144438", \
            "-1.393244945, 0, 2.705933164, 8.485240038, 17.47023476, 29.34507871, 43.01990099", \
            "-12.88770565, -11.62419282, -9.179456395, -3.833180025, 5.1751084, 17.36693585, 31.52785253", \
            "-33.00385292, -31.85772399, -29.49780676, -24.62386102, -15.8497273, -2.926396911, 12.43109409", \
            "-66.64261266, -65.35861122, -63.00252319, -58.60372472, -51.0081741, -38.72881695, -21.36413996" \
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
            "69.47642483, 76.99744889, 89.70676897, 111.2220373, 151.0496208, 229.482208, 385.7908454", \
            "70.97888259, 78.49864286, 91.2075935, 112.7233219, 152.5506975, 230.9828716, 387.2913675", \
            "73.95737562, 81.47740425, 94.18641052, 115.7026997, 155.5296414, 233.9612245, 390.2697083", \
            "79.63124521, 87.1515494, 99.86074243, 121.3770578, 161.2031432, 239.6341735, 395.9424084", \
            "88.48765319, 96.00974959, 108.719815, 130.2363448, 170.0604231, 248.490127, 404.7987566", \
            "100.2365539, 107.7551868, 120.4626106, 141.9803543, 181.8027473, 260.2313723, 416.5400032", \
            "114.3753619, 121.9023593, 134.6142845, 156.1352793, 195.9560849, 274.3784794, 430.6875879" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.07028844, 36.11784065, 55.67606235, 93.62294944, 170.5267802, 326.7678368, 643.1041329", \
            "25.08591026, 36.12057333, 55.68668684, 93.62661379, 170.5282454, 326.7687727, 643.1047962", \
            "25.06680021, 36.1299583, 55.68401552, 93.62762071, 170.528727, 326.7677999, 643.1049236", \
            "25.07982403, 36.12455905, 55.6856273, 93.62589189, 170.5288835, 326.768761, 643.1048946", \
            "25.0717636, 36.13157048, 55.68578002, 93.6282488, 170.5306135, 326.7686748, 643.1049796", \
            "25.08660743, 36.12930396, 55.67729049, 93.62075827, 170.5316571, 326.770498, 643.1050278", \
            "25.0983371, 36.15392451, 55.70049631, 93.63692884, 170.5377625, 326.7669206, 643.0998328" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "64.20393226, 71.26748513, 81.73046188, 96.09780599, 118.8126522, 159.5301941, 238.4607429", \
            "65.74284063, 72.8055918, 83.26628173, 97.6362762, 120.35235, 161.068523, 239.9990735", \
            "68.79961736, 75.86237483, 86.32382332, 100.6938764, 123.410752, 164.1271113, 243.0577668", \
            "74.70407557, 81.76940235, 92.23452259, 106.6073883, 129.3253727, 170.0424713, 248.9732203", \
            "83.76639976, 90.83247089, 101.3019511, 115.6796139, 138.4010059, 179.1196057, 258.0509267", \
            "95.98655798, 103.070393, 113.5606088, 127.9444824, 150.6705001, 191.390759, 270.3224197", \
            "110.7404291, 117.8076767, 128.292291, 142.6928141, 165.4323174, 206.1628581, 285.1014835" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.055627, 33.22916763, 43.74031162, 62.15629694, 97.97761934, 172.8170853, 328.7832715", \
            "26.08729379, 33.25113304, 43.75896045, 62.15901076, 97.98657177, 172.8205705, 328.7849384", \
            "26.08908662, 33.25978586, 43.7650708, 62.16518836, 97.98532407, 172.8197213, 328.7846252", \
            "26.15711444, 33.3017284, 43.79548309, 62.186186, 97.9968589, 172.8243157, 328.7856889", \
            "26.19571574, 33.34479129, 43.82974754, 62.20799626, 98.00504443, 172.8270983, 328.786474", \
            "26.33151071, 33.47627311, 43.92510258, 62.27934083, 98.03379289, 172.8351245, 328.7898912", \
            "26.36408238, 33.49955011, 43.96574184, 62.30342357, 98.06477314, 172.86486, 328.808748" \
          );
        }
      }
    }
  }
}

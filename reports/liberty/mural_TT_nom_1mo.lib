/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario nom_1mo */
/* NBTI, each pMOS by its own stress (run/stress/INVx1_ASAP7_75t_R_TT.tsv): fully stressed 45.437590 mV; dVth per pMOS (mV): M1=40.48 */
library (mural_TT_nom_1mo) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=nom_1mo dvth_mv=45.4375904 dvth_max_mv=40.4834749";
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
      capacitance : 0.60757611;
      rise_capacitance : 0.6075400979;
      fall_capacitance : 0.60757611;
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
            "7.608982579, 11.05257536, 17.79317838, 31.14941265, 57.77604261, 110.9812434, 217.3654593", \
            "9.272172182, 12.72072149, 19.49937098, 32.88901473, 59.54048842, 112.7598351, 219.152067", \
            "12.74454833, 16.18229283, 22.96980104, 36.40088995, 63.08879771, 116.334349, 222.7411171", \
            "18.51352879, 23.05828854, 30.01622041, 43.46192067, 70.19241865, 123.475332, 229.9081931", \
            "27.0533293, 33.87523009, 43.55923878, 57.67998525, 84.4419654, 137.770007, 244.2414495", \
            "39.52967288, 49.85249626, 64.43828529, 84.49715376, 113.0090782, 166.3998779, 272.9224681", \
            "57.8483482, 73.1836095, 95.20494797, 125.4620886, 166.3381035, 223.6653595, 330.3138895" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.89094991, 17.01977353, 31.29380766, 59.84749803, 116.955994, 231.1751834, 459.6133138", \
            "10.12814009, 17.03763206, 31.29915716, 59.85064586, 116.9580417, 231.1760933, 459.61385", \
            "11.67504589, 18.00046007, 31.55116024, 59.85156058, 116.9578165, 231.1754814, 459.6131839", \
            "16.22019212, 21.6282563, 33.9191209, 60.68466342, 116.9580289, 231.1761137, 459.6138452", \
            "24.41309061, 30.87152067, 41.65959887, 65.92202119, 119.0224188, 231.1760702, 459.6132551", \
            "36.97781209, 46.36366228, 59.98711963, 81.81901782, 129.9681928, 235.7385249, 459.6412905", \
            "55.77866956, 70.03516547, 90.09124942, 118.2225815, 162.1814039, 258.1123521, 469.1949755" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.037788441, 8.551716078, 13.49976441, 23.33561186, 42.97261565, 82.22549611, 160.720381", \
            "7.539319288, 10.0762418, 15.04467793, 24.89750409, 44.54472181, 83.80329376, 162.3018631", \
            "10.27333876, 13.15641669, 18.15714625, 28.03552683, 47.70265021, 86.97258625, 165.4775021", \
            "14.0593098, 18.2542081, 24.36921665, 34.31999112, 54.01466551, 93.30367841, 171.8196041", \
            "19.03837697, 25.23694639, 34.1269992, 46.72159437, 66.64481243, 105.9667427, 184.5012353", \
            "25.02375069, 34.25612045, 47.44583334, 65.81620543, 91.4087419, 131.2929977, 209.8690234", \
            "31.17465126, 44.83170648, 64.48014239, 91.77372918, 129.1601991, 180.7701071, 260.5907977" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.901050872, 11.87211227, 21.81186278, 41.70309933, 81.49588532, 161.0788738, 320.2463029", \
            "7.437837855, 12.12370433, 21.82785149, 41.70998594, 81.49642887, 161.0783283, 320.2468914", \
            "9.446269198, 13.58395033, 22.64892073, 41.83680072, 81.49759009, 161.0789745, 320.2467273", \
            "13.7023952, 17.85700528, 25.9357165, 43.79039804, 81.90692718, 161.0799803, 320.2461454", \
            "20.47981127, 26.02571604, 34.82615749, 50.82340105, 86.17770658, 162.0720677, 320.2468621", \
            "31.39380381, 39.11870567, 50.7328938, 68.66196618, 100.6401705, 170.9929731, 322.4189003", \
            "48.59731588, 59.93950769, 76.33615934, 100.2056094, 136.380292, 200.3173806, 340.6423013" \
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
      capacitance : 0.5264520261;
      rise_capacitance : 0.5264429194;
      fall_capacitance : 0.5264520261;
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
            "18.95209905, 22.8068196, 29.83543869, 43.3672245, 70.13895764, 123.5301115, 230.2345995", \
            "20.44809257, 24.29819099, 31.32670492, 44.86198249, 71.63631879, 125.0284754, 231.732798", \
            "23.47303195, 27.30906219, 34.34181523, 47.89342927, 74.68243559, 128.0822467, 234.7909532", \
            "29.25295127, 33.08536468, 40.11956542, 53.69016421, 80.50301715, 133.9217793, 240.6404275", \
            "37.92622126, 41.8802536, 49.01126573, 62.60991705, 89.41901467, 142.8465828, 249.5737702", \
            "49.72427414, 53.88245033, 61.07952041, 74.70623113, 101.6238127, 155.0118365, 261.7169916", \
            "64.56499789, 69.24206631, 76.71023995, 90.30678028, 117.0737299, 170.5368981, 277.2415115" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.90012615, 18.80038529, 32.82783838, 61.27138514, 118.6180423, 233.6483051, 463.8202703", \
            "11.93722015, 18.82011858, 32.84000491, 61.27078147, 118.6194044, 233.6491798, 463.8207403", \
            "11.9628687, 18.8494396, 32.84882779, 61.27624573, 118.6190787, 233.6488229, 463.8205012", \
            "12.25828877, 19.01590857, 32.93549103, 61.29971558, 118.6239559, 233.6493605, 463.8207977", \
            "13.48342078, 20.04612317, 33.62315093, 61.69508351, 118.7973135, 233.663928, 463.8208192", \
            "15.79707206, 21.89310481, 34.95029202, 62.57941188, 119.2729061, 233.9759315, 463.9483137", \
            "20.10618828, 25.62435053, 37.68912089, 64.21377752, 120.1946154, 234.4468949, 464.2931986" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.64074156, 23.91961766, 29.48391957, 39.67937514, 59.50564552, 98.93101556, 177.6843078", \
            "22.26901948, 25.54726863, 31.11380753, 41.3116174, 61.13752457, 100.5626075, 179.3158869", \
            "25.67145746, 28.94466951, 34.51571634, 44.72096107, 64.55292937, 103.9808527, 182.7358471", \
            "32.61002167, 35.88241144, 41.46239489, 51.68466825, 71.5304316, 110.9686088, 189.7282638", \
            "44.90205242, 48.3524857, 54.05871521, 64.30407956, 84.14488542, 123.5806568, 202.3413167", \
            "63.25608108, 67.13154709, 73.22987104, 83.73290172, 103.6655499, 143.0194243, 221.7268888", \
            "89.97379681, 94.58113623, 101.4320382, 112.4082764, 132.3834085, 171.761592, 250.4073464" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.38565044, 15.21816918, 24.85973014, 44.40666497, 84.17384949, 164.5274977, 325.8104366", \
            "10.41162266, 15.23836672, 24.88137322, 44.41614244, 84.17406688, 164.5283975, 325.811174", \
            "10.44107896, 15.26254579, 24.88794081, 44.41658306, 84.17402977, 164.5289792, 325.8107159", \
            "10.55775063, 15.36131816, 24.92009035, 44.43482779, 84.18303121, 164.52861, 325.8113248", \
            "12.04622141, 16.57901912, 25.76388487, 44.90124157, 84.3591589, 164.5595915, 325.8114757", \
            "15.13889103, 19.45211062, 28.20849557, 46.656427, 85.36320941, 164.9946028, 325.9290883", \
            "20.26439772, 24.48837298, 32.66145414, 50.00602943, 87.51459259, 166.0722736, 326.4134079" \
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
      capacitance : 0.3299099289;
      rise_capacitance : 0.3299099289;
      fall_capacitance : 0.3250163866;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3519628389;
      rise_capacitance : 0.3519270598;
      fall_capacitance : 0.3519628389;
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
            "12.90867209, 17.9929622, 28.03793492, 48.01363687, 87.88126422, 167.5636975, 326.8979412", \
            "14.53916416, 19.65519655, 29.7387881, 49.74737892, 89.63744219, 169.3331512, 328.6745573", \
            "17.96694659, 23.09161414, 33.20857383, 53.26137632, 93.18686963, 172.9061052, 332.2612397", \
            "25.01871284, 30.13038664, 40.24423881, 60.32672807, 100.2965773, 180.0526339, 339.431193", \
            "36.84198374, 43.73691138, 54.48146737, 74.56340224, 114.5618393, 194.3608567, 353.775224", \
            "54.67093018, 64.91382785, 80.45481774, 103.1777017, 143.2040241, 223.0306513, 382.4837299", \
            "81.55379713, 96.75016256, 119.9191683, 153.3725218, 200.5460562, 280.4808237, 439.9638504" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.56600778, 29.24359987, 50.59965101, 93.29529331, 178.6578936, 349.3377835, 690.6430944", \
            "18.58184058, 29.25229068, 50.6033312, 93.29627278, 178.6573397, 349.3384366, 690.6427231", \
            "19.25592774, 29.4786108, 50.60031132, 93.2981061, 178.6582356, 349.3382415, 690.6429901", \
            "22.45029145, 31.81491896, 51.70545944, 93.36218953, 178.6579368, 349.3384171, 690.6427321", \
            "31.1517386, 39.41070159, 57.40590845, 96.39882023, 179.0004129, 349.3383131, 690.642992", \
            "46.28116941, 56.8521963, 73.72878422, 108.8487481, 185.9237768, 350.3114235, 690.6427975", \
            "68.87378455, 84.45267083, 107.7219485, 142.5183653, 211.8738147, 365.0180735, 692.918908" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.367073992, 11.63498662, 18.13860596, 31.11941845, 57.06585005, 108.950142, 212.7139409", \
            "9.589098461, 12.86949498, 19.38515887, 32.37405802, 58.32521032, 110.2119242, 213.9770025", \
            "11.79305165, 15.15982484, 21.69675429, 34.70218755, 60.66396723, 112.5567485, 216.325059", \
            "15.15674135, 19.22018243, 26.23394547, 39.27880014, 65.26533327, 117.1722875, 220.9483278", \
            "19.85567983, 25.29509871, 33.95756096, 48.31757512, 74.42011925, 126.367393, 230.1645059", \
            "25.16667657, 33.22426026, 45.24510774, 63.34277122, 92.44444489, 144.6972563, 248.5638299", \
            "29.08349751, 41.4374011, 59.43201209, 84.95179762, 122.0693173, 180.7037971, 285.2522753" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.88909104, 17.60081377, 31.02277782, 57.87699156, 111.5874798, 219.0112633, 433.8603876", \
            "11.08058526, 17.64153042, 31.02855136, 57.87938007, 111.5876978, 219.012458, 433.8606093", \
            "12.00587154, 18.35556079, 31.38859282, 57.90424795, 111.588001, 219.0123861, 433.8605247", \
            "14.86339098, 20.75338845, 33.12237724, 58.89685081, 111.7581931, 219.0121591, 433.8603316", \
            "20.28129584, 26.82269295, 38.73879394, 62.92111226, 113.9797258, 219.44415, 433.8599226", \
            "30.36836371, 38.03377743, 51.24953968, 75.05204087, 122.6948858, 224.2044419, 434.8148764", \
            "48.36319758, 58.06098039, 73.92254026, 100.4631307, 147.7844652, 242.3624629, 444.6954152" \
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
            "11.9094953, 17.15073718, 27.31299133, 47.35790734, 87.26187672, 166.9626944, 326.3066647", \
            "13.38225064, 18.66931435, 28.91903656, 49.04447104, 89.00266088, 168.7345286, 328.0953804", \
            "16.66724525, 21.92427298, 32.22560436, 52.44844841, 92.4919223, 172.2798575, 331.6725374", \
            "23.48837965, 28.81150438, 39.06738014, 59.34198681, 99.48560442, 179.3606178, 338.809547", \
            "34.28593538, 41.8823488, 53.14348648, 73.37597048, 113.5745541, 193.5501321, 353.0852182", \
            "50.52598902, 61.84900031, 78.36355217, 101.8205966, 142.0088651, 222.0406874, 381.6733878", \
            "75.05886913, 91.832492, 116.4845341, 151.12784, 199.1673163, 279.280128, 438.9721879" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.42698545, 27.08978582, 48.41680473, 91.07089289, 176.3798184, 347.0007019, 688.2418821", \
            "16.43529553, 27.09681564, 48.41951023, 91.07225144, 176.3817671, 347.000541, 688.2420873", \
            "17.13939531, 27.27518193, 48.4205153, 91.07077646, 176.3810309, 347.0012325, 688.2418455", \
            "20.69269499, 29.75902121, 49.46471526, 91.0927661, 176.3815527, 347.0009214, 688.2421207", \
            "29.88165083, 37.78444384, 55.37348466, 94.11803357, 176.6732552, 347.0006939, 688.2417438", \
            "44.49869538, 55.41864739, 72.16520429, 106.8056904, 183.5877405, 347.917251, 688.2422513", \
            "66.24273598, 82.44870763, 106.1811687, 140.9895972, 209.7974858, 362.6215346, 690.4557099" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.234813497, 11.53892815, 18.06859334, 31.06421937, 57.01882961, 108.9073062, 212.6732117", \
            "9.602885191, 12.93839551, 19.49387436, 32.50860046, 58.47438754, 110.3687107, 214.1377518", \
            "12.40834104, 15.78428433, 22.37398269, 35.41806965, 61.40335009, 113.3091145, 217.0842427", \
            "16.42538823, 21.07731451, 28.17068835, 41.24956832, 67.26253074, 119.1866606, 222.9724118", \
            "21.52363664, 28.26735735, 38.28125426, 52.9508612, 79.00590289, 130.9525445, 234.7525505", \
            "27.19277086, 37.09032589, 51.69004347, 72.58760118, 102.5112082, 154.5188648, 258.3313894", \
            "31.8983466, 46.38706285, 67.8317351, 98.36848982, 141.1390482, 201.6320075, 305.5464803" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89317301, 17.60150683, 31.02126274, 57.87637953, 111.5872228, 219.0111787, 433.8603708", \
            "11.11568402, 17.60663159, 31.02473446, 57.88095476, 111.5886783, 219.0122631, 433.8604375", \
            "12.7436531, 18.72457883, 31.43813369, 57.87633419, 111.5893778, 219.0123413, 433.8606237", \
            "17.3666482, 22.58931903, 34.21961016, 59.20107431, 111.6505196, 219.0120944, 433.8602974", \
            "24.32522858, 31.18738132, 42.51964448, 65.37397638, 114.820219, 219.2633262, 433.8605991", \
            "36.07222326, 44.90433788, 59.13899189, 82.42655008, 127.8153838, 226.1182067, 434.505118", \
            "55.07742579, 67.33512689, 86.09414625, 115.1926503, 162.2393786, 252.7539273, 448.7473677" \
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
      capacitance : 0.3234495834;
      rise_capacitance : 0.3233423257;
      fall_capacitance : 0.3234495834;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3519874706;
      rise_capacitance : 0.3519831511;
      fall_capacitance : 0.3519874706;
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
            "12.054061, 17.09256062, 27.09348771, 47.03197317, 86.86653789, 166.5108395, 325.786449", \
            "13.60892978, 18.67050841, 28.6980428, 48.65794741, 88.50626947, 168.1584549, 327.4380252", \
            "16.45700091, 21.52956573, 31.58427122, 51.5743372, 91.44563776, 171.1121713, 330.3999761", \
            "21.66045698, 27.05970042, 37.14107714, 57.17021882, 97.07917132, 176.772434, 336.0762021", \
            "29.66043172, 36.59450292, 48.06500629, 68.25481209, 108.2296437, 187.9733032, 347.3097332", \
            "41.24562236, 51.01248332, 66.10500114, 89.87765993, 130.4512666, 210.3126807, 369.7212676", \
            "57.11772462, 71.64356972, 93.22905658, 124.975975, 173.4871034, 254.8583439, 414.4789262" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.72682022, 27.06035158, 47.73492172, 89.09360788, 171.808625, 337.2413483, 668.108347", \
            "16.74234686, 27.06667476, 47.7417514, 89.09598413, 171.8088849, 337.2422384, 668.108376", \
            "17.25895483, 27.30152294, 47.74006255, 89.09570356, 171.8103757, 337.2425719, 668.108079", \
            "19.52854277, 29.08062759, 48.79447869, 89.29824454, 171.8097954, 337.2424975, 668.1082286", \
            "25.79808089, 34.86451299, 53.23068427, 92.0256592, 172.5163104, 337.2420808, 668.1084689", \
            "37.19819878, 47.75858607, 66.29836518, 102.0375521, 178.6809491, 338.9979061, 668.1083476", \
            "57.16352747, 70.2846149, 92.05633817, 129.2327986, 199.9188938, 352.1134598, 671.9887724" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.868321109, 13.62837708, 21.05101366, 35.80684829, 65.25004843, 124.091226, 241.7448606", \
            "11.35650223, 15.14042178, 22.58476062, 37.35704796, 66.8098331, 125.6563476, 243.3132384", \
            "14.41365299, 18.22009306, 25.6936894, 40.49171143, 69.96263163, 128.8201469, 246.4829054", \
            "19.95045681, 24.40196341, 31.9476334, 46.7764069, 76.27447074, 135.1498669, 252.8231528", \
            "27.81335655, 34.19756918, 44.03226341, 59.38214692, 88.91662902, 147.8174052, 265.507152", \
            "38.43695232, 47.76057698, 62.02482678, 82.98395887, 114.2270371, 173.1757712, 290.8871265", \
            "52.14683056, 65.75166049, 86.65588261, 117.2007586, 160.6801499, 223.8940931, 341.6797989" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.93917897, 20.37464557, 35.24886013, 64.99911702, 124.4894927, 243.4495984, 481.3387228", \
            "13.07499427, 20.38242329, 35.25653152, 65.00079492, 124.4917783, 243.4504965, 481.3389774", \
            "14.32268725, 21.15144131, 35.46255825, 64.99893779, 124.491261, 243.450655, 481.3387799", \
            "18.30569838, 24.44316022, 37.67406168, 65.79320394, 124.4906459, 243.450633, 481.3386592", \
            "26.36685882, 33.10757369, 45.08643598, 70.93169791, 126.5693433, 243.4526454, 481.3392228", \
            "39.14543945, 48.16516743, 62.52247592, 86.58947572, 137.5789416, 248.1628398, 481.3742822", \
            "58.96423893, 71.79714919, 91.42380273, 121.2953681, 169.6970004, 270.9435012, 491.3559959" \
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
            "11.75379711, 16.88593394, 26.95422994, 46.93371908, 86.79096885, 166.4472375, 325.7289463", \
            "13.10093919, 18.28008643, 28.40784618, 48.43595899, 88.32436108, 167.9982484, 327.2892839", \
            "16.03671461, 21.21897006, 31.39609037, 51.48773521, 91.42646593, 171.1319664, 330.440782", \
            "21.81095904, 27.36103839, 37.51872745, 57.65223765, 97.65164087, 177.4056509, 336.7447582", \
            "30.17637507, 38.10538765, 50.04745193, 70.1524769, 110.1769587, 189.9815791, 349.3629768", \
            "41.81670435, 53.32217061, 70.43454589, 95.24177254, 135.4345956, 215.2317137, 374.6412807", \
            "57.77026142, 74.3260729, 99.17514942, 134.9196439, 185.5880743, 266.0061968, 425.3439141" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.72177694, 27.06160622, 47.73684802, 89.09305882, 171.8088784, 337.2412055, 668.1083285", \
            "16.73016406, 27.06868304, 47.73750819, 89.0961355, 171.8097439, 337.2424971, 668.1081734", \
            "17.73245503, 27.43134908, 47.73881226, 89.09513873, 171.8104975, 337.2425576, 668.1080003", \
            "21.68643106, 30.39127095, 49.28494297, 89.27931383, 171.8106794, 337.2423742, 668.108318", \
            "30.63076868, 39.02858942, 55.97286194, 93.16471977, 172.5287682, 337.2420598, 668.1084915", \
            "43.83415831, 55.41749391, 73.71893991, 107.3166305, 181.0329329, 339.0766782, 668.1084241", \
            "64.18477414, 80.33712031, 104.9595412, 142.8742421, 210.0494866, 356.83047, 672.2045061" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.329972268, 13.14318818, 20.59389566, 35.35819547, 64.80151096, 123.6397925, 241.2909264", \
            "10.72316331, 14.58964652, 22.09434929, 36.90064566, 66.37039204, 125.2232238, 242.8819452", \
            "13.67214283, 17.56022542, 25.12069208, 39.9892472, 69.50381588, 128.3830699, 246.0561873", \
            "18.69492143, 23.54833772, 31.25574679, 46.1867343, 75.76373318, 134.6871361, 252.3863692", \
            "25.64916143, 32.63610037, 43.02800125, 58.66714065, 88.31465355, 147.3002751, 265.0419934", \
            "34.97029316, 45.16702066, 60.25083, 81.88191057, 113.4975181, 172.5663676, 290.3665571", \
            "46.91743984, 61.74154883, 83.80110633, 115.3147285, 159.5357038, 223.1640933, 341.0712521" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46833663, 18.8919546, 33.75187632, 63.48278965, 122.9446144, 241.8679181, 479.7191235", \
            "11.49843531, 18.8936109, 33.75967664, 63.48602992, 122.9461286, 241.8683827, 479.7174512", \
            "12.84043078, 19.58508929, 33.89061882, 63.48397957, 122.9459299, 241.8685867, 479.7173187", \
            "17.09711204, 22.98887301, 36.05461096, 64.17962513, 122.9444117, 241.8687493, 479.7168974", \
            "25.02291998, 31.90143638, 43.61753969, 69.27990427, 124.909115, 241.8677893, 479.7175781", \
            "37.39482233, 46.65651928, 61.19929485, 85.08234442, 135.8827917, 246.4545544, 479.7391402", \
            "56.55995142, 69.78639308, 89.73540567, 119.8348602, 168.1287016, 269.1947968, 489.6017806" \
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
      capacitance : 0.4647290908;
      rise_capacitance : 0.4647205944;
      fall_capacitance : 0.4647290908;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("39.625, 39.5, 39.875, 43.125, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("28.6472502, 29.13685645, 31.76425069, 41.6875, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5432384578;
      rise_capacitance : 0.5432384578;
      fall_capacitance : 0.5402680278;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.26207417, 9.622391553, 7.185851163, 3.805875641, -0.2156017385, -4.677536879, -9", \
            "12.47399982, 10.80957311, 8.436276545, 5.060830869, 0.9836237712, -3.473970035, -7.813892267", \
            "14.58042871, 12.91223385, 10.45746253, 7.096087959, 3.012596812, -1.524983959, -6", \
            "18.45075955, 16.83187579, 14.19037596, 10.49500987, 6.251578282, 1.664603446, -2.905", \
            "23.87303249, 22.24775769, 19.28998225, 15.15935375, 10.53460096, 5.72711363, 1.126927623", \
            "31.21566213, 29.49202345, 26.30017734, 21.57260527, 16.095, 10.6219335, 5.742286794", \
            "39.69573025, 37.95956828, 34.53452703, 29.19341245, 22.76993952, 16.23896765, 10.20451176" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.266335694, 0.8214447623, -2.13630123, -8.280332375, -17.73810788, -30.1651431, -45.2940649", \
            "3.609999113, 2.204472863, -0.8065675178, -6.785590201, -16.09549312, -28.45593099, -43.63647917", \
            "6.204388342, 4.719841733, 1.829777485, -4, -13.2737925, -25.66021661, -40.82505869", \
            "11.56731838, 9.950951148, 7.027730822, 1.2093731, -8.1164446, -20.74800699, -36.21541191", \
            "21.35395393, 19.71740252, 16.5192643, 10.54477446, 1.201781134, -12, -28.54331893", \
            "36.60346004, 34.97413939, 31.67670478, 25.35273349, 15.81, 2.315858202, -15.63028226", \
            "59.69575471, 57.99697312, 54.65677074, 48.14603396, 38.36224441, 24.63138073, 5.983562859" \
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
            "-4.19, -3.095, -1.269491662, 1.124174543, 4.312593709, 8.095, 11.65489255", \
            "-5.297488422, -4.33499679, -2.580102757, -0.095, 3.130289574, 7, 10.5", \
            "-7.333074844, -6.362595476, -4.616207066, -2.095, 1.185248776, 5.082156899, 8.745716139", \
            "-10.34539557, -9.218124068, -7.463278858, -5, -1.759015354, 2.163861317, 5.836588821", \
            "-14.53249393, -13.26454686, -11.23694435, -8.569532675, -5.168233256, -1.312293323, 2.217475399", \
            "-19.46911218, -18.1595464, -15.905, -12.91283922, -9.293187395, -5.13029451, -1.54782455", \
            "-24.11602755, -22.79528818, -20.48951015, -17.26666609, -13.30897827, -8.755117825, -4.697063725" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.095, 13.46595988, 16.38800672, 22.02843198, 30.12949782, 41.11377853, 54.67369579", \
            "10.17736606, 11.59935005, 14.57950695, 20.16728626, 28.38748678, 39.54539619, 53.16535667", \
            "7.275498238, 8.613159948, 11.566025, 17.3769384, 25.6837405, 36.90608273, 50.68922627", \
            "3.310020949, 4.679646354, 7.633144443, 13.37884501, 21.88925158, 33.24469749, 47.11450329", \
            "-2.399370745, -1.152059155, 1.633781105, 7.585055271, 16.5229858, 28.28508139, 42.38253273", \
            "-11.54726535, -10.38452409, -7.917527806, -2.021162581, 7.683277782, 20.63429761, 35.87262192", \
            "-25.39220363, -24.24959654, -22.07918927, -17.09797921, -7.593493395, 6.766799897, 24.18602495" \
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
            "54.0046261, 59.61643688, 68.80346322, 84.1208181, 111.6113979, 165.0686608, 271.4493898", \
            "55.48626998, 61.09679592, 70.28371141, 85.60152661, 113.0924799, 166.5483678, 272.9288922", \
            "58.48041689, 64.09123637, 73.27794483, 88.59612298, 116.086072, 169.5423193, 275.9225949", \
            "64.12962496, 69.74121685, 78.9285362, 94.24627277, 121.7358877, 175.1915161, 281.5719592", \
            "72.83646599, 78.45124497, 87.64004022, 102.9584488, 130.4467235, 183.9025648, 290.2836137", \
            "84.7635067, 90.38121714, 99.57127891, 114.8857642, 142.3727097, 195.8282061, 302.2100209", \
            "100.2368602, 105.8607022, 115.0526736, 130.3777209, 157.8673301, 211.3206303, 317.7026999" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.83900534, 27.7750558, 41.85563091, 68.87658086, 123.5953802, 235.1795818, 461.6761781", \
            "19.84073728, 27.7852213, 41.87079182, 68.88289242, 123.5980981, 235.1808797, 461.6763624", \
            "19.85460549, 27.78291787, 41.86248131, 68.87804667, 123.5979003, 235.1798632, 461.6765815", \
            "19.84456804, 27.7800342, 41.86800864, 68.88053886, 123.598893, 235.1807109, 461.6765671", \
            "19.87558164, 27.79745373, 41.86620417, 68.88697264, 123.6012761, 235.1822614, 461.6768437", \
            "19.88905243, 27.80943335, 41.8714333, 68.89005818, 123.5994792, 235.1811292, 461.6769318", \
            "19.88267505, 27.82462148, 41.90986781, 68.91592486, 123.6200474, 235.1890767, 461.6744577" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "51.81011553, 57.690766, 66.78258493, 80.06059103, 101.9003479, 142.1115467, 220.9335149", \
            "53.31103436, 59.19105973, 68.28216113, 81.56238701, 103.4030153, 143.6134004, 222.4351429", \
            "56.33897057, 62.2193901, 71.31062014, 84.59119253, 106.4324525, 146.6431514, 225.4648189", \
            "62.1042883, 67.98615602, 77.08030457, 90.36444996, 112.2074446, 152.4186947, 231.2406648", \
            "71.01741001, 76.89408365, 85.98740165, 99.27556242, 121.1223953, 161.3357984, 240.1586929", \
            "83.32777365, 89.20418465, 98.304771, 111.6082151, 133.4648128, 173.6829622, 252.5070482", \
            "99.5110426, 105.3674618, 114.4561435, 127.7559021, 149.6203032, 189.8468234, 268.6802206" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.96371839, 27.52412369, 37.91505496, 56.64715452, 93.51055797, 169.6904347, 326.8584196", \
            "20.9996092, 27.54794686, 37.9307174, 56.65438091, 93.51612778, 169.6945669, 326.8593939", \
            "21.00483892, 27.55904445, 37.93964204, 56.66178244, 93.5188977, 169.6941165, 326.8593902", \
            "21.04322839, 27.58744617, 37.96125858, 56.6735626, 93.52492797, 169.6981649, 326.8605068", \
            "21.06101996, 27.60576231, 37.98174696, 56.68537257, 93.529785, 169.6993128, 326.8608367", \
            "21.12590298, 27.6788982, 38.04481421, 56.73876439, 93.56664231, 169.7186907, 326.867185", \
            "21.14830936, 27.7140654, 38.06323416, 56.74703172, 93.56410011, 169.7207252, 326.8751172" \
          );
        }
      }
    }
  }
}

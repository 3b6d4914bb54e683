/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario nom_1y */
/* NBTI, each pMOS by its own stress (run/stress/INVx1_ASAP7_75t_R_TT.tsv): fully stressed 68.750971 mV; dVth per pMOS (mV): M1=61.25 */
library (mural_TT_nom_1y) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=nom_1y dvth_mv=68.7509705 dvth_max_mv=61.2549689";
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
      capacitance : 0.603773966;
      rise_capacitance : 0.6037316714;
      fall_capacitance : 0.603773966;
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
            "8.14645502, 11.87012078, 19.15416843, 33.58560516, 62.35635622, 119.8445864, 234.7926775", \
            "9.867982797, 13.60710813, 20.93113099, 35.40153813, 64.19899279, 121.7027341, 236.6595354", \
            "13.50026851, 17.21465094, 24.55536342, 39.06675929, 67.90586692, 125.4384661, 240.4114534", \
            "20.00201649, 24.56124136, 31.91276707, 46.44298866, 75.32709553, 132.9014115, 247.9026524", \
            "29.91869975, 36.80136343, 46.52097534, 61.30806274, 90.21929522, 147.840439, 262.8841548", \
            "44.90021287, 55.46509729, 70.21835024, 90.37474971, 120.1002589, 177.7688136, 292.8636908", \
            "67.6342602, 83.66563934, 106.2839868, 136.9450627, 178.0460885, 237.6856933, 352.8666353" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.53903955, 18.16309771, 33.41400561, 63.91276367, 124.9108519, 246.9081658, 490.9042295", \
            "10.70426862, 18.17060311, 33.41745095, 63.91284123, 124.9124566, 246.9086766, 490.9047216", \
            "11.97519334, 18.88960859, 33.53177088, 63.91628729, 124.9105013, 246.909106, 490.9040424", \
            "16.12715792, 22.09062475, 35.47188573, 64.39258866, 124.9113355, 246.9091356, 490.9040709", \
            "24.58175509, 30.90129463, 42.4569453, 68.81408294, 126.2159347, 246.9091849, 490.9041284", \
            "37.7517455, 46.91373849, 60.283781, 83.31851199, 135.5740691, 249.898076, 490.9042081", \
            "57.75787748, 71.83005692, 91.42446686, 118.9930741, 165.1089531, 269.1480033, 497.2875066" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.044914804, 8.552156651, 13.49491714, 23.3274344, 42.96255547, 82.21443796, 160.7088282", \
            "7.553312234, 10.08405907, 15.04529315, 24.89264526, 44.53652926, 83.79320031, 162.2908073", \
            "10.29419389, 13.17015854, 18.1646594, 28.03582852, 47.6975971, 86.96426279, 165.4673611", \
            "14.06939077, 18.26958503, 24.38069507, 34.32556605, 54.01387259, 93.29802199, 171.810954", \
            "18.96049229, 25.20768517, 34.12426485, 46.72514841, 66.64607031, 105.9635385, 184.4942982", \
            "24.5921916, 34.00555818, 47.32861595, 65.77360448, 91.39502787, 131.285253, 209.8608933", \
            "29.58794302, 43.76541933, 63.86862349, 91.47717475, 129.0351351, 180.721158, 260.564903" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.900445128, 11.87210081, 21.8117218, 41.70292037, 81.49593705, 161.0788023, 320.246274", \
            "7.427235835, 12.11943349, 21.82785188, 41.7098995, 81.49652866, 161.0782975, 320.24685", \
            "9.415348988, 13.5668784, 22.64433847, 41.83675827, 81.49763668, 161.0790255, 320.2466762", \
            "13.67587651, 17.83074612, 25.92157871, 43.78634171, 81.90711305, 161.0799951, 320.2460869", \
            "20.55852015, 26.05766517, 34.82562823, 50.817266, 86.17668596, 162.0728592, 320.2468565", \
            "31.79034041, 39.40255051, 50.89572113, 68.72990903, 100.6600707, 170.9995861, 322.4210886", \
            "49.65872238, 60.91620323, 77.07618474, 100.6510093, 136.5903162, 200.392668, 340.6646894" \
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
      capacitance : 0.5239148886;
      rise_capacitance : 0.5239062577;
      fall_capacitance : 0.5239148886;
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
            "19.69074137, 23.8202623, 31.38881826, 45.99771359, 74.91396023, 132.5858468, 247.8476667", \
            "21.19613011, 25.31830505, 32.8872619, 47.50228829, 76.42103087, 134.0935687, 249.3553588", \
            "24.22314676, 28.33248942, 35.9062721, 50.54004775, 79.47395987, 137.1550531, 252.4212013", \
            "30.02441696, 34.12542724, 41.70289494, 56.35781113, 85.32030799, 143.0219755, 258.2990894", \
            "38.74467752, 42.96262454, 50.64257095, 65.31104278, 94.27663078, 151.9918491, 267.28018", \
            "50.51301841, 54.90106308, 62.62237341, 77.34758702, 106.4303245, 164.1000615, 279.3704631", \
            "64.98717797, 69.82976922, 77.75719097, 92.42575023, 121.3717732, 179.1563318, 294.4054078" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.5444361, 19.94979818, 34.96972737, 65.38119718, 126.6346351, 249.4363972, 495.1308833", \
            "12.56916041, 19.97125899, 34.97893432, 65.38227297, 126.635877, 249.4374068, 495.1313478", \
            "12.59478413, 19.97568372, 34.97880647, 65.38604948, 126.6364391, 249.4366801, 495.1311487", \
            "12.82357685, 20.12421283, 35.05553941, 65.40283281, 126.6378435, 249.4378362, 495.1313808", \
            "13.97562307, 21.0960496, 35.70129316, 65.76760998, 126.791791, 249.4457545, 495.1313892", \
            "16.1307562, 22.77274536, 36.94629846, 66.60366067, 127.2633496, 249.7644001, 495.2402076", \
            "20.30088607, 26.30789473, 39.45908041, 68.11949433, 128.1538153, 250.2459442, 495.6219737" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.64182018, 24.96431219, 30.56808068, 40.78787969, 60.61990862, 100.0457445, 178.7989957", \
            "23.3336326, 26.65537468, 32.26232353, 42.48347035, 62.31552719, 101.7406091, 180.4939148", \
            "26.88375227, 30.20135426, 35.81006497, 46.03774682, 65.87495603, 105.3031188, 184.0571105", \
            "34.16894867, 37.48528378, 43.10485309, 53.34699057, 73.19694005, 112.6327531, 191.3913661", \
            "47.70676026, 51.15926559, 56.84971505, 67.10999654, 86.96063741, 126.3989488, 205.1602468", \
            "68.70006877, 72.59618642, 78.70648588, 89.21360213, 109.1184039, 148.4712336, 227.1863508", \
            "100.2703901, 104.9397347, 111.8487311, 122.8591978, 142.8358542, 182.2023579, 260.8116423" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.6207228, 15.47214609, 25.08411259, 44.5939406, 84.30625356, 164.6179617, 325.8842268", \
            "10.66827896, 15.50741401, 25.10915126, 44.59692406, 84.30710855, 164.6192672, 325.8845633", \
            "10.67554946, 15.52128902, 25.098814, 44.60454211, 84.30866619, 164.6187913, 325.8850414", \
            "10.77506836, 15.57267317, 25.14480582, 44.61153343, 84.31032298, 164.6195213, 325.8845513", \
            "12.00745728, 16.56578774, 25.79865409, 44.95626519, 84.42683918, 164.6403946, 325.8857993", \
            "15.17989463, 19.5153405, 28.2446056, 46.68337934, 85.38420541, 165.0214451, 325.9570619", \
            "20.58068074, 24.7803665, 32.93718849, 50.21540431, 87.63650863, 166.1117277, 326.4348123" \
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
      capacitance : 0.3286368079;
      rise_capacitance : 0.3286368079;
      fall_capacitance : 0.3237463208;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.350694099;
      rise_capacitance : 0.3506580697;
      fall_capacitance : 0.350694099;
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
            "13.88610707, 19.37957302, 30.23382504, 51.82131658, 94.90609771, 181.0187094, 353.212048", \
            "15.57972449, 21.110028, 32.00766823, 53.63047697, 96.73933818, 182.8668471, 355.0682499", \
            "19.15098822, 24.69164526, 35.62744138, 57.29878522, 100.4475508, 186.6009499, 358.817057", \
            "26.52116164, 32.03521966, 42.9687638, 64.67542235, 107.8740332, 194.0683768, 366.3107335", \
            "39.75744953, 46.68529888, 57.84289362, 79.54344713, 122.775063, 209.0186542, 381.3014333", \
            "60.21205874, 70.60644528, 86.26792501, 109.4592157, 152.6990737, 238.9735301, 411.3025424", \
            "91.77686524, 107.4726827, 131.1060603, 164.8991703, 212.6809845, 299.0087044, 471.3670472" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.83873449, 31.25124595, 54.07071014, 99.69649267, 190.9086407, 373.2832584, 737.9742219", \
            "19.84537251, 31.25303597, 54.0745809, 99.69876327, 190.9086278, 373.2833684, 737.9734991", \
            "20.29910943, 31.34588198, 54.07546634, 99.69548149, 190.9086901, 373.2836269, 737.9736237", \
            "23.07728051, 33.24155461, 54.76971902, 99.69807258, 190.90843, 373.2836683, 737.9736196", \
            "31.19491488, 40.11365794, 59.66692691, 101.8873582, 190.9702401, 373.2836974, 737.9736138", \
            "46.91011884, 57.29296374, 74.74671058, 112.8252914, 196.2604328, 373.5628088, 737.9736143", \
            "70.8912332, 86.1885487, 108.9589869, 144.2730948, 219.2880112, 385.061478, 738.7319842" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.364661744, 11.62938277, 18.13073167, 31.11006146, 57.05567446, 108.9395149, 212.7030741", \
            "9.592260426, 12.86822399, 19.3800637, 32.36631188, 58.3158817, 110.2017258, 213.9663422", \
            "11.80320356, 15.16459257, 21.69616748, 34.69730191, 60.65625959, 112.5474101, 216.3148372", \
            "15.17182757, 19.23081403, 26.23858712, 39.27803651, 65.26025355, 117.1644372, 220.9388976", \
            "19.85582707, 25.29927458, 33.96183904, 48.31862643, 74.41713735, 126.3610264, 230.1559456", \
            "25.03861865, 33.14591796, 45.20526874, 63.32382009, 92.43323893, 144.6873077, 248.5535917", \
            "28.31648453, 40.91359551, 59.12472481, 84.79424727, 121.9908307, 180.6624801, 285.225667" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.88922671, 17.60088211, 31.02262063, 57.87689453, 111.5874215, 219.0112184, 433.8603322", \
            "11.07979337, 17.64168102, 31.0286936, 57.87925587, 111.5877951, 219.012433, 433.860563", \
            "11.99905176, 18.35374131, 31.38873222, 57.90453361, 111.5878999, 219.0123721, 433.8604846", \
            "14.84522009, 20.74443908, 33.11936504, 58.89704755, 111.7585446, 219.0121547, 433.8602981", \
            "20.2624761, 26.80870619, 38.73149429, 62.91987924, 113.9806715, 219.4447191, 433.8598445", \
            "30.37704806, 38.06491848, 51.27439734, 75.06770473, 122.7032114, 224.2079535, 434.8158514", \
            "48.50671676, 58.29622417, 74.14277975, 100.6275423, 147.8718407, 242.3964684, 444.7056214" \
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
            "12.79802229, 18.46725742, 29.45157087, 51.11496839, 94.23993638, 180.3732858, 352.5777127", \
            "14.31815123, 20.04069533, 31.12070685, 52.87176348, 96.05651541, 182.224235, 354.4468529", \
            "17.72716622, 23.42178429, 34.56179357, 56.42047949, 99.69858095, 185.9275077, 358.1853108", \
            "25.00246449, 30.59217616, 41.68766083, 63.60865708, 106.9989592, 193.3234831, 365.6429677", \
            "37.19703756, 44.83824951, 56.38168905, 78.25363175, 121.7063543, 208.1440935, 380.559128", \
            "56.00868529, 67.52733759, 84.18279019, 107.9830885, 151.4015473, 237.9024913, 410.4287404", \
            "85.08342971, 102.4717094, 127.6536906, 162.6621325, 211.1923844, 297.7059542, 470.2949885" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.54213769, 28.93676655, 51.72324591, 97.29878909, 188.4537839, 370.7651417, 735.3878453", \
            "17.55897831, 28.93840632, 51.72546773, 97.29858199, 188.4552869, 370.7657821, 735.3879386", \
            "18.0129296, 28.97155378, 51.72729063, 97.30166939, 188.4551606, 370.7653561, 735.3878395", \
            "21.10725089, 30.99403315, 52.36230348, 97.29862201, 188.4556189, 370.7650399, 735.3878846", \
            "29.8834784, 38.29824028, 57.44360269, 99.4295991, 188.4885381, 370.7654168, 735.3879567", \
            "45.19813192, 55.87897125, 73.00011876, 110.5822522, 193.7419205, 371.0093725, 735.3880202", \
            "68.30837513, 84.22929842, 107.426012, 142.5338547, 217.0084329, 382.4758379, 736.1050875" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.243232025, 11.54038223, 18.064761, 31.05707019, 57.00984723, 108.8973379, 212.6627295", \
            "9.621248248, 12.94857188, 19.49581189, 32.504851, 58.46723427, 110.3596963, 214.1277536", \
            "12.43746725, 15.8037829, 22.38426917, 35.41988264, 61.39942391, 113.3018356, 217.0751452", \
            "16.45852807, 21.10486654, 28.18807186, 41.2582846, 67.26336649, 119.182173, 222.9648247", \
            "21.49791926, 28.27104781, 38.29550136, 52.96137333, 79.01053898, 130.9510762, 234.7468184", \
            "26.88186876, 36.91964305, 51.62019956, 72.56807616, 102.5064308, 154.5147495, 258.3251429", \
            "30.60687987, 45.52092229, 67.34510785, 98.14021942, 141.0474688, 201.595875, 305.524574" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89298135, 17.60150529, 31.02116371, 57.87628913, 111.5871617, 219.0111297, 433.860307", \
            "11.10898432, 17.6070147, 31.02466218, 57.88091492, 111.5885957, 219.0122567, 433.8604013", \
            "12.71319647, 18.71129124, 31.43504673, 57.87628461, 111.5893946, 219.0123015, 433.8605683", \
            "17.31944524, 22.5498904, 34.20089131, 59.19723972, 111.6504454, 219.0120819, 433.8602616", \
            "24.32650441, 31.1666323, 42.49423867, 65.36110067, 114.8176502, 219.2634506, 433.8605512", \
            "36.32617223, 45.07342476, 59.21991868, 82.45076434, 127.8207289, 226.1206292, 434.5058413", \
            "55.85094575, 68.02085359, 86.6148603, 115.4977259, 162.3763575, 252.8009804, 448.760919" \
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
      capacitance : 0.3200122734;
      rise_capacitance : 0.3199192236;
      fall_capacitance : 0.3200122734;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3497185404;
      rise_capacitance : 0.349712378;
      fall_capacitance : 0.3497185404;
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
            "13.00145094, 18.48126595, 29.36005377, 51.04761585, 94.37755867, 181.0104426, 354.2620789", \
            "14.67751281, 20.18656966, 31.09340182, 52.803646, 96.14884854, 182.7900976, 356.0463135", \
            "17.75446907, 23.27266883, 34.20952321, 55.95355863, 99.32407252, 185.98111, 359.2461381", \
            "23.59110861, 29.23680253, 40.19490467, 61.97735964, 105.3858555, 192.0712557, 365.3530575", \
            "33.01433207, 40.15509857, 52.05522867, 73.90038643, 117.3679776, 204.1025906, 377.4174801", \
            "47.4204417, 57.38863989, 72.90004811, 97.57556945, 141.2633357, 228.0986782, 401.4815078", \
            "68.35156757, 83.35818753, 105.5214515, 138.186599, 188.5275116, 275.9897346, 449.5506369" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.83426956, 28.90247378, 51.03268323, 95.29691261, 183.8295509, 360.8958097, 715.0297299", \
            "17.83339809, 28.90620876, 51.03729562, 95.29653736, 183.8303657, 360.8968684, 715.0298558", \
            "18.18948558, 28.99223443, 51.0368909, 95.29778692, 183.8308134, 360.8969346, 715.029791", \
            "20.12882937, 30.46785311, 51.74722944, 95.3433146, 183.8315383, 360.8966552, 715.0299238", \
            "26.00299349, 35.57288239, 55.56220184, 97.47275252, 184.1548899, 360.8967262, 715.0298544", \
            "37.24016243, 48.18378768, 67.41941762, 106.2730377, 189.1247788, 361.8128912, 715.0297754", \
            "57.42300129, 70.89098852, 93.25053151, 131.7281382, 208.0466662, 372.5604418, 717.1559761" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.82992519, 13.58778557, 21.00945564, 35.76577175, 65.21024404, 124.0528463, 241.7078025", \
            "11.32689269, 15.10695618, 22.54820301, 37.31880596, 66.77142231, 125.6187413, 243.2764436", \
            "14.39003098, 18.19437494, 25.6638583, 40.4581277, 69.92709691, 128.7839619, 246.4467951", \
            "19.91092289, 24.37265695, 31.92194261, 46.74778066, 76.24262598, 135.1158925, 252.7882342", \
            "27.69035277, 34.11928299, 43.98682449, 59.3505783, 88.88571789, 147.7850072, 265.4733683", \
            "37.98401028, 47.4690564, 61.85997776, 82.89992278, 114.1786048, 173.1363178, 290.8505147", \
            "50.60684202, 64.66008257, 85.98989349, 116.8500599, 160.5133915, 223.807631, 341.6192273" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.85323899, 20.2840026, 35.15913959, 64.9094687, 124.3994216, 243.3579841, 481.2463243", \
            "12.99456393, 20.29740023, 35.16824056, 64.9097365, 124.4009585, 243.3593179, 481.2464299", \
            "14.22432478, 21.05738087, 35.37162379, 64.90864785, 124.4002359, 243.3593729, 481.2461962", \
            "18.19248877, 24.33905993, 37.57347079, 65.70330314, 124.3997582, 243.3591374, 481.2465914", \
            "26.30831579, 33.03463942, 44.99828883, 70.83860022, 126.478973, 243.3613335, 481.2469549", \
            "39.33750784, 48.29507272, 62.57522517, 86.56175002, 137.5066686, 248.0759152, 481.2825422", \
            "59.8765278, 72.63934722, 92.05462662, 121.6456977, 169.8071822, 270.9161314, 491.2795092" \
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
            "12.69216293, 18.27593324, 29.22845596, 50.9611532, 94.31609774, 180.9620327, 354.2203761", \
            "14.07952417, 19.71512809, 30.73525745, 52.52315065, 95.9122626, 182.5777671, 355.8463818", \
            "17.12049181, 22.7638179, 33.8393794, 55.69855856, 99.14379278, 185.8444721, 359.1327318", \
            "23.39346371, 29.14597664, 40.20528441, 62.11395028, 105.6288196, 192.3843127, 365.7067329", \
            "33.0128634, 41.09142834, 53.25442462, 75.12480966, 118.6748816, 205.4916907, 378.8643113", \
            "46.95733722, 58.76044911, 76.21909373, 101.495187, 144.9827607, 231.8035364, 405.2183637", \
            "66.96564165, 84.20563658, 109.7853803, 146.2953407, 197.953875, 284.7080926, 458.0642667" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.83837655, 28.90106569, 51.03145171, 95.29752784, 183.8297857, 360.8959057, 715.0297714", \
            "17.85179349, 28.9074089, 51.03430953, 95.29951096, 183.8313621, 360.8969781, 715.0295841", \
            "18.56088997, 29.09417386, 51.03079841, 95.29990529, 183.8314944, 360.8969842, 715.0296094", \
            "22.09933092, 31.61191845, 52.11593664, 95.31860918, 183.8315156, 360.8969846, 715.0297332", \
            "31.0922301, 39.61785548, 58.02981396, 98.37925815, 184.1195331, 360.8969233, 715.0299285", \
            "44.74091347, 56.37442832, 74.7536117, 111.0726531, 191.0196961, 361.7658899, 715.0300169", \
            "66.06703575, 82.27478709, 106.9594725, 144.9755178, 217.253764, 376.3777481, 717.0928879" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.331399077, 13.13178005, 20.57202469, 35.32955705, 64.76910562, 123.6053851, 241.2554802", \
            "10.74055469, 14.59384112, 22.08392273, 36.87909568, 66.34210214, 125.1911365, 242.8478506", \
            "13.69918997, 17.58068298, 25.12583518, 39.9789965, 69.48230961, 128.3547933, 246.024187", \
            "18.71949423, 23.57344038, 31.27333725, 46.19029308, 75.75237115, 134.6650153, 252.3578278", \
            "25.5993002, 32.62635301, 43.03785581, 58.67644805, 88.31326044, 147.2861309, 265.0183974", \
            "34.59779026, 44.95129771, 60.15426416, 81.85281482, 113.487777, 172.5540695, 290.346479", \
            "45.4654574, 60.7486216, 83.22872925, 115.0392991, 159.4239694, 223.1151032, 341.0366626" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46833389, 18.89218486, 33.75231869, 63.48245714, 122.944508, 241.8679479, 479.7190613", \
            "11.49079736, 18.89362308, 33.75977792, 63.48580003, 122.9460971, 241.8684375, 479.7173289", \
            "12.81152419, 19.57419019, 33.8896215, 63.48378856, 122.9458395, 241.8686039, 479.7171855", \
            "17.06111189, 22.95546413, 36.04220475, 64.17835854, 122.9442942, 241.8687048, 479.7168501", \
            "25.07829194, 31.90623175, 43.60001998, 69.27087626, 124.9096784, 241.8676859, 479.7175309", \
            "37.76461584, 46.91508481, 61.32722204, 85.12210061, 135.8932003, 246.4601844, 479.739561", \
            "57.59100092, 70.72660204, 90.45155209, 120.2512002, 168.3044288, 269.2511707, 489.6182093" \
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
      capacitance : 0.4621898846;
      rise_capacitance : 0.4621808173;
      fall_capacitance : 0.4621898846;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("41.5625, 41.375, 41.5, 44.1875, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("30.1338098, 30.70308765, 33.64147361, 44.5, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5381395313;
      rise_capacitance : 0.5381395313;
      fall_capacitance : 0.535159883;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.97019253, 10.28161517, 7.780719822, 4.217606409, 0.095, -4.124051797, -7.273046569", \
            "13.14655039, 11.48906741, 8.978223849, 5.500623665, 1.307965398, -2.954803766, -6.147739936", \
            "15.27042746, 13.56613048, 11.0556525, 7.626234257, 3.40546931, -0.950029113, -4.331056013", \
            "19.19334505, 17.54269778, 14.82906704, 11.04439708, 6.662800341, 2.184525656, -1.258883822", \
            "24.59448507, 22.92428983, 19.96736366, 15.76430771, 11.04083992, 6.377381279, 2.808140626", \
            "31.66306592, 29.96554785, 26.75028104, 21.93293792, 16.36170833, 11.15682534, 7.265840079", \
            "39.28621068, 37.55094407, 34.08089652, 28.68854304, 22.11586807, 15.71322461, 10.88625329" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.313863242, 0.9715317118, -2.005003354, -8, -17.42954708, -29.92511023, -44.62855847", \
            "3.783015203, 2.390181519, -0.4808745626, -6.387914125, -15.65418026, -28, -42.77431933", \
            "6.67558301, 5.178811568, 2.336475275, -3.389444726, -12.52813982, -24.84403716, -39.58733123", \
            "12.42628379, 10.90201838, 7.903118206, 2.26817614, -6.867635585, -19.30987999, -34.21964472", \
            "23.55371314, 21.90414808, 18.76551564, 12.83685872, 3.673002927, -9.276280375, -25.17082507", \
            "41.39141838, 39.75816097, 36.44281552, 30.25041577, 20.73116142, 7.525552642, -9.659057325", \
            "69.21036664, 67.52352449, 64.09830434, 57.64577771, 47.905, 34.4057709, 16.57750688" \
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
            "-4.192951033, -3.095, -1.251640217, 1.159200853, 4.276384701, 7.746226632, 10.15591654", \
            "-5.379378809, -4.392284364, -2.584341248, -0.095, 3.095, 6.595, 9", \
            "-7.405, -6.417959341, -4.641080704, -2.095, 1.119526423, 4.791189718, 7.266075087", \
            "-10.40741209, -9.279356582, -7.496462154, -5, -1.768759006, 1.81, 4.5", \
            "-14.55668798, -13.27128683, -11.26344329, -8.609717671, -5.26343158, -1.693931066, 0.905", \
            "-19.27490336, -17.905, -15.67338591, -12.67630762, -9.141647734, -5.305470435, -2.772658629", \
            "-22.80014707, -21.46825971, -19.15484851, -15.905, -12, -7.739292482, -4.795293691" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.37612478, 13.83195612, 16.73586829, 22.3703689, 30.52202345, 41.51670853, 54.64936781", \
            "10.30282602, 11.75854019, 14.69602858, 20.3533591, 28.61850179, 39.70835143, 52.97726914", \
            "6.865095312, 8.270668081, 11.22788519, 17.0483283, 25.45945658, 36.72464563, 50.14675816", \
            "2.158045667, 3.497900924, 6.410001883, 12.22840009, 20.81603673, 32.20566247, 45.81519914", \
            "-4.979461392, -3.650510338, -0.9991138815, 4.912679115, 13.91093124, 25.6728958, 39.55676393", \
            "-16.5621865, -15.41123149, -13.00726579, -7.39265978, 2.22842936, 15.36949163, 30.34126686", \
            "-34.45381892, -33.35922418, -31.07277941, -26.39800287, -17.53784039, -3.411132129, 14.00263455" \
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
            "57.00323634, 62.9581737, 72.76035162, 89.15053428, 118.7456723, 176.4735283, 291.3973338", \
            "58.49098588, 64.44454833, 74.24665896, 90.63719057, 120.2327935, 177.9593937, 292.882866", \
            "61.48255182, 67.43613943, 77.23826222, 93.62922078, 123.2240106, 180.9504701, 295.8739991", \
            "67.13748708, 73.09185063, 82.89443253, 99.28499264, 128.8792677, 186.6052136, 301.5287369", \
            "75.85720263, 81.81428202, 91.61815413, 108.0091843, 137.6017682, 195.3277645, 310.2518157", \
            "87.66403268, 93.62429456, 103.4277976, 119.8142323, 149.4060595, 207.1318301, 322.0564026", \
            "102.5777634, 108.5439237, 118.3498981, 134.7472747, 164.3394896, 222.0618948, 336.9872708" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.74160923, 29.23196283, 44.27864107, 73.18991589, 131.7517074, 251.072659, 493.1560194", \
            "20.77447076, 29.24224103, 44.2881758, 73.1967038, 131.7531261, 251.074146, 493.1559821", \
            "20.77244896, 29.24178352, 44.28278678, 73.19433114, 131.7522204, 251.0740166, 493.1559093", \
            "20.77686285, 29.24122855, 44.28648736, 73.19617916, 131.7525423, 251.0746309, 493.1558305", \
            "20.77259781, 29.25502247, 44.28750639, 73.19664928, 131.7564814, 251.0750925, 493.1563877", \
            "20.77271016, 29.26490032, 44.2864861, 73.19459264, 131.7554197, 251.0736502, 493.1568286", \
            "20.79496208, 29.28871133, 44.31619297, 73.21940648, 131.7728037, 251.0780514, 493.1536121" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.08463772, 60.1780143, 69.50407413, 82.97417344, 104.9682408, 145.264763, 224.1041009", \
            "55.59400067, 61.68755899, 71.01225165, 84.48408414, 106.4795639, 146.7750866, 225.614281", \
            "58.62678419, 64.71991644, 74.04721142, 87.51848604, 109.5146124, 149.8104825, 228.6496078", \
            "64.41834835, 70.514175, 79.84142793, 93.31750412, 115.3152461, 155.6118517, 234.4510247", \
            "73.34038925, 79.43283379, 88.76128224, 102.241457, 124.2429696, 164.5413736, 243.381529", \
            "85.54841163, 91.64265992, 100.9812574, 114.4788073, 136.4885733, 176.7911929, 255.6322163", \
            "101.1575378, 107.2342156, 116.563575, 130.057974, 152.0775077, 192.3880599, 271.238376" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.83712978, 28.49580087, 38.90564193, 57.59386651, 94.28095802, 170.2312781, 327.1915071", \
            "21.8624891, 28.51432972, 38.92294614, 57.60052764, 94.28883982, 170.2358068, 327.1929116", \
            "21.85152617, 28.52647951, 38.93361114, 57.60514291, 94.29027259, 170.2353085, 327.1931981", \
            "21.91628608, 28.55862184, 38.9539061, 57.61941099, 94.29776364, 170.2395708, 327.1936391", \
            "21.93313307, 28.58321815, 38.97816632, 57.63275553, 94.30304965, 170.241076, 327.1944089", \
            "22.03247552, 28.67168891, 39.05349501, 57.69371289, 94.3392992, 170.2594714, 327.1998252", \
            "22.03986163, 28.7083734, 39.08286235, 57.70204935, 94.34172214, 170.2658298, 327.2107089" \
          );
        }
      }
    }
  }
}

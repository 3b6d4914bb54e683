/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario bc_1y */
/* NBTI, each pMOS by its own stress (run/stress/INVx1_ASAP7_75t_R_TT.tsv): fully stressed 43.943711 mV; dVth per pMOS (mV): M1=39.15 */
library (mural_TT_bc_1y) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=bc_1y dvth_mv=43.9437113 dvth_max_mv=39.1524752";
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
      capacitance : 0.6078212108;
      rise_capacitance : 0.6077853274;
      fall_capacitance : 0.6078212108;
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
            "7.577341006, 11.00386928, 17.71372604, 31.00639884, 57.50850239, 110.4636331, 216.3481097", \
            "9.236106731, 12.66908487, 19.41510546, 32.74062253, 59.26786752, 112.2373296, 218.1294439", \
            "12.69853031, 16.11883762, 22.87615725, 36.2426716, 62.80570623, 115.8007815, 221.7078597", \
            "18.41717001, 22.96250116, 29.90087895, 43.28427985, 69.88832996, 122.9211507, 228.853698", \
            "26.87206361, 33.68990513, 43.36974122, 57.45835279, 84.09633335, 137.1732974, 243.1445713", \
            "39.18952462, 49.49958068, 64.06933706, 84.12113519, 112.5760284, 165.7182719, 271.740543", \
            "57.23843917, 72.52705381, 94.50548597, 124.7312261, 165.5907141, 222.8099307, 328.9612142" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.852328986, 16.94858964, 31.16989047, 59.61017215, 116.4901339, 230.2524744, 457.7791983", \
            "10.09707176, 16.97155671, 31.16962864, 59.60805309, 116.4903178, 230.2539451, 457.7796909", \
            "11.66274982, 17.95765942, 31.43775177, 59.6123929, 116.4905712, 230.2534265, 457.7792437", \
            "16.22098261, 21.60199897, 33.83789157, 60.47075806, 116.4916616, 230.253917, 457.7796938", \
            "24.4081071, 30.85218093, 41.61463935, 65.75237079, 118.6053974, 230.2570917, 457.77942", \
            "36.9322518, 46.32072129, 59.96681337, 81.74298082, 129.6548014, 234.9222848, 457.8199391", \
            "55.64625333, 69.91227355, 89.9958282, 118.1665329, 162.023332, 257.4898747, 467.5774303" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.037303344, 8.551662342, 13.50005857, 23.33612797, 42.9732585, 82.22620651, 160.7211256", \
            "7.538421108, 10.07571971, 15.04461649, 24.89780153, 44.54524072, 83.80393987, 162.3025745", \
            "10.27210671, 13.15556473, 18.15665986, 28.03549448, 47.7029651, 86.97311643, 165.4781533", \
            "14.05913773, 18.25347221, 24.36857361, 34.31966243, 54.01472228, 93.30404241, 171.8201612", \
            "19.04503769, 25.2398543, 34.12770186, 46.7215846, 66.64482872, 105.9669923, 184.5017031", \
            "25.05668166, 34.27584443, 47.45550484, 65.82001543, 91.41009445, 131.2937274, 209.8696664", \
            "31.28949762, 44.91048176, 64.52666729, 91.79713621, 129.1704133, 180.7742254, 260.592965" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.9010915, 11.87211366, 21.81187131, 41.70311053, 81.49588205, 161.0788774, 320.246307", \
            "7.438517045, 12.12398868, 21.82785149, 41.70999126, 81.49642265, 161.0783354, 320.2468947", \
            "9.448102561, 13.58500872, 22.64921729, 41.83680524, 81.49758732, 161.0789716, 320.2467312", \
            "13.70337972, 17.85832888, 25.93651616, 43.79063783, 81.906914, 161.0799796, 320.2461498", \
            "20.47316508, 26.02230353, 34.82540826, 50.82348322, 86.17769923, 162.0720062, 320.2468631", \
            "31.3676656, 39.09900741, 50.71998006, 68.65593199, 100.6381998, 170.9923502, 322.4187276", \
            "48.53358305, 59.88145853, 76.28448979, 100.1731508, 136.3634949, 200.3110849, 340.6404304" \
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
      capacitance : 0.5266155149;
      rise_capacitance : 0.5266064311;
      fall_capacitance : 0.5266155149;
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
            "18.90776583, 22.74677798, 29.742956, 43.21259906, 69.85889539, 123.0003589, 229.2055916", \
            "20.40331896, 24.23724454, 31.23418236, 44.7061063, 71.35613893, 124.498054, 230.7031998", \
            "23.42771776, 27.24745902, 34.24857747, 47.73815871, 74.40143862, 127.551676, 233.7608886", \
            "29.2068001, 33.02331059, 40.02581558, 53.53223134, 80.22103011, 133.3890333, 239.6086072", \
            "37.8772342, 41.81582012, 48.91495252, 62.45080187, 89.1348912, 142.3116407, 248.5394669", \
            "49.67909959, 53.82409792, 60.99092706, 74.55286589, 101.3438514, 154.4823425, 260.6881604", \
            "64.54957668, 69.21734242, 76.65943949, 90.19424485, 116.8335729, 170.0450273, 276.2506485" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.8658552, 18.73648816, 32.70038622, 61.02856861, 118.1479864, 232.7225537, 461.9847839", \
            "11.89911503, 18.75714664, 32.71493816, 61.0340141, 118.1470393, 232.7235482, 461.9854306", \
            "11.92133345, 18.78185754, 32.71983734, 61.0364033, 118.1489383, 232.7231118, 461.985162", \
            "12.22561761, 18.95502312, 32.81240135, 61.06363682, 118.1519807, 232.7238737, 461.9855108", \
            "13.45563361, 19.99149374, 33.50411495, 61.46016915, 118.325946, 232.738913, 461.9855228", \
            "15.7729352, 21.83734622, 34.84251592, 62.34021684, 118.8041795, 233.0503871, 462.1139683", \
            "20.09331823, 25.58652348, 37.58487294, 63.98710573, 119.7259029, 233.5208739, 462.4566063" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.58175187, 23.85805712, 29.42010089, 39.61440456, 59.44008814, 98.86542519, 177.6186905", \
            "22.20583006, 25.48146446, 31.04547479, 41.24209, 61.06758806, 100.4927946, 179.245998", \
            "25.5984596, 28.86910697, 34.4378342, 44.64192108, 64.47351966, 103.9015795, 182.6565032", \
            "32.51351527, 35.78329603, 41.36156054, 51.58174705, 71.42785778, 110.8659858, 189.625669", \
            "44.72467298, 48.17331382, 53.88104071, 64.12634445, 83.96619017, 123.4017335, 202.1623999", \
            "62.9104883, 66.7857054, 72.8826625, 83.38487448, 103.319014, 142.6734947, 221.3806011", \
            "89.32777081, 93.92710254, 100.7753694, 111.7500452, 131.7249967, 171.1038209, 249.7520144" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.36605366, 15.2079658, 24.84456951, 44.39723681, 84.16636864, 164.5223743, 325.8058836", \
            "10.40487726, 15.22002039, 24.86790816, 44.40568146, 84.16743891, 164.5226679, 325.8068433", \
            "10.41488658, 15.24617966, 24.87696377, 44.40743206, 84.16547568, 164.5234584, 325.8065557", \
            "10.54968228, 15.34904584, 24.90123938, 44.42491126, 84.17530569, 164.5238179, 325.806713", \
            "12.03101901, 16.57780247, 25.77439212, 44.90437037, 84.35385156, 164.5548173, 325.8077547", \
            "15.13926692, 19.45917629, 28.1881149, 46.66066647, 85.35933544, 164.995332, 325.9265449", \
            "20.23823454, 24.46888637, 32.6536283, 50.00355812, 87.50648186, 166.0683096, 326.4128933" \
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
      capacitance : 0.3299877524;
      rise_capacitance : 0.3299877524;
      fall_capacitance : 0.3250980878;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3520446035;
      rise_capacitance : 0.3520089091;
      fall_capacitance : 0.3520446035;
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
            "12.85097306, 17.91134565, 27.90903916, 47.79068454, 87.47088414, 166.7780686, 325.3619974", \
            "14.47756674, 19.56969269, 29.60595551, 49.52031236, 89.22220383, 168.5422816, 327.1335229", \
            "17.89609148, 22.99553651, 33.06543015, 53.02296001, 92.76103596, 172.1047881, 330.7095068", \
            "24.92267012, 30.01492826, 40.08110972, 60.06883776, 99.85005341, 179.2302273, 337.8583592", \
            "36.65831612, 43.55027045, 54.2771932, 74.26423288, 114.0739363, 193.4963802, 352.1600011", \
            "54.32098513, 64.5545961, 80.08356812, 102.7927071, 142.6317202, 222.0822517, 380.7840682", \
            "80.91250058, 96.07525166, 119.2110159, 152.6388676, 199.7983776, 279.3635536, 438.0951708" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.48985855, 29.12239839, 50.3941966, 92.91951353, 177.9396897, 347.9343841, 687.8687611", \
            "18.50925458, 29.13171228, 50.40083545, 92.92220531, 177.9397202, 347.9344996, 687.8682579", \
            "19.20286793, 29.36847861, 50.40102573, 92.91973377, 177.9407033, 347.934286, 687.8685826", \
            "22.41869629, 31.73137217, 51.52786512, 92.99920631, 177.9389472, 347.9346388, 687.868217", \
            "31.14471762, 39.37140288, 57.27680114, 96.08676395, 178.3069632, 347.9339404, 687.8685598", \
            "46.22461327, 56.81330373, 73.67458705, 108.6308832, 185.3327371, 348.9654451, 687.8681479", \
            "68.74286208, 84.32940788, 107.6293822, 142.4247468, 211.4602763, 363.8690558, 690.2630137" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.367111232, 11.63523296, 18.13900573, 31.11991791, 57.06640458, 108.9507273, 212.7145431", \
            "9.588755412, 12.8694363, 19.38535642, 32.37443319, 58.32569204, 110.2124649, 213.9775751", \
            "11.79224971, 15.15937001, 21.69664806, 34.70236486, 60.66433289, 112.5572239, 216.3255946", \
            "15.1556856, 19.21938774, 26.23352517, 39.27871874, 65.26553016, 117.1726657, 220.9488108", \
            "19.85602188, 25.2950182, 33.95733761, 48.31747582, 74.42023506, 126.3677038, 230.1649471", \
            "25.17737624, 33.23098069, 45.24863704, 63.3444669, 92.44536411, 144.6979542, 248.5644659", \
            "29.14234902, 41.47848404, 59.45660335, 84.96463196, 122.0757147, 180.7071347, 285.2543251" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.88908899, 17.60081079, 31.02278584, 57.8769969, 111.5874834, 219.0112668, 433.8603926", \
            "11.08067148, 17.64153712, 31.02854604, 57.87938641, 111.5876933, 219.0124604, 433.8606141", \
            "12.00640983, 18.35573427, 31.38861942, 57.9042379, 111.5880065, 219.012388, 433.8605291", \
            "14.86469027, 20.75406502, 33.12265034, 58.8968752, 111.7581803, 219.0121605, 433.8603357", \
            "20.2825823, 26.8235969, 38.73927726, 62.92122896, 113.9796921, 219.4441219, 433.859929", \
            "30.36802821, 38.03135263, 51.24742867, 75.0506745, 122.694221, 224.2041991, 434.8148177", \
            "48.35500438, 58.04473313, 73.90678802, 100.4506685, 147.7776395, 242.3597603, 444.6946349" \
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
            "11.8571006, 17.07391887, 27.18721546, 47.13794774, 86.85430072, 166.1796719, 324.773244", \
            "13.32690965, 18.58919252, 28.788702, 48.81943163, 88.58985534, 167.9464847, 326.556684", \
            "16.60372493, 21.83579482, 32.08699238, 52.21412111, 92.06876647, 171.4813279, 330.1232548", \
            "23.39112827, 28.70242663, 38.91003393, 59.08900089, 99.04321504, 178.5412815, 337.2393069", \
            "34.10044531, 41.69460052, 52.94565684, 73.08298601, 113.0914365, 192.6896317, 351.4729243", \
            "50.17859938, 61.49074307, 77.9925959, 101.4420168, 141.4423366, 221.0970483, 379.977398", \
            "74.43409828, 91.16377047, 115.7768785, 150.3941492, 198.417899, 278.1688108, 437.1082256" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3649253, 26.98398717, 48.22187918, 90.70468652, 175.6726475, 345.6075666, 685.4782898", \
            "16.37490243, 26.99133745, 48.22153035, 90.70772518, 175.6736057, 345.6084317, 685.4786332", \
            "17.09918353, 27.18008437, 48.22146748, 90.70826431, 175.672178, 345.6082902, 685.4781887", \
            "20.6695924, 29.68922946, 49.2956532, 90.73287066, 175.6740642, 345.6082, 685.4786812", \
            "29.86419313, 37.75037696, 55.25621888, 93.809819, 175.9893436, 345.6084194, 685.4784455", \
            "44.45454149, 55.380343, 72.13197017, 106.5987412, 183.0057162, 346.5782468, 685.4786289", \
            "66.09709625, 82.32279704, 106.0874866, 140.9088826, 209.3973739, 361.4851692, 687.8102214" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.234234917, 11.53880554, 18.06882119, 31.06466909, 57.01940256, 108.9079456, 212.673886", \
            "9.601680509, 12.93770762, 19.49372295, 32.50882451, 58.47483835, 110.3692866, 214.1383938", \
            "12.40652128, 15.78303294, 22.37330207, 35.41793381, 61.40359001, 113.309576, 217.0848252", \
            "16.42362135, 21.07571397, 28.16962647, 41.24901915, 67.26247479, 119.1869458, 222.9728983", \
            "21.52659758, 28.2679483, 38.28074419, 52.95034798, 79.00567854, 130.9526714, 234.7529343", \
            "27.21712804, 37.1043172, 51.69626666, 72.5897238, 102.5118918, 154.5193292, 258.331894", \
            "31.99237329, 46.45237545, 67.86933529, 98.38685524, 141.1467403, 201.6351322, 305.548342" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8931856, 17.60150698, 31.02126871, 57.87638535, 111.587227, 219.0111826, 433.860376", \
            "11.11612068, 17.60660526, 31.02474013, 57.88095741, 111.5886839, 219.0122643, 433.8604415", \
            "12.74555041, 18.72542982, 31.43833774, 57.87633808, 111.5893773, 219.0123447, 433.8606289", \
            "17.36925373, 22.59162712, 34.22075528, 59.20131616, 111.650525, 219.012096, 433.8603014", \
            "24.32394774, 31.18765606, 42.52071597, 65.37461945, 114.8203447, 219.2633157, 433.8606038", \
            "36.05342631, 44.89297149, 59.13173042, 82.42378082, 127.8145742, 226.1179322, 434.5050605", \
            "55.0332556, 67.28925356, 86.05698378, 115.1691955, 162.2280631, 252.7498755, 448.7462178" \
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
      capacitance : 0.3236706864;
      rise_capacitance : 0.3235625355;
      fall_capacitance : 0.3236706864;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3521336538;
      rise_capacitance : 0.3521293285;
      fall_capacitance : 0.3521336538;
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
            "11.99786688, 17.01031094, 26.95945089, 46.79467862, 86.42324223, 165.6560058, 324.1083063", \
            "13.54537322, 18.58065348, 28.5562097, 48.41271422, 88.05463912, 167.2950866, 325.7513006", \
            "16.37764105, 21.42423899, 31.42706066, 51.31368547, 90.97859414, 170.2338324, 328.6982597", \
            "21.53831042, 26.9263161, 36.95627994, 56.88213257, 96.58461165, 175.8663623, 334.3467031", \
            "29.44804992, 36.36969898, 47.81340933, 67.91259429, 107.6815206, 187.0135286, 345.526549", \
            "40.85584842, 50.61003033, 65.67620963, 89.39467958, 129.7950605, 209.2456817, 367.8311818", \
            "56.4195216, 70.90796561, 92.45395062, 124.1421303, 172.5430743, 253.5744575, 412.3745581" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.66130996, 26.95310602, 47.54300192, 88.72773218, 171.0999856, 335.8461759, 665.3403306", \
            "16.67406552, 26.96062679, 47.54415589, 88.72882421, 171.1009179, 335.8467014, 665.3401662", \
            "17.21428011, 27.19733243, 47.55012036, 88.72846623, 171.1003755, 335.8465927, 665.340267", \
            "19.50557636, 28.9952494, 48.62374118, 88.94094784, 171.0996722, 335.8461339, 665.3400301", \
            "25.7812642, 34.81995451, 53.10463171, 91.70549096, 171.8354025, 335.8466106, 665.3402106", \
            "37.20326268, 47.72462218, 66.22500625, 101.7922054, 178.0739338, 337.6634312, 665.3404901", \
            "57.14083416, 70.23328248, 91.97718397, 129.0829685, 199.4545597, 350.9270826, 669.3448632" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.870588655, 13.63077799, 21.05347463, 35.80921806, 65.25243608, 124.0935105, 241.7470839", \
            "11.35822175, 15.14236522, 22.58689551, 37.35929707, 66.81210463, 125.6585847, 243.3154423", \
            "14.41505656, 18.22157817, 25.6954066, 40.49366337, 69.96471869, 128.8222902, 246.4850587", \
            "19.95309342, 24.40382326, 31.94917812, 46.77808522, 76.27633981, 135.1518852, 252.8252324", \
            "27.82220383, 34.20315732, 44.03540814, 59.38421028, 88.91854402, 147.8193679, 265.5091918", \
            "38.47023451, 47.78207497, 62.03706735, 82.99014055, 114.2304813, 173.1784126, 290.8894691", \
            "52.25847972, 65.83136785, 86.70524034, 117.2272686, 160.6927915, 223.9005574, 341.6841492" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.94514015, 20.38048212, 35.25465603, 65.00492051, 124.4953324, 243.4555388, 481.3447359", \
            "13.08018728, 20.38791066, 35.26223905, 65.00669072, 124.4976667, 243.4564136, 481.3449764", \
            "14.32898654, 21.15803252, 35.46844537, 65.00485739, 124.4971632, 243.4565789, 481.3447888", \
            "18.31256758, 24.44966403, 37.68050498, 65.79901995, 124.4965671, 243.4565703, 481.3446343", \
            "26.36892124, 33.11101191, 45.09148296, 70.93750845, 126.5751592, 243.4585976, 481.3452157", \
            "39.12978778, 48.1543266, 62.51634499, 86.58974289, 137.5832122, 248.1683659, 481.3802708", \
            "58.903162, 71.74274621, 91.37747234, 121.2673382, 169.6868276, 270.9441077, 491.3606778" \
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
            "11.69779835, 16.80365531, 26.81992874, 46.69601117, 86.34733994, 165.5919343, 324.0503088", \
            "13.04212335, 18.19470687, 28.27010657, 48.19455195, 87.87639591, 167.1387364, 325.6063473", \
            "15.97120796, 21.12567497, 31.25024311, 51.23790785, 90.96993066, 170.2638452, 328.749126", \
            "21.71152243, 27.25369345, 37.35814818, 57.38622092, 97.17875487, 176.5201279, 335.0356443", \
            "29.99687783, 37.91674438, 49.84582076, 69.85346707, 109.6699796, 189.0616187, 347.6188607", \
            "41.49548673, 52.97802738, 70.06784255, 94.8463062, 134.8597947, 214.2429074, 372.8275275", \
            "57.19492597, 73.70529102, 98.50651352, 134.2002709, 184.807514, 264.8790385, 423.3912074" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.65395035, 26.951409, 47.54304538, 88.72783334, 171.1000175, 335.846191, 665.3403105", \
            "16.66899636, 26.95689552, 47.54350554, 88.72663042, 171.099733, 335.8461911, 665.3400086", \
            "17.68812007, 27.3396593, 47.5476748, 88.72934021, 171.1004795, 335.8464746, 665.3402006", \
            "21.65830431, 30.32231083, 49.11676391, 88.92908332, 171.1015166, 335.8470321, 665.3404322", \
            "30.60222462, 38.98973529, 55.86614321, 92.85935865, 171.8515541, 335.8467514, 665.3403402", \
            "43.78102188, 55.36171285, 73.66787332, 107.0997808, 180.4574531, 337.7544432, 665.3404935", \
            "64.06414347, 80.20811914, 104.8349976, 142.7247356, 209.6441595, 355.7040399, 669.5842672" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.329833168, 13.14387768, 20.59527265, 35.36002124, 64.80358817, 123.642004, 241.2932084", \
            "10.72203027, 14.58933545, 22.09497899, 36.90200499, 66.37219831, 125.2252831, 242.8841394", \
            "13.67048757, 17.5589668, 25.12033464, 39.9898748, 69.50517822, 128.3848791, 246.0582443", \
            "18.69373849, 23.5469321, 31.25469257, 46.18651291, 75.7644514, 134.6885489, 252.3882019", \
            "25.65370025, 32.63758937, 43.02781946, 58.66674008, 88.31482045, 147.3012117, 265.0435228", \
            "34.998484, 45.18388996, 60.2587557, 81.88473418, 113.4985784, 172.5673791, 290.3679561", \
            "47.0213354, 61.81400808, 83.84405568, 115.3361456, 159.5447427, 223.1681573, 341.0739774" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46833689, 18.89194017, 33.75184733, 63.48280984, 122.9446209, 241.8679167, 479.7191289", \
            "11.49893073, 18.89361, 33.75967039, 63.48604392, 122.9461304, 241.8683795, 479.7174606", \
            "12.84219478, 19.58581689, 33.89068815, 63.48399137, 122.9459357, 241.8685863, 479.7173289", \
            "17.09892313, 22.99075573, 36.055355, 64.17970426, 122.9444195, 241.8687528, 479.7169088", \
            "25.01766182, 31.8999343, 43.61802029, 69.28030331, 124.9090467, 241.867797, 479.7175827", \
            "37.3702565, 46.63807478, 61.18869604, 85.07848754, 135.8816427, 246.4540917, 479.7391121", \
            "56.49671199, 69.72278926, 89.68579265, 119.8041501, 168.1145959, 269.1901325, 489.6004876" \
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
      capacitance : 0.4648927404;
      rise_capacitance : 0.4648843862;
      fall_capacitance : 0.4648927404;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("39.5, 39.4375, 39.8125, 43.0625, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("28.49099705, 29.02479694, 31.62453376, 41.595, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5435663197;
      rise_capacitance : 0.5435663197;
      fall_capacitance : 0.5405962321;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.220839, 9.584598843, 7.169388142, 3.78525664, -0.2302887468, -4.727620689, -9.127023104", \
            "12.42695325, 10.77055754, 8.394718216, 5.035153536, 0.9612698468, -3.521860902, -7.905", \
            "14.53916439, 12.87636747, 10.42264982, 7.073543731, 2.99020382, -1.567595247, -6.119752533", \
            "18.40796641, 16.7897698, 14.15255088, 10.4627499, 6.220228649, 1.550370562, -3.106793666", \
            "23.83499729, 22.21017534, 19.25054704, 15.12805116, 10.50350097, 5.694005098, 1", \
            "31.19953463, 29.46969507, 26.27941862, 21.5567367, 16.095, 10.63399885, 5.601509316", \
            "39.73828809, 38.00179533, 34.58232102, 29.24329253, 22.8254872, 16.24644383, 10.16742682" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.267971769, 0.8166831992, -2.146716404, -8.383436135, -17.7546953, -30.18801804, -45.35252067", \
            "3.601919194, 2.19425921, -0.8243587576, -6.81712438, -16.10471746, -28.4758843, -43.66624481", \
            "6.176085208, 4.691381088, 1.79121421, -4.112606788, -13.32491157, -25.72763903, -40.9223872", \
            "11.53151643, 9.984016316, 6.888976172, 1.103624934, -8.173441541, -20.8443207, -36.35806264", \
            "21.21242068, 19.57508941, 16.39905628, 10.46534237, 1.027615082, -12.22034119, -28.84051018", \
            "36.35832889, 34.72067359, 31.37296995, 25.0457712, 15.57830208, 1.94414802, -16", \
            "59.11266249, 57.39951878, 53.99574904, 47.57236148, 37.77029411, 24.095, 5.308521374" \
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
            "-4.19, -3.095, -1.269495729, 1.123732714, 4.318252605, 8.193193695, 11.73174745", \
            "-5.291991861, -4.33049537, -2.57877817, -0.095, 3.1397122, 7, 10.66840392", \
            "-7.326835326, -6.357683899, -4.614102028, -2.095, 1.193647752, 5.114526471, 8.811445321", \
            "-10.34152395, -9.214122213, -7.456502991, -5, -1.746501832, 2.213596487, 6", \
            "-14.53135, -13.26277925, -11.23659144, -8.566741887, -5.161072834, -1.274510252, 2.327302223", \
            "-19.4970383, -18.16941182, -15.905, -12.9374224, -9.30629487, -5.12584969, -1.5", \
            "-24.24724229, -22.90868839, -20.56798114, -17.33477175, -13.33424468, -8.809206675, -4.693063196" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12, 13.44689896, 16.36691542, 22.00775163, 30.10597972, 41.09435761, 54.68583764", \
            "10.17637406, 11.5901221, 14.57372725, 20.15685542, 28.37492892, 39.45111269, 53.19066849", \
            "7.29137873, 8.638418013, 11.58747495, 17.31105965, 25.70814274, 36.92605142, 50.74023555", \
            "3.391258197, 4.759308157, 7.70117269, 13.45416024, 21.96233105, 33.31617843, 47.21254926", \
            "-2.232475165, -0.9880079888, 1.805038619, 7.748458844, 16.6707962, 28.45356129, 42.55550985", \
            "-11.23420525, -10.06513445, -7.596119445, -1.676105594, 8.026217487, 20.98365539, 36.15439387", \
            "-24.80923953, -23.66672626, -21.51719227, -16.49583942, -7.042139166, 7.415313736, 24.83078852" \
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
            "53.82258116, 59.41397688, 68.56491919, 83.81959029, 111.187375, 164.3951908, 270.2772065", \
            "55.30388814, 60.8942049, 70.04477859, 85.30010355, 112.667451, 165.8743856, 271.75621", \
            "58.29823336, 63.88855472, 73.03907078, 88.29442255, 115.662063, 168.8684468, 274.7503671", \
            "63.94716673, 69.53855772, 78.68946161, 93.94456345, 121.3111072, 174.5172243, 280.3993258", \
            "72.65378166, 78.24802385, 87.40087509, 102.656118, 130.022534, 183.2285268, 289.1110382", \
            "84.59067542, 90.18796926, 99.34215399, 114.5933171, 141.95833, 195.1642332, 301.0474251", \
            "100.1064469, 105.7101207, 114.8658532, 130.1284511, 157.49433, 210.6992905, 316.5824425" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.77739533, 27.68743315, 41.71715968, 68.625729, 123.1173926, 234.2471227, 459.8300161", \
            "19.7949483, 27.70016167, 41.7196458, 68.6288091, 123.1193143, 234.2479868, 459.8304836", \
            "19.81430733, 27.70637719, 41.72166657, 68.63007956, 123.1203159, 234.2486202, 459.8303495", \
            "19.80523723, 27.70028939, 41.72007344, 68.62861094, 123.120595, 234.2483038, 459.8305587", \
            "19.82680142, 27.71855776, 41.73197017, 68.63757295, 123.1244359, 234.2513583, 459.8303785", \
            "19.83615992, 27.72752118, 41.7385052, 68.63898988, 123.1232171, 234.2497558, 459.8303881", \
            "19.8334396, 27.73640638, 41.76207382, 68.66117651, 123.1408289, 234.2564156, 459.8286264" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "51.67523119, 57.54262189, 66.621354, 79.88754932, 101.7182063, 141.9244625, 220.7454185", \
            "53.1754319, 59.04295467, 68.12011631, 81.38872913, 103.2203357, 143.4258471, 222.2464803", \
            "56.2034265, 62.07132744, 71.14880904, 84.41731372, 106.2493281, 146.4551264, 225.2757648", \
            "61.96688334, 67.83621815, 76.91636071, 90.18898828, 112.0230215, 152.2294006, 231.0502484", \
            "70.88037288, 76.74427093, 85.82357516, 99.09999088, 120.9377756, 161.1463213, 239.9681177", \
            "83.19880304, 89.06238826, 98.14854824, 111.4410866, 133.2888044, 173.5016324, 252.3250717", \
            "99.42481545, 105.2680797, 114.3422764, 127.6313768, 149.4863984, 189.7080504, 268.5405086" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.90804617, 27.47325241, 37.85334687, 56.59250898, 93.4650189, 169.6592183, 326.8390613", \
            "20.94761083, 27.49060192, 37.87484982, 56.6015084, 93.47147254, 169.6619284, 326.8396178", \
            "20.94260162, 27.50077062, 37.87798782, 56.60521009, 93.47187966, 169.6619321, 326.8393475", \
            "20.9927614, 27.53045605, 37.90640831, 56.6205342, 93.48080738, 169.6658563, 326.8407951", \
            "21.00642974, 27.55332069, 37.92430351, 56.63121184, 93.48469759, 169.666442, 326.8409707", \
            "21.08319132, 27.6273019, 37.99450581, 56.68566219, 93.52103325, 169.6880554, 326.8479538", \
            "21.10740345, 27.65286803, 38.0023682, 56.6890493, 93.51953182, 169.689022, 326.8561365" \
          );
        }
      }
    }
  }
}

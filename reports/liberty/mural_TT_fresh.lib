/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_TT_fresh) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=fresh dvth_mv=0";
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
      capacitance : 0.6150937585;
      rise_capacitance : 0.6150789282;
      fall_capacitance : 0.6150937585;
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
            "6.750711827, 9.766845233, 15.67931583, 27.39523663, 50.75528218, 97.43430012, 190.7702883", \
            "8.276504608, 11.2967946, 17.23351329, 28.97642371, 52.35728316, 99.04785375, 192.3901541", \
            "11.27948123, 14.44353711, 20.38999506, 32.16362405, 55.57623137, 102.2883144, 195.6432066", \
            "15.65723825, 20.16380321, 26.77916705, 38.5736423, 62.02042393, 108.7641758, 202.1405223", \
            "21.66255509, 28.29422413, 37.85221023, 51.44695532, 74.94240114, 121.7264495, 215.1353201", \
            "29.6388995, 39.33678079, 53.42620769, 73.17491453, 100.7815927, 147.6744685, 241.1368379", \
            "40.18991966, 53.97945791, 74.49283251, 103.6070967, 143.792497, 199.4432476, 293.1420739" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.868544332, 15.25202746, 28.02256308, 53.57414485, 104.6800548, 206.8941035, 411.3235376", \
            "9.365566303, 15.41123507, 28.02471341, 53.5747646, 104.6825453, 206.894538, 411.3232595", \
            "11.31874642, 16.78863619, 28.65118631, 53.59995546, 104.6823537, 206.8945534, 411.3232536", \
            "16.27953548, 21.10769303, 31.79824008, 55.23519384, 104.8445747, 206.8944458, 411.3232585", \
            "23.88373523, 30.53309603, 40.76025109, 61.92230962, 108.4487493, 207.340485, 411.3232734", \
            "35.2774418, 44.91460156, 59.02818294, 80.05282243, 122.1970251, 214.9138634, 412.3516779", \
            "52.22536843, 66.34314179, 86.87108284, 116.010122, 158.6516279, 242.7853913, 427.8733796" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.021783473, 8.548822069, 13.50786985, 23.35089827, 42.992049, 82.24715838, 160.7431836", \
            "7.512683054, 10.05972104, 15.04185699, 24.90587814, 44.56018745, 83.82287905, 162.3235913", \
            "10.24349634, 13.13334948, 18.14294014, 28.03427574, 47.71193508, 86.98859793, 165.4973573", \
            "14.08552144, 18.24943817, 24.35714243, 34.31305248, 54.01754627, 93.31523254, 171.8368519", \
            "19.34865707, 25.39442666, 34.18531507, 46.73780214, 66.65341153, 105.9783651, 184.5175139", \
            "26.32101131, 35.07688551, 47.87802364, 66.00762033, 91.48480289, 131.3333491, 209.8984015", \
            "35.30703588, 47.84095486, 66.36387378, 92.7771301, 129.6248548, 180.9667858, 260.6951429" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.902455568, 11.8721883, 21.81209969, 41.70343399, 81.49580033, 161.0790184, 320.2465048", \
            "7.461414598, 12.13264702, 21.82785839, 41.71014487, 81.49625918, 161.0785792, 320.2470683", \
            "9.491821784, 13.61275851, 22.65759301, 41.83698478, 81.49752767, 161.0789226, 320.2469233", \
            "13.69208143, 17.8739492, 25.95174358, 43.79554965, 81.90627018, 161.0799966, 320.2463581", \
            "20.22659311, 25.85142698, 34.75459596, 50.80327994, 86.1714621, 162.0692331, 320.2469641", \
            "30.61046507, 38.42256518, 50.23666958, 68.38726778, 100.5312518, 170.9586959, 322.4110656", \
            "47.00396233, 58.21563111, 74.72655776, 98.99583285, 135.6816995, 200.0281799, 340.5527841" \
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
      capacitance : 0.53148058;
      rise_capacitance : 0.5314605792;
      fall_capacitance : 0.53148058;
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
            "17.71820066, 21.15680775, 27.36139418, 39.25033192, 62.75423423, 109.6241634, 203.2941176", \
            "19.20103323, 22.63197984, 28.83696076, 40.72750127, 64.23514336, 111.1053845, 204.7751958", \
            "22.21930912, 25.64214427, 31.84804258, 43.75297601, 67.27003744, 114.1485391, 207.8224098", \
            "27.97253247, 31.39274219, 37.59972383, 49.51533033, 73.05227724, 119.9444564, 213.6264886", \
            "36.60407123, 40.16767047, 46.46054378, 58.42246679, 81.94581561, 128.8378753, 222.5234798", \
            "48.63722515, 52.47081842, 58.89461886, 70.84477332, 94.4275502, 141.3112618, 234.9685117", \
            "64.77347072, 69.21431358, 76.04255548, 88.03811736, 111.4793624, 158.3599547, 252.0377956" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.93830914, 17.05580279, 29.5304447, 54.9279934, 106.2414244, 209.2756214, 415.5007146", \
            "10.98249647, 17.05718429, 29.54676998, 54.93254201, 106.2414029, 209.2753317, 415.501449", \
            "11.02164355, 17.10533204, 29.55178495, 54.92967216, 106.2406131, 209.2761783, 415.5010968", \
            "11.40643592, 17.35638244, 29.68710091, 54.98220504, 106.2510342, 209.2753463, 415.5015514", \
            "12.79059195, 18.51195144, 30.48263037, 55.4332812, 106.4545642, 209.3119247, 415.501613", \
            "15.37459284, 20.63845365, 32.01422228, 56.41860033, 106.950733, 209.5989346, 415.6443406", \
            "19.69032805, 24.66219425, 35.11331139, 58.32653887, 107.9634402, 210.0690962, 415.9336324" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.06636305, 22.2772926, 27.78058503, 37.94261563, 57.76027497, 97.18518436, 175.9386472", \
            "20.55698187, 23.76659772, 29.27449592, 39.43660755, 59.25529198, 98.68028188, 177.4347462", \
            "23.65012883, 26.85460978, 32.36645223, 42.53929795, 62.36608744, 101.7958295, 180.5519614", \
            "29.79844467, 33.00683531, 38.53054306, 48.72007451, 68.56168434, 108.0026373, 186.7645701", \
            "39.55272272, 42.983216, 48.69757457, 58.96751373, 78.79259414, 118.2221364, 196.980833", \
            "53.01424498, 56.83443427, 62.89327822, 73.37408558, 93.31884823, 132.7265203, 211.422096", \
            "71.00753685, 75.44661483, 82.16130583, 93.0543591, 113.0245947, 152.428157, 231.1506268" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.01744114, 14.8416282, 24.50481265, 44.11936419, 83.96909239, 164.3847238, 325.6908127", \
            "10.02227958, 14.871689, 24.52326851, 44.13037919, 83.96705939, 164.3862283, 325.6913155", \
            "10.05701305, 14.87652512, 24.53822196, 44.1359106, 83.97036779, 164.3856061, 325.6915942", \
            "10.36990797, 15.09633156, 24.63736782, 44.1781597, 83.98700842, 164.3877882, 325.6916395", \
            "12.04402442, 16.58834745, 25.77420224, 44.86890156, 84.30342881, 164.4484177, 325.6936281", \
            "14.9662403, 19.30472139, 28.05388482, 46.54947331, 85.31387401, 164.9616663, 325.8911915", \
            "19.4644904, 23.74815838, 32.05239977, 49.54564623, 87.22977872, 165.9742773, 326.3812545" \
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
      capacitance : 0.3324120328;
      rise_capacitance : 0.3324120328;
      fall_capacitance : 0.3275248062;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3544608548;
      rise_capacitance : 0.3544376982;
      fall_capacitance : 0.3544608548;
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
            "11.37971382, 15.8391513, 24.64962815, 42.1697291, 77.13564103, 147.0196278, 286.7599728", \
            "12.87132828, 17.35776237, 26.1984718, 43.74586944, 78.72993682, 148.6251063, 288.371596", \
            "15.99843392, 20.48899309, 29.35597395, 46.93719034, 81.95061158, 151.8653476, 291.6231017", \
            "22.12017864, 26.8915668, 35.75416823, 53.35746882, 88.40452673, 158.3480235, 298.1247015", \
            "31.30399616, 38.08567377, 48.61913025, 66.29177051, 101.3592723, 171.3312401, 311.1333611", \
            "44.35593771, 54.17605195, 69.34573833, 91.79128018, 127.3617922, 197.3558273, 337.1800447", \
            "63.01545, 76.99546248, 98.9211874, 131.3913365, 177.9491781, 249.4937121, 389.3468442" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.60589227, 26.14597791, 45.24196052, 83.42042495, 159.7540117, 312.3843723, 617.5985585", \
            "16.65700725, 26.15860727, 45.24447315, 83.42240199, 159.7556809, 312.3838569, 617.5973776", \
            "17.79615881, 26.7632394, 45.3297396, 83.42281424, 159.7556373, 312.3838985, 617.5973741", \
            "21.71919589, 29.86481061, 47.24180282, 83.89241001, 159.7555744, 312.3839697, 617.5973706", \
            "30.75965062, 38.59238633, 54.32860759, 88.43995561, 161.0890509, 312.3840365, 617.5973526", \
            "44.63107977, 55.54410147, 72.47388361, 103.4529475, 170.9372276, 315.5103586, 617.5972503", \
            "64.75952475, 80.50228071, 104.4812989, 140.0719521, 201.7719518, 335.9550226, 624.345088" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.369512794, 11.64421442, 18.15285396, 31.13696822, 57.08529273, 108.9706074, 212.7349708", \
            "9.580120483, 12.86944337, 19.39330028, 32.38801334, 58.3426904, 110.2313667, 213.9975088", \
            "11.77168627, 15.14821373, 21.69566632, 34.7100459, 60.67790763, 112.5742767, 216.3445667", \
            "15.13647767, 19.20372835, 26.2258886, 39.27998793, 65.27466622, 117.1871072, 220.9663665", \
            "19.91686448, 25.32749264, 33.97196525, 48.32693811, 74.43179312, 126.3827615, 230.1826371", \
            "25.68761356, 33.57234147, 45.44397236, 63.44702834, 92.50205389, 144.7368327, 248.5949298", \
            "31.45217479, 43.15323889, 60.51698865, 85.55266548, 122.38371, 180.870458, 285.3538177" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8889598, 17.60070236, 31.02306688, 57.87719629, 111.5876545, 219.0114729, 433.8607437", \
            "11.08282494, 17.64155192, 31.02833843, 57.87963158, 111.5875747, 219.0126298, 433.8609482", \
            "12.02032233, 18.36002724, 31.38889378, 57.90382252, 111.5882472, 219.0125377, 433.860852", \
            "14.89371456, 20.76925079, 33.12807033, 58.89663152, 111.7576567, 219.0122933, 433.8606464", \
            "20.30715862, 26.83118584, 38.73767284, 62.91700838, 113.9761712, 219.4428142, 433.8603291", \
            "30.37477256, 37.94993748, 51.14132521, 74.97093806, 122.6539493, 224.1908464, 434.8121183", \
            "48.26086628, 57.70382592, 73.4126292, 99.99853953, 147.4889243, 242.2335161, 444.6573816" \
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
            "10.51310091, 15.10446842, 24.01239182, 41.59045127, 76.58660705, 146.486109, 286.234408", \
            "11.87536368, 16.50231078, 25.48114521, 43.12664318, 78.16804426, 148.0938591, 287.8566074", \
            "14.89031366, 19.48586767, 28.50141782, 46.22396591, 81.33684805, 151.31018, 291.1000685", \
            "20.58516527, 25.76364805, 34.73876576, 52.49846521, 87.69206117, 157.7366901, 297.5732951", \
            "28.77942075, 36.23070217, 47.37915695, 65.26405249, 100.4958994, 170.6182497, 310.5239656", \
            "40.36831241, 51.16304371, 67.25346693, 90.45091899, 126.3239272, 196.4902318, 336.4671746", \
            "56.92374069, 72.26057172, 95.52936681, 129.1350702, 176.5452311, 248.4481924, 388.4794479" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.70852213, 24.24121839, 43.31508384, 81.45679751, 157.743962, 310.3222628, 615.4801397", \
            "14.72852474, 24.24129235, 43.3137247, 81.46071369, 157.7449333, 310.3201093, 615.4790199", \
            "15.97738635, 24.79734232, 43.33849777, 81.45940348, 157.7445443, 310.3201868, 615.4790266", \
            "20.24259392, 28.10851779, 45.2771575, 81.85409892, 157.7436008, 310.3203403, 615.4790491", \
            "29.44560089, 37.27300785, 52.59694183, 86.43813427, 158.9995016, 310.3204763, 615.4790835", \
            "42.7816121, 54.06945422, 71.27888443, 101.7137045, 168.8863362, 313.362841, 615.4791215", \
            "62.21542853, 78.51701116, 102.9501292, 138.8209727, 200.0139359, 333.8547624, 622.1419052" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.215298748, 11.53370609, 18.07462053, 31.07748281, 57.03615227, 108.9267896, 212.6938632", \
            "9.565435635, 12.91597716, 19.48800969, 32.51460461, 58.48771845, 110.3861219, 214.157344", \
            "12.35722652, 15.74728591, 22.35281506, 35.41321049, 61.41016758, 113.3229564, 217.1019665", \
            "16.39570761, 21.04097011, 28.14330673, 41.23465598, 67.26137716, 119.1955541, 222.9873862", \
            "21.69864986, 28.34067475, 38.29445229, 52.94784461, 79.00546483, 130.9595583, 234.765857", \
            "28.18702035, 37.70775182, 51.99791364, 72.71354764, 102.560045, 154.5486787, 258.3551576", \
            "35.36989879, 48.90205535, 69.38362501, 99.17059577, 141.4998947, 201.785632, 305.6372323" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8935584, 17.60151614, 31.02143575, 57.87657526, 111.5873997, 219.0113975, 433.8607324", \
            "11.12909956, 17.60575089, 31.02496431, 57.8810533, 111.588895, 219.0123994, 433.8607567", \
            "12.79686391, 18.75575222, 31.44447688, 57.87649443, 111.5894148, 219.0125429, 433.8609808", \
            "17.4211275, 22.6441214, 34.24943328, 59.20768491, 111.650696, 219.012244, 433.8606162", \
            "24.23254574, 31.13829225, 42.51612993, 65.37966927, 114.820665, 219.2627852, 433.8609407", \
            "35.5844641, 44.47543671, 58.83212249, 82.26701931, 127.7572786, 226.1005918, 434.5025234", \
            "53.96113101, 66.09817889, 84.92813823, 114.3272244, 161.7435137, 252.5586483, 448.691619" \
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
      capacitance : 0.3301851185;
      rise_capacitance : 0.3300862624;
      fall_capacitance : 0.3301851185;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3564701211;
      rise_capacitance : 0.3564701211;
      fall_capacitance : 0.356458406;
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
            "10.53014363, 14.87834551, 23.50826789, 40.71607547, 75.09358506, 143.8275484, 281.2841793", \
            "11.83687531, 16.20800308, 24.85887525, 42.08428707, 76.47292773, 145.213436, 282.6732086", \
            "14.22961168, 18.61073397, 27.28904412, 44.54165281, 78.95061633, 147.7040752, 285.1710549", \
            "18.07464783, 23.14763475, 31.99296709, 49.28897277, 83.73606947, 152.5142859, 289.9965431", \
            "23.34539295, 29.93807156, 40.67994734, 58.69072757, 93.22232927, 162.0548407, 299.5693149", \
            "29.80929869, 39.08698465, 53.40123052, 75.68374581, 112.0847115, 181.0777401, 318.6725216", \
            "37.04154249, 50.24175194, 70.36728824, 100.2932759, 145.7199284, 218.911249, 356.8042943" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.98113591, 24.17410019, 42.56819503, 79.36348724, 152.957535, 300.1470174, 594.5276681", \
            "15.0314713, 24.18456865, 42.57079474, 79.36389729, 152.958624, 300.1478459, 594.5274461", \
            "15.93503573, 24.74294164, 42.72982896, 79.36608809, 152.9596397, 300.1476166, 594.5277699", \
            "18.88388666, 27.10928351, 44.37804314, 80.02901515, 152.9601405, 300.1468633, 594.5277343", \
            "25.5277116, 34.07652522, 49.98572801, 83.875524, 154.6697409, 300.1839735, 594.5276695", \
            "37.07234366, 46.97062451, 64.34484808, 96.04518236, 163.0443288, 304.0027153, 594.6662989", \
            "56.08713319, 68.64177035, 89.57189641, 124.914237, 188.2707579, 321.4674873, 602.6931223" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.927393902, 13.69143219, 21.11622197, 35.87202193, 65.3143595, 124.1537539, 241.8057657", \
            "11.39995741, 15.18977151, 22.63977852, 37.41616786, 66.87055046, 125.7173771, 243.3736239", \
            "14.45239649, 18.25846954, 25.73734109, 40.54221155, 70.01779335, 128.878212, 246.5418537", \
            "20.04178158, 24.4619611, 31.99283983, 46.82218886, 76.32460248, 135.2045762, 252.8802053", \
            "28.15292939, 34.4122142, 44.14986675, 59.45364681, 88.97623576, 147.8749078, 265.5649821", \
            "39.68550441, 48.61023137, 62.51787643, 83.23390319, 114.3616872, 173.2705379, 290.9635978", \
            "56.23418587, 68.80421868, 88.61911382, 118.2827812, 161.2085417, 224.1627316, 341.8522921" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.12079533, 20.55381265, 35.42784109, 65.17908775, 124.6724162, 243.635149, 481.5263542", \
            "13.26417532, 20.56606672, 35.43298639, 65.18364732, 124.6748622, 243.635274, 481.5265546", \
            "14.51236641, 21.35353648, 35.64474792, 65.18266003, 124.6747956, 243.6356371, 481.5264687", \
            "18.48860807, 24.62773405, 37.86791736, 65.97387341, 124.674861, 243.6360392, 481.5261719", \
            "26.38284112, 33.15431805, 45.19824486, 71.09531417, 126.7464815, 243.6384994, 481.5262474", \
            "38.60548035, 47.68632654, 62.21947227, 86.50835092, 137.6730152, 248.3248998, 481.5610456", \
            "57.42110379, 70.11096488, 89.85965908, 120.1879902, 169.1851762, 270.8785535, 491.4812215" \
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
            "10.26004499, 14.68646083, 23.37523962, 40.61771992, 75.01452928, 143.7586252, 281.2204546", \
            "11.51756801, 15.97931292, 24.71347365, 41.9965885, 76.4192455, 145.1777503, 282.6470842", \
            "14.23962632, 18.69440568, 27.46437557, 44.7950435, 79.25830378, 148.0424645, 285.5266257", \
            "18.85357148, 24.27322365, 33.09348208, 50.44899058, 84.95711933, 153.7779613, 291.2866774", \
            "24.86961641, 32.5042778, 44.03875878, 61.91137642, 96.43077514, 165.2828227, 302.8185252", \
            "32.3165344, 43.16493989, 59.56490693, 83.51248622, 119.5558674, 188.3967023, 325.934922", \
            "41.01694188, 56.13708921, 79.38925275, 113.5374549, 162.4189344, 234.8493987, 372.3300349" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.97969425, 24.17597359, 42.56969443, 79.36373444, 152.9573446, 300.1471328, 594.5277232", \
            "15.04439633, 24.18501241, 42.57363053, 79.36518189, 152.9584316, 300.1478363, 594.5273962", \
            "16.57834721, 24.97804426, 42.7180273, 79.36795193, 152.9594615, 300.1469766, 594.5277037", \
            "21.19662022, 28.71550435, 45.11478936, 80.08521068, 152.9584496, 300.1476504, 594.5272828", \
            "29.70422284, 38.40101197, 53.15081, 85.48974993, 154.8882608, 300.1474465, 594.5278353", \
            "42.04038659, 53.50804809, 71.79098833, 102.0615508, 166.3269814, 304.5383217, 594.5277874", \
            "60.91780548, 76.65300783, 101.0159329, 138.461084, 199.8973345, 328.0415591, 603.8657832" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.323496155, 13.16204267, 20.63445872, 35.41319431, 64.86468016, 123.7073464, 241.3607838", \
            "10.68831986, 14.57838761, 22.11165887, 36.94089669, 66.42497896, 125.2860008, 242.9491026", \
            "13.62753803, 17.52382643, 25.10922841, 40.00722159, 69.54456519, 128.4379916, 246.119042", \
            "18.68389216, 23.51956208, 31.22980587, 46.18181298, 75.78579977, 134.7301989, 252.4424347", \
            "25.87115738, 32.73673, 43.05283928, 58.66961804, 88.32654117, 147.3318061, 265.0901238", \
            "36.07545341, 45.86397006, 60.60717078, 82.02938384, 113.5612993, 172.6141735, 290.4180335", \
            "50.65736288, 64.47452906, 85.50198549, 116.2056312, 159.9378888, 223.3524608, 341.1916368" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4683474, 18.89152044, 33.75095683, 63.48324734, 122.9448193, 241.8679502, 479.7194748", \
            "11.51326903, 18.89354733, 33.75950919, 63.48643778, 122.946204, 241.868328, 479.7179311", \
            "12.88786148, 19.60590713, 33.89282972, 63.48433851, 122.9461395, 241.8686578, 479.7178225", \
            "17.12292788, 23.02900871, 36.07597103, 64.18142726, 122.9446987, 241.8689507, 479.7174471", \
            "24.81812187, 31.78825456, 43.59097957, 69.2788292, 124.9042306, 241.8681337, 479.7179179", \
            "36.59611909, 45.99011624, 60.74748059, 84.88091284, 135.8165577, 246.4327795, 479.7385398", \
            "54.86035522, 67.97904807, 88.10035219, 118.6762374, 167.5357506, 268.9843611, 489.5448809" \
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
      capacitance : 0.4697553164;
      rise_capacitance : 0.4697414487;
      fall_capacitance : 0.4697553164;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("36.5625, 36.6875, 37.5, 41.8125, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("26.26264401, 26.54011777, 28.64166478, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5532834139;
      rise_capacitance : 0.5532834139;
      fall_capacitance : 0.5502872837;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.21650557, 8.655282118, 6.356020013, 3.189436856, -0.8430257569, -6.19562152, -13.21137673", \
            "11.44342752, 9.888593555, 7.574007398, 4.421061143, 0.3277040725, -5, -12.095", \
            "13.48102836, 11.93164591, 9.576776892, 6.384520817, 2.301242116, -3.078945737, -10.22290869", \
            "17.41566708, 15.81, 13.18736514, 9.706434309, 5.426235535, 0, -7.159698935", \
            "23.00834955, 21.35785526, 18.43215199, 14.43987936, 9.746116133, 4.097392473, -3.108774195", \
            "30.99852841, 29.28518363, 26.13111849, 21.54301058, 16.095, 9.721708933, 2.066150144", \
            "42.05336886, 40.35246045, 36.96546501, 31.83923895, 25.55501808, 18.26239237, 9.601173024" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.375358859, 0.8615650997, -2.285310241, -8.591504051, -18.13924422, -30.82591109, -47.48249841", \
            "3.466729564, 1.96570357, -1.145808469, -7.364959708, -16.79278974, -29.53595301, -46.20317349", \
            "5.660400234, 4.138867468, 1.009724838, -5.119714784, -14.56208309, -27.38226968, -44.15458478", \
            "9.990665609, 8.425716761, 5.301256492, -0.7901872472, -10.35638411, -23.65603787, -40.96002982", \
            "17.27058984, 15.67341168, 12.4203758, 6.261452258, -3.475793287, -17.38487192, -35.92039909", \
            "27.72421732, 26.07364274, 22.73821075, 16.41569317, 6.652861836, -7.640473932, -27.58476357", \
            "42.40478425, 40.73158992, 37.26817926, 30.84564011, 20.86035173, 6.421199108, -14.45514158" \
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
            "-4, -3, -1.202676528, 1.226300888, 4.681229823, 9.378719548, 15.67642549", \
            "-5.131640072, -4.190367213, -2.47217753, 0, 3.456167587, 8.223117481, 14.5", \
            "-7.149305394, -6.19, -4.447206844, -1.935362707, 1.5, 6.372643809, 12.6980914", \
            "-10.19, -9.116061213, -7.285726237, -4.748254683, -1.317900534, 3.39616031, 9.7325", \
            "-14.44150714, -13.24383758, -11.19534305, -8.48434134, -4.905, -0.19, 6", \
            "-20.2576764, -18.98030365, -16.73253702, -13.68754791, -9.787627478, -4.778812514, 1.5", \
            "-27.93676959, -26.57138863, -24.31613429, -21.12957465, -16.99894655, -11.65025241, -5" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.51612385, 12.9432352, 15.905, 21.4517274, 29.58370189, 40.73330526, 55.60527584", \
            "10.01388774, 11.44746395, 14.37502818, 20, 28.14780158, 39.5128827, 54.4354747", \
            "8, 9.370001956, 12.34534074, 17.95875311, 26.29308686, 37.72102824, 52.74014542", \
            "5.651817432, 7.076226164, 9.961419425, 15.7036833, 24.095, 35.56446479, 50.65892608", \
            "2.566393184, 3.931889714, 6.770798369, 12.77340538, 21.54268257, 33.35928475, 48.64765013", \
            "-2.033960366, -0.9048985511, 1.802534826, 8.085661457, 17.76607031, 30.69445254, 46.86208234", \
            "-8.386788859, -7.455756447, -5.193346797, 0.6746001483, 11.03795162, 25.62667386, 43.5882519" \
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
            "48.90991602, 53.9800378, 62.21130914, 75.87269141, 100.1542822, 147.0991301, 240.4480733", \
            "50.38022548, 55.44919834, 63.68028476, 77.34296571, 101.623188, 148.5670598, 241.9155241", \
            "53.38189819, 58.45098281, 66.68235157, 80.34470992, 104.6253447, 151.5688223, 244.9168553", \
            "59.02937136, 64.09937925, 72.33107186, 85.99333071, 110.2729084, 157.2164254, 250.5648216", \
            "67.77868547, 72.85183762, 81.08607451, 94.74890328, 119.02884, 165.9724574, 259.3214413", \
            "80.14442608, 85.22303436, 93.4582569, 107.1204449, 131.3972332, 178.3417043, 271.6916864", \
            "97.28293715, 102.3670908, 110.6040746, 124.2746277, 148.5562721, 195.5017377, 288.8510692" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.44611876, 25.53751657, 38.12037845, 62.20374385, 110.9808522, 210.6171114, 413.0354633", \
            "18.47382422, 25.55322656, 38.13090592, 62.20980241, 110.9816979, 210.6182776, 413.032788", \
            "18.47240778, 25.54443051, 38.13363465, 62.20656473, 110.9852734, 210.6188834, 413.032344", \
            "18.46718217, 25.54980443, 38.13328989, 62.2081983, 110.9845308, 210.6194006, 413.0328032", \
            "18.48654027, 25.55806649, 38.14219638, 62.21690893, 110.992113, 210.6215878, 413.0326712", \
            "18.49552536, 25.57481222, 38.14818436, 62.22481225, 110.9895143, 210.6196821, 413.0332568", \
            "18.51638871, 25.59450358, 38.16916842, 62.25422107, 111.009595, 210.6306364, 413.0327545" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.18533834, 53.71187705, 62.43451266, 75.40704231, 97.00203659, 137.0823535, 215.8781688", \
            "49.67316261, 55.19878129, 63.92106994, 76.89516782, 98.4909594, 138.5692129, 217.3644995", \
            "52.69241786, 58.21961614, 66.94245958, 79.91669331, 101.5135346, 141.591569, 220.387168", \
            "58.43023541, 63.95660523, 72.68101452, 85.6588121, 107.2570317, 147.3362032, 226.1325764", \
            "67.38626578, 72.90516419, 81.62720814, 94.60795514, 116.2104737, 156.2916607, 235.0888293", \
            "80.10457979, 85.62016459, 94.34239638, 107.3341001, 128.9484273, 169.0354019, 247.8346488", \
            "97.94112096, 103.4358238, 112.1429292, 125.1329002, 146.747973, 186.8465498, 265.6560766" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.64423724, 26.05776225, 36.39624973, 55.19456392, 92.32171064, 168.8519607, 326.3408916", \
            "19.67757933, 26.0604849, 36.40906269, 55.20572411, 92.32691631, 168.8532671, 326.33986", \
            "19.66763882, 26.08360007, 36.41724522, 55.20766923, 92.32902063, 168.85255, 326.3398354", \
            "19.7139743, 26.09612051, 36.43626075, 55.22318523, 92.33567202, 168.8567585, 326.34104", \
            "19.72461135, 26.10984188, 36.45180836, 55.23150283, 92.33961119, 168.8570886, 326.3411825", \
            "19.75806044, 26.19024177, 36.50972709, 55.27405114, 92.36867658, 168.8745555, 326.3472999", \
            "19.81416611, 26.23715379, 36.5416191, 55.28414365, 92.3679039, 168.8756137, 326.3545938" \
          );
        }
      }
    }
  }
}

/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario bc_10y */
/* NBTI, each pMOS by its own stress (run/stress/INVx1_ASAP7_75t_R_TT.tsv): fully stressed 64.500547 mV; dVth per pMOS (mV): M1=57.47 */
library (mural_TT_bc_10y) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=bc_10y dvth_mv=64.5005473 dvth_max_mv=57.4679745";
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
      capacitance : 0.6044641433;
      rise_capacitance : 0.6044231169;
      fall_capacitance : 0.6044641433;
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
            "8.042471263, 11.71108811, 18.8894912, 33.11028518, 61.46128658, 118.1114702, 231.3836806", \
            "9.748893934, 13.43848253, 20.6526856, 34.91205455, 63.29002446, 119.9555181, 233.2362424", \
            "13.3566879, 17.01450884, 24.25020997, 38.55114042, 66.96830493, 123.6621356, 236.9587088", \
            "19.73032239, 24.28562991, 31.54994187, 45.87052375, 74.33278327, 131.0674749, 244.3918218", \
            "29.39453841, 36.26559132, 45.97845151, 60.61914574, 89.11008314, 145.8909509, 259.2571438", \
            "43.90696195, 54.43261732, 69.15885808, 89.30020365, 118.7560268, 175.5863504, 289.0038248", \
            "65.81304269, 81.72527479, 104.2444936, 134.840361, 175.9059529, 235.0286775, 348.5382063" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.42078978, 17.93929569, 33.00203966, 63.11891188, 123.3591011, 243.8394794, 484.8008597", \
            "10.59681081, 17.95179835, 33.00705492, 63.12152353, 123.3603926, 243.8402407, 484.801262", \
            "11.92194554, 18.70402092, 33.14566946, 63.12331831, 123.3594828, 243.839781, 484.8009922", \
            "16.16375006, 21.96744643, 35.16924851, 63.66578266, 123.3581375, 243.8394362, 484.8008545", \
            "24.56990182, 30.92477319, 42.28553816, 68.22784654, 124.7902247, 243.8395923, 484.800722", \
            "37.6205614, 46.82526123, 60.24120768, 83.00834845, 134.4492918, 247.1014668, 484.8012388", \
            "57.40036261, 71.51813071, 91.19995175, 118.8723084, 164.4964375, 266.9329436, 491.7399332" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.043680853, 8.552133465, 13.49583602, 23.32894583, 42.9643929, 82.21644884, 160.7109225", \
            "7.55077299, 10.08268533, 15.04523061, 24.89356207, 44.53803583, 83.79504087, 162.292814", \
            "10.29018714, 13.16760539, 18.16330964, 28.03580627, 47.69853932, 86.96578701, 165.469205", \
            "14.06658456, 18.26628374, 24.37842797, 34.32450332, 54.0140123, 93.29905313, 171.8125246", \
            "18.97125218, 25.21091426, 34.12370558, 46.72407586, 66.64565885, 105.9640411, 184.4955192", \
            "24.65985735, 34.04368671, 47.34558983, 65.77920134, 91.39659329, 131.2862127, 209.8621407", \
            "29.8486766, 43.93686976, 63.9642576, 91.52248884, 129.053515, 180.7281342, 260.5686262" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.90055123, 11.87210144, 21.81174862, 41.70295368, 81.4959276, 161.0788114, 320.2462707", \
            "7.429162945, 12.12018559, 21.8278518, 41.70991579, 81.49651019, 161.0782825, 320.2468565", \
            "9.421280492, 13.57005135, 22.64516197, 41.83676154, 81.49762776, 161.0790157, 320.2466845", \
            "13.68222548, 17.83626233, 25.92435818, 43.78711393, 81.90708001, 161.0799919, 320.2460965", \
            "20.54774474, 26.05476936, 34.82733332, 50.81899491, 86.17700907, 162.0727347, 320.2468565", \
            "31.72227683, 39.35576644, 50.87089883, 68.72099235, 100.6578272, 170.9987673, 322.4207523", \
            "49.45901882, 60.74466629, 76.95180927, 100.5803646, 136.5589482, 200.3818997, 340.6614664" \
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
      capacitance : 0.5243752926;
      rise_capacitance : 0.5243667434;
      fall_capacitance : 0.5243752926;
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
            "19.55044892, 23.62502443, 31.0881534, 45.48655252, 73.98283952, 130.817114, 244.4042735", \
            "21.05309308, 25.12211537, 32.58523659, 46.98919815, 75.488277, 132.3231697, 245.9101412", \
            "24.07793921, 28.13424315, 35.60481141, 50.02461058, 78.53991425, 135.3833004, 248.9743882", \
            "29.87741337, 33.92570822, 41.3957607, 55.8399516, 84.38125306, 141.2447783, 254.8471012", \
            "38.58692298, 42.75313325, 50.32531593, 64.78560722, 93.32916876, 150.2052894, 263.8182967", \
            "50.35730773, 54.69951819, 62.31802883, 76.82886418, 105.4888088, 162.3195726, 275.9140081", \
            "64.88542502, 69.69482999, 77.52937134, 91.98896464, 120.5075825, 177.446824, 291.0244544" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.41357619, 19.71886441, 34.55114422, 64.5792982, 125.0713448, 246.3574777, 489.0236643", \
            "12.44298521, 19.73215314, 34.55758267, 64.57958384, 125.0709408, 246.3577406, 489.0241294", \
            "12.46494159, 19.75116635, 34.56555075, 64.58342313, 125.0724241, 246.3582515, 489.0240824", \
            "12.72287063, 19.89491832, 34.63461417, 64.60198144, 125.0738175, 246.3570771, 489.023995", \
            "13.89195245, 20.88136491, 35.29103079, 64.97035454, 125.2309977, 246.3663136, 489.0240382", \
            "16.03286309, 22.60063696, 36.55552681, 65.81750647, 125.7055287, 246.6841969, 489.1368467", \
            "20.25040047, 26.17453482, 39.10744127, 67.35370964, 126.6002335, 247.1642031, 489.5113172" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.44729117, 24.76137023, 30.35703659, 40.5725981, 60.40309477, 99.82894455, 178.5822334", \
            "23.12856998, 26.44133089, 32.04020526, 42.25711375, 62.08761993, 101.512958, 180.2660776", \
            "26.65153741, 29.96045707, 35.5626567, 45.78589862, 65.62173624, 105.0493608, 183.8038472", \
            "33.8768347, 37.18436686, 42.79623145, 53.0348297, 72.88349288, 112.3195663, 191.0784574", \
            "47.19196446, 50.64676479, 56.33757136, 66.59401112, 86.44288712, 125.8816168, 204.6425512", \
            "67.69954294, 71.59247037, 77.7006174, 88.20714772, 108.1178713, 147.4696852, 226.1834513", \
            "98.36843031, 103.025959, 109.9253584, 120.930365, 140.9068813, 180.2753358, 258.891133" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.59095816, 15.42972327, 25.04437037, 44.55633495, 84.27890804, 164.6003304, 325.8702431", \
            "10.61323092, 15.44324604, 25.06646277, 44.56361829, 84.2814413, 164.6010123, 325.870943", \
            "10.63487633, 15.47381897, 25.0712702, 44.56240907, 84.28144848, 164.6017802, 325.8701083", \
            "10.70633442, 15.52512061, 25.10742677, 44.57812662, 84.28375145, 164.6017508, 325.8708667", \
            "12.05888683, 16.56443833, 25.7850886, 44.95067388, 84.41317361, 164.6236967, 325.8719697", \
            "15.1706461, 19.50658086, 28.23538109, 46.67962699, 85.37978331, 165.0163447, 325.9512597", \
            "20.52169434, 24.7287481, 32.89219898, 50.1828906, 87.61558177, 166.1055365, 326.4307811" \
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
      capacitance : 0.3288712585;
      rise_capacitance : 0.3288712585;
      fall_capacitance : 0.3239769551;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.350924233;
      rise_capacitance : 0.3508882991;
      fall_capacitance : 0.350924233;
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
            "13.69616707, 19.10913789, 29.80541733, 51.07736803, 93.53269182, 178.3870393, 348.0640886", \
            "15.37901228, 20.82705856, 31.56622859, 52.87328787, 95.35254469, 180.2212344, 349.9060168", \
            "18.92414753, 24.38396678, 35.15901749, 56.51406663, 99.03164241, 183.9262116, 353.6258123", \
            "26.23917928, 31.67208648, 42.44500307, 63.83510267, 106.4014932, 191.3361483, 361.0614513", \
            "39.22285677, 46.14502313, 57.20612335, 78.58984598, 121.188857, 206.1713753, 375.9361305", \
            "59.19072792, 69.5615394, 85.20318373, 108.2726768, 150.8829396, 235.8956542, 405.7052783", \
            "89.87907572, 105.4920446, 129.0489075, 162.7875359, 210.392088, 295.4667086, 465.3058367" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.59341556, 30.86154131, 53.39521925, 98.44729506, 188.5186534, 368.6126197, 728.7421667", \
            "19.59202076, 30.8683981, 53.39378956, 98.44777669, 188.5183583, 368.6123326, 728.7418303", \
            "20.0874536, 30.98305832, 53.40003362, 98.45032335, 188.519799, 368.6131335, 728.7413789", \
            "22.93392242, 32.96767325, 54.15660477, 98.45210165, 188.5196758, 368.613018, 728.7414183", \
            "31.17718199, 39.9738336, 59.21005372, 100.798376, 188.6195269, 368.6126264, 728.7416277", \
            "46.80579236, 57.22556067, 74.53767686, 112.022508, 194.2118432, 368.9914983, 728.7418225", \
            "70.53998822, 85.89207352, 108.757435, 143.9075054, 217.7922699, 381.0871072, 729.7248904" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.365226513, 11.63051591, 18.13226264, 31.11185238, 57.05760685, 108.941526, 212.7051271", \
            "9.591839264, 12.86860305, 19.38111774, 32.36783326, 58.31768059, 110.2036768, 213.9683741", \
            "11.80151014, 15.16388452, 21.69642435, 34.6983239, 60.65777955, 112.5492165, 216.3167984", \
            "15.16907972, 19.22895199, 26.2378537, 39.27830005, 65.2612971, 117.1659761, 220.9407176", \
            "19.85487926, 25.29796563, 33.96081645, 48.31837251, 74.41770175, 126.3622459, 230.1575819", \
            "25.05661553, 33.15656255, 45.21041454, 63.32618527, 92.43476599, 144.6888811, 248.5553706", \
            "28.43602872, 40.99329329, 59.17057747, 84.81730819, 122.0022005, 180.6685575, 285.2297218" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.88919494, 17.60086849, 31.02265136, 57.87691299, 111.587432, 219.0112254, 433.8603395", \
            "11.07989858, 17.64163635, 31.02866404, 57.87928002, 111.5877756, 219.0124363, 433.8605688", \
            "12.0001896, 18.35401143, 31.38866969, 57.9044734, 111.5879191, 219.0123732, 433.8604891", \
            "14.84847095, 20.74598886, 33.11983834, 58.89697606, 111.7584714, 219.0121538, 433.8603013", \
            "20.26612406, 26.81152368, 38.7329737, 62.92012697, 113.9804893, 219.4446021, 433.8598562", \
            "30.37597953, 38.06086006, 51.27136675, 75.0658066, 122.7020669, 224.2073941, 434.8156796", \
            "48.4809339, 58.25709057, 74.10720557, 100.6022369, 147.8586955, 242.3914119, 444.7040584" \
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
            "12.62641851, 18.21183236, 29.03388526, 50.38089165, 92.87565416, 177.7503204, 347.4381804", \
            "14.13740728, 19.77290244, 30.69129011, 52.1257855, 94.67851174, 179.5870623, 349.2929207", \
            "17.52559679, 23.13251724, 34.10897249, 55.64831916, 98.29355276, 183.2622243, 353.0023695", \
            "24.72527002, 30.25466078, 41.18539198, 62.78444328, 105.5388626, 190.6016386, 360.4026209", \
            "36.66345045, 44.29727775, 55.76923931, 77.31973602, 120.1360905, 205.3092395, 375.204068", \
            "54.99642096, 66.48394399, 83.11667785, 106.8193167, 149.6051541, 234.8404011, 404.8439168", \
            "83.22094327, 100.5049927, 125.599285, 160.5490486, 208.926627, 294.1840195, 464.2494487" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.32300347, 28.57461605, 51.07830681, 96.08373019, 186.0992853, 366.1297246, 726.1921499", \
            "17.32944733, 28.58363966, 51.08246853, 96.08644184, 186.1003201, 366.1306367, 726.191897", \
            "17.83593708, 28.6309544, 51.08194646, 96.08457145, 186.0988405, 366.1300211, 726.1922942", \
            "20.99092418, 30.76104631, 51.79115097, 96.08698776, 186.1000281, 366.1303893, 726.192281", \
            "29.92214564, 38.17484629, 57.02258401, 98.37403582, 186.1648431, 366.1306399, 726.1921618", \
            "45.08615766, 55.80752028, 72.82056413, 109.8192145, 191.727453, 366.4680656, 726.1920587", \
            "67.94435565, 83.92469721, 107.2236859, 142.2090825, 215.5503272, 378.5385164, 727.1292273" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.241784706, 11.54018217, 18.0654985, 31.05839191, 57.01149044, 108.8991538, 212.6646391", \
            "9.617968817, 12.94679872, 19.4955196, 32.50556896, 58.46855898, 110.3613438, 214.1295738", \
            "12.4320753, 15.80024537, 22.38244809, 35.41959848, 61.40016673, 113.303174, 217.0768054", \
            "16.45176315, 21.09952263, 28.18481217, 41.25668866, 67.2632265, 119.1829997, 222.9662095", \
            "21.49995242, 28.26868979, 38.2921025, 52.95914975, 79.00956078, 130.9512859, 234.7478369", \
            "26.92930651, 36.9444668, 51.62932621, 72.56988815, 102.5065596, 154.5151124, 258.3260831", \
            "30.81700741, 45.6583122, 67.42091559, 98.17423332, 141.0604936, 201.6008542, 305.5276708" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89301545, 17.60150549, 31.02118262, 57.87630564, 111.5871723, 219.0111373, 433.860319", \
            "11.11018679, 17.60694891, 31.02467301, 57.88092215, 111.5886103, 219.0122565, 433.8604052", \
            "12.71884836, 18.713706, 31.43559372, 57.87629216, 111.5893907, 219.0123074, 433.8605757", \
            "17.32892453, 22.55750913, 34.20439919, 59.1979415, 111.6504572, 219.0120826, 433.8602501", \
            "24.32896308, 31.17266163, 42.49999837, 65.36379879, 114.8181898, 219.2634325, 433.8605571", \
            "36.2856286, 45.04712512, 59.20962177, 82.44885257, 127.8206794, 226.1204185, 434.5057313", \
            "55.71654803, 67.90313506, 86.52668489, 115.4506608, 162.3566436, 252.7944784, 448.7590016" \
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
      capacitance : 0.3206365785;
      rise_capacitance : 0.3205412482;
      fall_capacitance : 0.3206365785;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3501306067;
      rise_capacitance : 0.3501248149;
      fall_capacitance : 0.3501306067;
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
            "12.81784443, 18.2140241, 28.9214397, 50.26915247, 92.9199086, 178.1948327, 348.7305505", \
            "14.47603778, 19.89530522, 30.63168141, 52.0026923, 94.66775115, 179.9511378, 350.4912844", \
            "17.50992921, 22.93860086, 33.70556631, 55.10898847, 97.7993989, 183.0981325, 353.6470186", \
            "23.23403126, 28.82587396, 39.61251463, 61.05479613, 103.7833561, 189.1098754, 359.6753844", \
            "32.39770698, 39.49830328, 51.31720616, 72.82621095, 115.6147553, 200.9907876, 371.5892844", \
            "46.2822658, 56.21467018, 71.64725072, 96.14862161, 139.2077266, 224.6871653, 395.3543812", \
            "66.25978982, 81.18975589, 103.2548113, 135.7503279, 185.7405342, 271.9734877, 442.8244829" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.621723, 28.54358329, 50.3915403, 94.09343309, 181.4964997, 356.30425, 705.9214422", \
            "17.63325254, 28.55004011, 50.39624945, 94.09581113, 181.4975066, 356.3051797, 705.9212708", \
            "18.01661364, 28.67089011, 50.39764942, 94.09587436, 181.4968381, 356.3051191, 705.9213969", \
            "19.99645445, 30.1862047, 51.16647415, 94.16305988, 181.4981126, 356.3045999, 705.9215442", \
            "25.9713695, 35.41863245, 55.10062836, 96.40290762, 181.8835342, 356.3049069, 705.9214802", \
            "37.2287606, 48.10732351, 67.18464379, 105.428, 187.0701335, 357.3583794, 705.9211517", \
            "57.39407, 70.79648976, 93.0267095, 131.2723291, 206.4283303, 368.5430493, 708.3383395" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.837350535, 13.59562954, 21.01749088, 35.77371054, 65.21792146, 124.0602277, 241.7149137", \
            "11.33268366, 15.11350089, 22.55533377, 37.32623436, 66.77885479, 125.6260015, 243.2835099", \
            "14.39459725, 18.19943875, 25.66974049, 40.46470634, 69.93401176, 128.7909548, 246.4537404", \
            "19.9179633, 24.37808464, 31.92688651, 46.75337356, 76.24883544, 135.1224676, 252.7949619", \
            "27.71087395, 34.13245779, 43.99470118, 59.3563164, 88.89155048, 147.7912018, 265.4798345", \
            "38.05792202, 47.51711483, 61.88670817, 82.91371205, 114.186837, 173.1433424, 290.8572641", \
            "50.86016968, 64.83749544, 86.09709844, 116.9058934, 160.5399102, 223.8216115, 341.629398" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.86770977, 20.30046763, 35.17539655, 64.92568335, 124.4156967, 243.3745289, 481.2629628", \
            "13.00914028, 20.31281671, 35.18422975, 64.92620712, 124.4173688, 243.3757815, 481.2631335", \
            "14.24224511, 21.07379026, 35.38806983, 64.92442156, 124.4166824, 243.3758549, 481.2628968", \
            "18.21389901, 24.35835255, 37.59179343, 65.71956859, 124.4158554, 243.3756558, 481.2632032", \
            "26.32256964, 33.05048493, 45.01555648, 70.85585898, 126.4953817, 243.3776808, 481.2636079", \
            "39.30825052, 48.27796957, 62.57137515, 86.56985915, 137.5206762, 248.0918448, 481.2990955", \
            "59.71216033, 72.49519854, 91.94964937, 121.5926606, 169.7933446, 270.9233186, 491.2938799" \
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
            "12.51117963, 18.00679436, 28.78745482, 50.17947661, 92.85453828, 178.1423637, 348.6846569", \
            "13.88905492, 19.4393673, 30.28582662, 51.73019769, 94.43960734, 179.7462868, 350.2988757", \
            "16.91280144, 22.46791781, 33.36798074, 54.88353925, 97.647873, 182.9890312, 353.5608746", \
            "23.10062931, 28.80648934, 39.69025525, 61.25403613, 104.0861323, 189.4808647, 360.0861014", \
            "32.49296724, 40.5425737, 52.64663831, 74.17320292, 117.0382174, 202.4923039, 373.1462271", \
            "46.00708967, 57.75773416, 75.15331653, 100.348796, 143.1565427, 228.6123023, 399.3058661", \
            "65.25898547, 82.37819892, 107.8286539, 144.2003918, 195.6720341, 281.132615, 451.7643658" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.61823378, 28.54531085, 50.39135806, 94.09370294, 181.4965474, 356.3042726, 705.9214431", \
            "17.62452775, 28.55074925, 50.39763271, 94.09548023, 181.4961742, 356.3049551, 705.9214996", \
            "18.39136033, 28.75734938, 50.39532102, 94.09469576, 181.4964861, 356.3049457, 705.9214884", \
            "22.01688984, 31.36252244, 51.55671384, 94.13424102, 181.4968993, 356.3049267, 705.9214645", \
            "31.0132391, 39.4927542, 57.61891994, 97.34803209, 181.8493088, 356.3049674, 705.9213979", \
            "44.57831351, 56.20407839, 74.54087248, 110.3193609, 189.0496272, 357.3284907, 705.9211474", \
            "65.71394342, 81.92443282, 106.5976213, 144.5600051, 215.8115473, 372.5211869, 708.3131804" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.331246851, 13.13395147, 20.57606539, 35.33479846, 64.77501209, 123.6116442, 241.2619224", \
            "10.73743513, 14.59317501, 22.08591005, 36.88307248, 66.34727479, 125.1969809, 242.8540495", \
            "13.69410714, 17.5764268, 25.12496786, 39.98093353, 69.48626704, 128.3599565, 246.030011", \
            "18.71420391, 23.56845612, 31.26999938, 46.18964566, 75.75447235, 134.6690633, 252.3630276", \
            "25.60558922, 32.62634271, 43.0351472, 58.67436971, 88.31337332, 147.2886598, 265.0226716", \
            "34.65663851, 44.98429106, 60.16792798, 81.85621528, 113.4886808, 172.5558783, 290.3499267", \
            "45.70594058, 60.90998544, 83.32018528, 115.0817311, 159.4404826, 223.1221836, 341.0419649" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46833417, 18.89214231, 33.75223962, 63.48252035, 122.9445283, 241.8679418, 479.7190703", \
            "11.49217194, 18.89362115, 33.75975901, 63.48584359, 122.9461034, 241.8684268, 479.7173485", \
            "12.81696908, 19.57570508, 33.88978966, 63.4838245, 122.9458561, 241.8685998, 479.7172069", \
            "17.06871852, 22.9620783, 36.04455852, 64.17858845, 122.9443153, 241.8687118, 479.7168431", \
            "25.07192491, 31.90789784, 43.60453044, 69.27287296, 124.9096342, 241.8677031, 479.7175365", \
            "37.70272041, 46.8727135, 61.30853362, 85.11759591, 135.8922607, 246.4593556, 479.7394864", \
            "57.40280245, 70.56228113, 90.33248915, 120.1839815, 168.2782866, 269.2430078, 489.6156886" \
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
      capacitance : 0.4626507596;
      rise_capacitance : 0.462641739;
      fall_capacitance : 0.4626507596;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("41.1875, 41, 41.1875, 44, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("29.80063334, 30.43443332, 33.30041378, 44, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.539065202;
      rise_capacitance : 0.539065202;
      fall_capacitance : 0.5360884353;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.83174119, 10.15022633, 7.685205571, 4.130314991, 0, -4.186306799, -7.576040757", \
            "13.01678132, 11.35667213, 8.871035772, 5.41374906, 1.252791819, -2.995857778, -6.453459853", \
            "15.13704426, 13.43716713, 10.93732156, 7.482974829, 3.276709836, -1.054981774, -4.555622517", \
            "19.04699791, 17.40422958, 14.7040851, 10.93932626, 6.58132664, 2.130155262, -1.528744656", \
            "24.44456796, 22.80928071, 19.82679529, 15.59024236, 10.89141673, 6.284934107, 2.564641365", \
            "31.58291877, 29.86427935, 26.65061716, 21.86330752, 16.31325495, 11.05431002, 7.027038387", \
            "39.31241037, 37.58889866, 34.122361, 28.74933866, 22.20539029, 15.81, 10.73701105" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.303225293, 0.9224733873, -2.052556872, -8.131649696, -17.49363522, -29.88428558, -44.73303965", \
            "3.743988749, 2.321678005, -0.5467028312, -6.479863599, -15.73482953, -28.10472345, -42.88635561", \
            "6.582966987, 5.084069173, 2.226411066, -3.504860744, -12.70863876, -25.00329344, -39.77488361", \
            "12.27276039, 10.71861043, 7.76777547, 2.070422818, -7.085786318, -19.57305985, -34.58924472", \
            "23.14411164, 21.49085086, 18.30993964, 12.42645321, 3.244851547, -9.781467811, -25.78770004", \
            "40.51703247, 38.92525173, 35.55586661, 29.28892455, 19.81549363, 6.548357665, -10.73722841", \
            "67.42113037, 65.75271452, 62.35617511, 55.87532808, 46.15051793, 32.60176343, 14.70429021" \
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
            "-4.19, -3.095, -1.257064742, 1.149169041, 4.236746315, 7.806410469, 10.38704444", \
            "-5.365118353, -4.383699494, -2.585768379, -0.095, 3.095, 6.659735335, 9.281523143", \
            "-7.405, -6.408817891, -4.637706357, -2.095, 1.123608379, 4.758294273, 7.5", \
            "-10.39648207, -9.268338864, -7.466539115, -5, -1.759220932, 1.905, 4.65335958", \
            "-14.55142225, -13.26983722, -11.25598061, -8.602941136, -5.248900534, -1.656687645, 1.057781956", \
            "-19.30933365, -18, -15.71785694, -12.71597515, -9.133384509, -5.270700343, -2.592084901", \
            "-23.03757384, -21.71976259, -19.35581212, -16.095, -12.22604503, -7.905, -4.755673783" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.30230253, 13.77019045, 16.67317055, 22.30585393, 30.44704269, 41.43355319, 54.63161689", \
            "10.27300326, 11.72754886, 14.66997333, 20.31581582, 28.5715848, 39.68684923, 52.98955479", \
            "6.928367267, 8.338117939, 11.28876153, 17.10093851, 25.49398028, 36.76079512, 50.22710595", \
            "2.37549926, 3.727325773, 6.636188261, 12.45003459, 21.03047142, 32.38362725, 46.05785493", \
            "-4.516491553, -3.25223017, -0.5233952519, 5.37387337, 14.35877132, 26.1446014, 40.05480895", \
            "-15.66398303, -14.5199634, -12.06974165, -6.407258673, 3.241322092, 16.28085949, 31.33341619", \
            "-32.80278043, -31.6822985, -29.44714157, -24.6346368, -15.73053789, -1.511945506, 15.905" \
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
            "56.43305491, 62.32157047, 72.00401369, 88.18507527, 117.3682159, 174.2605765, 287.5131439", \
            "57.9199145, 63.80723241, 73.48919528, 89.67046194, 118.8539019, 175.7450647, 288.9976389", \
            "60.91156626, 66.79897466, 76.48127262, 92.66294691, 121.8458009, 178.7369785, 291.9890555", \
            "66.56553732, 72.45382104, 82.1362783, 98.31755386, 127.499453, 184.3904795, 297.6428392", \
            "75.28127135, 81.17210958, 90.85643981, 107.0381811, 136.2192612, 193.1096262, 306.3623184", \
            "87.10555754, 92.99931353, 102.6840094, 118.8614013, 148.0413135, 204.9312512, 318.1846403", \
            "102.1077596, 108.0073173, 117.6941527, 133.8825278, 163.0632851, 219.9498585, 333.2042907" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.56240243, 28.9510006, 43.80574182, 72.35045771, 130.1617409, 247.9734144, 487.0178624", \
            "20.58601819, 28.97073376, 43.81707311, 72.35314732, 130.1628084, 247.9751934, 487.0179755", \
            "20.58695883, 28.96087926, 43.81684355, 72.3532657, 130.1645644, 247.9756075, 487.0184044", \
            "20.58913404, 28.96825119, 43.81749775, 72.35188658, 130.1642413, 247.9759758, 487.0182479", \
            "20.60197168, 28.95816162, 43.81728698, 72.36019566, 130.1685285, 247.9770343, 487.0186826", \
            "20.61380985, 28.9697531, 43.81448363, 72.36049667, 130.1657169, 247.975549, 487.0188039", \
            "20.63506829, 28.99321154, 43.84230835, 72.38385147, 130.1831186, 247.9804185, 487.0157316" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "53.64526275, 59.69856859, 68.97887046, 82.41139582, 104.3754125, 144.6552479, 223.4911893", \
            "55.15292785, 61.20483531, 70.48514229, 83.91991977, 105.8851333, 146.164408, 224.9998574", \
            "58.18585541, 64.23765862, 73.5173313, 86.95339789, 108.9189566, 149.1983913, 228.033904", \
            "63.97070451, 70.02490961, 79.30874415, 92.74703088, 114.7147785, 154.9948237, 233.8305178", \
            "72.89002335, 78.94053232, 88.22426621, 101.6673698, 123.6386575, 163.92078, 242.757283", \
            "85.11144958, 91.16437254, 100.4582028, 113.9170517, 135.8976832, 176.1834713, 255.0212132", \
            "100.8134598, 106.8476925, 116.1289592, 129.5874566, 151.5764617, 191.8709262, 270.7176842" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.66184489, 28.30776493, 38.71337838, 57.40785542, 94.12962349, 170.1253658, 327.1266013", \
            "21.68517074, 28.31702499, 38.7232303, 57.41594754, 94.1333312, 170.1281798, 327.1262831", \
            "21.7067836, 28.33745689, 38.7286416, 57.41707807, 94.13848697, 170.131011, 327.1274228", \
            "21.73122869, 28.35921568, 38.75988928, 57.43681839, 94.14305732, 170.1307821, 327.1276587", \
            "21.75465886, 28.38407559, 38.7764674, 57.4483415, 94.14760756, 170.133259, 327.1278618", \
            "21.83131406, 28.48119325, 38.86896059, 57.5108855, 94.18983235, 170.1526333, 327.135293", \
            "21.88851002, 28.50637776, 38.87073958, 57.51496017, 94.18591756, 170.1590094, 327.1442917" \
          );
        }
      }
    }
  }
}

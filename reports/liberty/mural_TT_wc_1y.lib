/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_1y */
/* NBTI, each pMOS by its own stress (run/stress/INVx1_ASAP7_75t_R_TT.tsv): fully stressed 98.065088 mV; dVth per pMOS (mV): M1=87.37 */
library (mural_TT_wc_1y) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=wc_1y dvth_mv=98.0650884 dvth_max_mv=87.372933";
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
      capacitance : 0.5990549104;
      rise_capacitance : 0.5990039619;
      fall_capacitance : 0.5990549104;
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
            "8.948307063, 13.10359665, 21.22676367, 37.31702075, 69.39462048, 133.4897462, 261.6482771", \
            "10.74032369, 14.9179645, 23.08764489, 39.22222285, 71.3302465, 135.4433121, 263.6114416", \
            "14.55445575, 18.69997955, 26.88725053, 43.07148169, 75.22701649, 139.3721111, 267.5588073", \
            "21.89820767, 26.45384125, 34.61725834, 50.82262588, 83.02819101, 147.2205348, 275.4391368", \
            "33.59597898, 40.52528931, 50.26245143, 66.45785987, 98.68830765, 162.9328428, 291.199245", \
            "51.89670918, 62.67873767, 77.57937723, 97.81094942, 130.1416132, 194.4187925, 322.738932", \
            "80.60921802, 97.36399499, 120.5528435, 151.5733186, 192.8602627, 257.5077867, 385.879101" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.55843478, 19.9183012, 36.65699171, 70.12692741, 137.0719704, 270.9620634, 538.7438798", \
            "11.56788093, 19.92848257, 36.6611866, 70.13023628, 137.0732002, 270.9625463, 538.7440923", \
            "12.59103299, 20.32561056, 36.66304038, 70.12697867, 137.0713893, 270.9625183, 538.7443513", \
            "16.18519549, 22.96726812, 38.03514471, 70.2762932, 137.0730831, 270.9626478, 538.7439218", \
            "24.68009257, 30.89128707, 43.97899376, 73.59952784, 137.605447, 270.9622774, 538.7443084", \
            "38.49515927, 47.37044437, 60.4421597, 86.15168892, 144.8446759, 272.3098778, 538.7440993", \
            "60.13480263, 73.7448032, 92.67408812, 119.5882596, 170.5866496, 287.3836942, 541.7488751" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.052539949, 8.551583835, 13.48813635, 23.31684048, 42.94981221, 82.2005582, 160.6943619", \
            "7.570430632, 10.0927598, 15.04505507, 24.88591401, 44.525944, 83.78042517, 162.2769109", \
            "10.32360727, 13.18791934, 18.17346977, 28.03545908, 47.69076979, 86.95358102, 165.4545405", \
            "14.09850093, 18.29700413, 24.39765537, 34.33300838, 54.01271824, 93.29074041, 171.7999971", \
            "18.92174802, 25.2065459, 34.13821967, 46.73623575, 66.65027138, 105.9605574, 184.4860318", \
            "24.2339302, 33.82024052, 47.25547467, 65.75589558, 91.39275359, 131.2825003, 209.8541337", \
            "28.09613213, 42.82755117, 63.36997207, 91.25306828, 128.9511234, 180.6912215, 260.5481798" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.899777853, 11.87211479, 21.81152157, 41.70268321, 81.49600127, 161.0787419, 320.2463034", \
            "7.414197724, 12.11466223, 21.8278513, 41.70977924, 81.49665835, 161.0784042, 320.2468112", \
            "9.371789921, 13.54477232, 22.63895848, 41.83680547, 81.49770248, 161.0790969, 320.2466254", \
            "13.62259627, 17.78597534, 25.90085302, 43.7809388, 81.90738906, 161.0800212, 320.2460269", \
            "20.58903324, 26.04509255, 34.79780397, 50.79996261, 86.17342925, 162.0736002, 320.2468627", \
            "32.17140897, 39.64518682, 51.00700579, 68.75619215, 100.6627141, 171.0019141, 322.422915", \
            "51.02399389, 62.01499343, 77.78971645, 101.0195147, 136.7357374, 200.4389768, 340.6791804" \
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
      capacitance : 0.5207666956;
      rise_capacitance : 0.5207584823;
      fall_capacitance : 0.5207666956;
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
            "20.7585023, 25.30823405, 33.71282487, 49.98292499, 82.20606607, 146.4825508, 274.9484078", \
            "22.27185647, 26.81346214, 35.22284585, 51.49876944, 83.72453194, 148.0019239, 276.467553", \
            "25.30527059, 29.83355648, 38.24742447, 54.54503741, 86.78815202, 151.0745495, 279.5447831", \
            "31.13145588, 35.64981961, 44.06883494, 60.39309014, 92.66964629, 156.9791216, 285.4614465", \
            "39.93287398, 44.56248225, 53.08717094, 69.40749887, 101.6959655, 166.02565, 294.5227085", \
            "51.72320157, 56.48553479, 65.03252042, 81.44916958, 113.845618, 178.1341107, 306.6192403", \
            "65.96524931, 71.09095161, 79.76995301, 96.10859864, 128.4099803, 192.858121, 321.2805812" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.53320695, 21.71010386, 38.24609475, 71.66456367, 138.8859424, 273.568583, 543.0012742", \
            "13.56379292, 21.71664876, 38.2554879, 71.6677533, 138.8868546, 273.5694641, 543.0015132", \
            "13.56911787, 21.73954978, 38.25777067, 71.66706358, 138.8875655, 273.5691869, 543.0017067", \
            "13.76422336, 21.83760702, 38.31142223, 71.68319053, 138.8869902, 273.569318, 543.0013063", \
            "14.83825154, 22.72052927, 38.89748457, 72.01226803, 139.0099171, 273.5723795, 543.0014258", \
            "16.74506843, 24.25445918, 40.04154449, 72.78991681, 139.4895904, 273.8900361, 543.0718328", \
            "20.67034701, 27.44644257, 42.28350712, 74.16558201, 140.3503009, 274.3960164, 543.5069265" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "23.15157556, 26.54184219, 32.20761874, 42.46673112, 62.30880731, 101.7353286, 180.4884151", \
            "24.91639541, 28.30528463, 33.97420214, 44.23442514, 64.07615946, 103.5018803, 182.2546984", \
            "28.63649974, 32.02263601, 37.69365784, 47.95806495, 67.80415432, 107.2316907, 185.984956", \
            "36.31589397, 39.6997513, 45.37747169, 55.65584884, 75.51187821, 114.946631, 193.7034207", \
            "51.27019513, 54.71208883, 60.4240681, 70.71808682, 90.5830256, 130.024111, 208.7851445", \
            "75.68573738, 79.59952999, 85.72128426, 96.23069321, 116.0925692, 155.459512, 234.1840968", \
            "113.6746154, 118.4086423, 125.3725572, 136.4149611, 156.3917406, 195.7450793, 274.3132716" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.02826841, 15.87154544, 25.44429034, 44.88089715, 84.50745509, 164.754132, 325.9932111", \
            "11.05553812, 15.88124316, 25.46183922, 44.88536515, 84.50936304, 164.7549177, 325.9939855", \
            "11.09537843, 15.92352911, 25.4628142, 44.89061584, 84.51164091, 164.7548944, 325.9938547", \
            "11.15479624, 15.95810213, 25.49250112, 44.90108898, 84.51299798, 164.7539992, 325.9942135", \
            "12.02446955, 16.59699081, 25.89507785, 45.08889505, 84.57661067, 164.7657157, 325.9948767", \
            "15.22313916, 19.56199292, 28.29938058, 46.70706878, 85.42024969, 165.0656051, 326.0207263", \
            "20.91753462, 25.08629876, 33.18607487, 50.41403221, 87.75769469, 166.1576743, 326.4673181" \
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
      capacitance : 0.3270631584;
      rise_capacitance : 0.3270631584;
      fall_capacitance : 0.3221697244;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3491202723;
      rise_capacitance : 0.3490845525;
      fall_capacitance : 0.3491202723;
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
            "15.36728323, 21.4916385, 33.59499086, 57.66763763, 105.7144841, 201.745798, 393.7736683", \
            "17.13299452, 23.29972969, 35.45229626, 59.56555892, 107.639897, 203.6877697, 395.7248058", \
            "20.87123104, 27.05087161, 39.24851162, 63.41755614, 111.5372735, 207.6147385, 399.6685526", \
            "28.60955916, 34.75820318, 46.95490535, 71.16566699, 119.3426698, 215.4670264, 407.550883", \
            "43.47669942, 50.42161321, 62.58841344, 86.79021247, 135.0064851, 231.1882308, 423.3188382", \
            "67.36929241, 77.89192291, 93.65667181, 118.2638169, 166.4705179, 262.6885275, 454.8745866", \
            "105.2292151, 121.4101814, 145.4752905, 179.5653714, 229.6096397, 325.8341459, 518.0511174" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.78830005, 34.32386234, 59.38458473, 109.4838574, 209.6383866, 409.8914218, 810.3328129", \
            "21.79368313, 34.33125344, 59.38715288, 109.4846286, 209.6377751, 409.8917485, 810.3323921", \
            "21.99618888, 34.33335515, 59.38953907, 109.4859878, 209.6392945, 409.8919517, 810.3320067", \
            "24.20050466, 35.63922037, 59.67235076, 109.4856984, 209.638064, 409.8918165, 810.3324114", \
            "31.41375587, 41.4855711, 63.48114139, 110.6672061, 209.6394084, 409.8917799, 810.3322345", \
            "47.46571727, 57.61042647, 76.73248798, 119.5334876, 212.8058831, 409.8921441, 810.3322959", \
            "73.08146233, 87.91169044, 110.0703071, 147.6045899, 231.8183992, 417.1476061, 810.332141" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.360874808, 11.62189004, 18.1206764, 31.09834117, 57.04306919, 108.9263913, 212.6896852", \
            "9.59513609, 12.86576814, 19.3731951, 32.35641967, 58.30421003, 110.1890821, 213.9531848", \
            "11.81503097, 15.16951858, 21.6945973, 34.69070689, 60.64644019, 112.5357501, 216.3021869", \
            "15.19271151, 19.24457641, 26.24405341, 39.27662087, 65.2536285, 117.1545569, 220.9271869", \
            "19.87337348, 25.315231, 33.97257332, 48.32225931, 74.41448004, 126.3536508, 230.14564", \
            "24.96962838, 33.1094463, 45.19131065, 63.31890668, 92.42863403, 144.6799833, 248.5436255", \
            "27.72081105, 40.52798105, 58.91062224, 84.69104965, 121.941766, 180.6356616, 285.206183" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8894392, 17.60096827, 31.02241469, 57.87677223, 111.5873609, 219.0111799, 433.8603002", \
            "11.07907188, 17.64197066, 31.02888487, 57.87909835, 111.5879234, 219.0124189, 433.8605419", \
            "11.99110096, 18.35186313, 31.38911567, 57.90492327, 111.587779, 219.0123721, 433.8604712", \
            "14.82099415, 20.73314107, 33.11587665, 58.89743446, 111.7590129, 219.0121672, 433.8602929", \
            "20.23038066, 26.78342266, 38.71797729, 62.91692004, 113.9815338, 219.4454335, 433.8597851", \
            "30.36362639, 38.06585737, 51.27483712, 75.06915258, 122.7064642, 224.2105685, 434.8168249", \
            "48.69224697, 58.50962297, 74.32736397, 100.7439523, 147.929483, 242.419008, 444.7131621" \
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
            "14.14682273, 20.47267599, 32.72312279, 56.88330896, 104.976352, 201.03178, 393.0728269", \
            "15.70787498, 22.10118163, 34.46204834, 58.7216612, 106.8822987, 202.9766784, 395.0384211", \
            "19.26144435, 25.62369345, 38.05524561, 62.43884993, 110.7054342, 206.8690275, 398.9703089", \
            "26.89009671, 33.13216322, 45.51640748, 69.97402415, 118.3684246, 214.6409035, 406.8122502", \
            "40.92178488, 48.59570182, 60.94506348, 85.34387249, 133.8131998, 230.2156799, 422.4961758", \
            "63.12184299, 74.8105402, 91.58647909, 116.6045361, 165.0181115, 261.493672, 453.9037073", \
            "98.32849058, 116.3319929, 142.0128157, 177.3424488, 227.9405317, 324.3763548, 516.8561303" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.24226527, 31.75591248, 56.77649186, 106.8207317, 206.9121464, 407.0951618, 807.4620523", \
            "19.25351475, 31.76124463, 56.78049876, 106.8217263, 206.913245, 407.0957619, 807.461934", \
            "19.42671488, 31.75450204, 56.77998798, 106.8232598, 206.9121649, 407.095343, 807.4619223", \
            "21.92107809, 33.09750933, 57.01374174, 106.8231039, 206.9120445, 407.0957372, 807.461918", \
            "29.76018314, 39.35924322, 60.9575063, 107.9380535, 206.9132157, 407.0950296, 807.4619406", \
            "45.78497287, 56.21341089, 74.67732304, 116.987965, 210.0152557, 407.0955974, 807.4618376", \
            "70.61946689, 86.0150447, 108.5338807, 145.5570988, 229.2265092, 414.2805074, 807.4618823" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.252051636, 11.54095689, 18.05920712, 31.04774254, 56.99845686, 108.8848419, 212.649664", \
            "9.642825575, 12.95969758, 19.49705063, 32.49946423, 58.45794621, 110.348281, 214.1152271", \
            "12.47504761, 15.82759256, 22.39596827, 35.42119207, 61.39394086, 113.2924564, 217.0636738", \
            "16.51177689, 21.14443862, 28.2109811, 41.26899811, 67.26399389, 119.1762768, 222.9552114", \
            "21.51260595, 28.30411903, 38.32636281, 52.97920969, 79.01818078, 130.9499483, 234.7399696", \
            "26.65266502, 36.81320336, 51.59385987, 72.57227154, 102.5122185, 154.5155476, 258.3202963", \
            "29.4313256, 44.78142661, 66.96233334, 97.98170763, 140.9931558, 201.5765478, 305.5113382" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89276311, 17.60150442, 31.02102161, 57.87617308, 111.5870915, 219.0110859, 433.8602759", \
            "11.10100864, 17.60741622, 31.02461625, 57.88086291, 111.588497, 219.0122666, 433.8603927", \
            "12.67361172, 18.69498963, 31.43152703, 57.87624998, 111.589429, 219.0122694, 433.860536", \
            "17.24428642, 22.4958164, 34.17623692, 59.19252943, 111.6504351, 219.0120856, 433.8602389", \
            "24.2765404, 31.1006387, 42.44376264, 65.33960839, 114.8134491, 219.2635528, 433.8605285", \
            "36.52855303, 45.18170816, 59.24103535, 82.4389259, 127.8126434, 226.1201061, 434.506416", \
            "56.82960665, 68.78931632, 87.08889625, 115.7284214, 162.4589902, 252.8261585, 448.7691187" \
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
      capacitance : 0.3157454679;
      rise_capacitance : 0.3156553585;
      fall_capacitance : 0.3157454679;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3468987769;
      rise_capacitance : 0.3468894857;
      fall_capacitance : 0.3468987769;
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
            "14.40063129, 20.54876402, 32.75148177, 57.08357559, 105.6951343, 202.8883095, 397.2587689", \
            "16.21687581, 22.39412329, 34.63098629, 58.98893645, 107.6173054, 204.8200674, 399.1956925", \
            "19.58979448, 25.77920865, 38.04924464, 62.44496845, 111.1016637, 208.3222533, 402.7076784", \
            "26.09425992, 32.28060614, 44.56613358, 69.000718, 117.6988927, 214.9499968, 409.353969", \
            "37.34078133, 44.79393838, 57.47547429, 81.95234559, 130.7041786, 228.0047999, 422.4432167", \
            "55.38219958, 65.60779416, 81.72542515, 107.7875502, 156.6515071, 254.0367898, 448.5394467", \
            "83.21217309, 98.63300135, 121.4238053, 155.3410972, 208.3923526, 306.0349116, 500.6811606" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.51698306, 31.67427324, 55.99743562, 104.646856, 201.944282, 396.5420131, 785.737614", \
            "19.53153265, 31.67783091, 56.00289606, 104.6462814, 201.9460586, 396.5423185, 785.737552", \
            "19.66216708, 31.67926784, 56.00111192, 104.6484139, 201.9447866, 396.5427706, 785.7376198", \
            "21.19436123, 32.71118036, 56.35054207, 104.6488197, 201.945219, 396.5428259, 785.7377685", \
            "26.38583935, 36.9653932, 59.35630422, 105.9685631, 201.9685977, 396.5428052, 785.7378213", \
            "37.32112715, 48.88648485, 69.60004564, 113.1710352, 205.4068629, 396.7392457, 785.7378463", \
            "57.45136018, 71.45841049, 94.81464016, 135.6916508, 221.2120376, 404.4243951, 786.300808" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.773627085, 13.52820004, 20.94836105, 35.70534282, 65.15168443, 123.9966354, 241.6538736", \
            "11.28214527, 15.05632628, 22.49317977, 37.26168589, 66.71457178, 125.5633905, 243.2228353", \
            "14.35492156, 18.15448311, 25.61753014, 40.40674111, 69.87359045, 128.7302724, 246.3939641", \
            "19.86281986, 24.33306711, 31.8837391, 46.70386111, 76.19419007, 135.0651756, 252.7369534", \
            "27.56615117, 34.03758638, 43.9346959, 59.30932449, 88.84169461, 147.7377593, 265.4242418", \
            "37.56016711, 47.19134614, 61.70629284, 82.81757921, 114.125769, 173.0874463, 290.8016527", \
            "49.12654377, 63.64787004, 85.39348227, 116.5426907, 160.3651932, 223.7262686, 341.5553654" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.75384935, 20.17925724, 35.04838999, 64.79913745, 124.2888806, 243.2463104, 481.1335338", \
            "12.89515978, 20.19208683, 35.05923678, 64.79900288, 124.2894998, 243.247625, 481.1334611", \
            "14.10148881, 20.94574994, 35.25984908, 64.80142093, 124.2885394, 243.2475523, 481.1336601", \
            "18.03773012, 24.20371521, 37.44843201, 65.59275365, 124.2904869, 243.2470846, 481.1339483", \
            "26.17134686, 32.89958292, 44.86821854, 70.7176126, 126.3669523, 243.2504684, 481.1340876", \
            "39.47143852, 48.35147813, 62.54109147, 86.47628579, 137.4015578, 247.9657342, 481.1702396", \
            "60.90034141, 73.47894515, 92.58716952, 121.8752989, 169.8374585, 270.8465295, 491.1771143" \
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
            "14.09339067, 20.35913304, 32.64739556, 57.0296225, 105.6691918, 202.8770905, 397.2550947", \
            "15.52290729, 21.85215513, 34.21856424, 58.6620425, 107.3411698, 204.5710689, 398.9607875", \
            "18.68665751, 25.02463548, 37.45939653, 61.98592841, 110.7297138, 207.9997617, 402.4119861", \
            "25.42794476, 31.69189216, 44.11471174, 68.70470262, 117.5305346, 214.864866, 409.3164557", \
            "36.69189252, 44.96627244, 57.78326012, 82.33563721, 131.2121828, 228.6226441, 423.1347772", \
            "53.66306768, 65.81011272, 83.70958836, 110.0036329, 158.8015231, 256.2348472, 450.8085573", \
            "79.10281984, 97.12405012, 123.5443591, 161.0087164, 214.4614194, 311.7445675, 506.2846308" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.51547102, 31.67452598, 55.99838955, 104.6465645, 201.944232, 396.5420092, 785.737612", \
            "19.52347288, 31.68254882, 56.00123794, 104.6490208, 201.9465949, 396.5422167, 785.7378074", \
            "19.91797506, 31.68171382, 56.00122156, 104.6483261, 201.9463513, 396.5421118, 785.7376044", \
            "22.89605918, 33.63607283, 56.58105563, 104.6459112, 201.9452122, 396.5427993, 785.7377378", \
            "31.4964215, 40.71630655, 61.44524889, 106.5941264, 201.946375, 396.5424505, 785.7375172", \
            "45.81356034, 57.5542505, 76.61552632, 117.3109553, 206.765485, 396.663748, 785.7377338", \
            "68.44623993, 84.63878731, 109.4117516, 148.5147443, 229.1733849, 407.1806028, 786.1369132" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.331041883, 13.11568226, 20.54352553, 35.29329214, 64.72842418, 123.5624232, 241.2113411", \
            "10.76171555, 14.5970774, 22.06911936, 36.85108552, 66.30626017, 125.1509189, 242.805334", \
            "13.73551458, 17.60533023, 25.13080679, 39.9647295, 69.45455114, 128.3190936, 245.9841841", \
            "18.76440949, 23.61167198, 31.29724059, 46.19430022, 75.73731757, 134.6368397, 252.3219979", \
            "25.58582551, 32.64505269, 43.06549129, 58.69406514, 88.31340281, 147.2688947, 264.9890761", \
            "34.2845579, 44.79092155, 60.09980524, 81.84834826, 113.4896925, 172.5453474, 290.3244879", \
            "44.07068095, 59.84681273, 82.74180442, 114.8270219, 159.3489549, 223.0841282, 341.0095256" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46833478, 18.89247992, 33.7528414, 63.48198755, 122.9443521, 241.8679885, 479.7190161", \
            "11.48167027, 18.89363296, 33.75991054, 63.48547664, 122.9460428, 241.8685127, 479.7172128", \
            "12.77242799, 19.55982583, 33.88878596, 63.48352665, 122.9457195, 241.8686358, 479.7170565", \
            "16.99740778, 22.90478986, 36.02533583, 64.1769384, 122.9441471, 241.8686639, 479.7169192", \
            "25.07839399, 31.86674186, 43.55570483, 69.25406436, 124.9096024, 241.8675725, 479.7175134", \
            "38.10577644, 47.13478118, 61.40190024, 85.1250933, 135.890611, 246.4641858, 479.7400551", \
            "58.87738801, 71.78907673, 91.14296809, 120.5951366, 168.4236881, 269.2868914, 489.6311245" \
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
      capacitance : 0.459039112;
      rise_capacitance : 0.4590302217;
      fall_capacitance : 0.459039112;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("44.4375, 44.125, 44, 46, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("32.49921114, 33.16418435, 36.32028155, 47.905, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5317901192;
      rise_capacitance : 0.5317901192;
      fall_capacitance : 0.52880072;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.06705112, 11.32316765, 8.707103138, 4.902580589, 0.4817421632, -3.514099959, -5.620725837", \
            "14.24745602, 12.54892355, 9.912748933, 6.194909709, 1.702913618, -2.321881118, -4.451359271", \
            "16.36723143, 14.63817583, 12.00448391, 8.273318788, 3.784865379, -0.3425476897, -2.64259539", \
            "20.26403762, 18.60720103, 15.81, 11.83468194, 7.223678442, 2.838660145, 0.3472624015", \
            "25.68932609, 24, 21.06089845, 16.61643049, 11.66745494, 7.110838752, 4.468942811", \
            "32.58409025, 30.90466477, 27.71692587, 22.74533477, 16.99077943, 11.82047578, 8.883325809", \
            "39.48774792, 37.71696349, 34.24233442, 28.7399589, 21.97346027, 15.62778765, 11.76010768" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.625548664, 1.284439613, -1.557642929, -7.527566988, -16.89624962, -29.49254747, -44.16243223", \
            "4.197761444, 2.827343914, 0.095, -5.701528279, -14.94120323, -27.33741127, -42.03221739", \
            "7.364807312, 5.87207238, 3.141393319, -2.414915338, -11.47054972, -23.76882989, -38.32750851", \
            "13.64327445, 12.09928564, 9.275810777, 3.77796848, -5.146129872, -17.46569852, -32", \
            "26.2270211, 24.62442268, 21.56952744, 15.81, 6.836371746, -5.830771664, -21.1400197", \
            "47.58361069, 45.9371037, 42.60438618, 36.41761303, 27.13310532, 14.22386914, -2.172299037", \
            "81.73584098, 80.095, 76.70631073, 70.21966993, 60.41893864, 47.16902919, 30.21679097" \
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
            "-4.23203697, -3.095, -1.199149762, 1.262160821, 4.24562326, 7.464022008, 8.800148802", \
            "-5.405, -4.405, -2.555526732, 0, 3.095, 6.309821796, 7.724715346", \
            "-7.479439424, -6.441253299, -4.653433237, -2, 1.160201997, 4.474614445, 6", \
            "-10.48141392, -9.340123867, -7.549786035, -5, -1.76816229, 1.574199763, 3.192863986", \
            "-14.55938316, -13.29827763, -11.33472349, -8.651351525, -5.301307264, -1.905, -0.3160153988", \
            "-19.13655723, -17.78752175, -15.5812276, -12.56723449, -9.088664166, -5.496135378, -3.909731032", \
            "-21.74196196, -20.36806234, -18.09362835, -14.80334906, -10.89931339, -6.905, -5.057686096" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.78527773, 14.28781336, 17.22210686, 22.84374361, 31.15043004, 42.1186946, 55.02464857", \
            "10.55781888, 12.01374486, 14.93323473, 20.64951641, 28.97375845, 40.095, 53.10457079", \
            "6.5621023, 7.901695012, 10.85833418, 16.72136874, 25.28975199, 36.60139887, 49.80416242", \
            "0.6934602743, 2.060054765, 4.947953522, 10.72468925, 19.460927, 31.08531366, 44.45183652", \
            "-8.133843436, -6.848525121, -4.248931334, 1.419025521, 10.4807455, 22.4591731, 36.30941574", \
            "-23.00809808, -21.83302457, -19.44749557, -14.21169611, -4.81828457, 8.360757011, 23.37050234", \
            "-46.59677737, -45.36019522, -43.0188664, -38.55064844, -30.33756605, -16.77397908, 0.7318776595" \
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
            "61.27105728, 67.73915736, 78.47655356, 96.50675725, 129.3497403, 193.6618553, 321.7507505", \
            "62.76516222, 69.23187853, 79.96924989, 98.00016689, 130.8424539, 195.1542739, 323.242766", \
            "65.75416901, 72.22113422, 82.95825545, 100.9888295, 133.831535, 198.1428609, 326.2312929", \
            "71.41748398, 77.88494685, 88.62259031, 106.6533701, 139.4944582, 203.8057166, 331.8941358", \
            "80.17731425, 86.64720372, 97.38575823, 115.4164339, 148.2567039, 212.5666823, 340.6556464", \
            "91.91151512, 98.38390327, 109.1181904, 127.1478814, 159.9867074, 224.2959424, 352.3852396", \
            "106.3626534, 112.8399578, 123.5807869, 141.6171402, 174.4551172, 238.7604393, 366.8506361" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.13527423, 31.4592188, 47.95584696, 79.76064929, 144.195339, 275.341057, 541.2295684", \
            "22.16688747, 31.46944132, 47.96231705, 79.76567796, 144.1972316, 275.341548, 541.2293662", \
            "22.1568677, 31.46626996, 47.95517541, 79.76459111, 144.1972268, 275.3413061, 541.2297842", \
            "22.16571647, 31.46612269, 47.95803909, 79.76537472, 144.1977707, 275.3419002, 541.2295024", \
            "22.15602177, 31.474506, 47.96238505, 79.76664855, 144.1996645, 275.3429965, 541.2300188", \
            "22.16309481, 31.47693822, 47.96844448, 79.76154644, 144.1939399, 275.3445736, 541.2303077", \
            "22.19749041, 31.49557144, 47.98435698, 79.78605825, 144.2117994, 275.3443285, 541.2258101" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "57.44974059, 63.85842974, 73.54349203, 87.30275101, 109.5306457, 149.9592454, 228.8260877", \
            "58.97061328, 65.37780757, 75.0622651, 88.82396941, 111.052681, 151.4805808, 230.3473036", \
            "62.01314963, 68.41923593, 78.10504384, 91.86626448, 114.0954629, 154.5238199, 233.3905931", \
            "67.8414308, 74.25195112, 83.9390244, 97.70463324, 119.9358208, 160.3644275, 239.2313978", \
            "76.80109471, 83.20965884, 92.89888593, 106.6693236, 128.9040234, 169.3344091, 248.2020898", \
            "88.96000666, 95.37691837, 105.0817168, 118.8668686, 141.1085463, 181.5418024, 260.4101768", \
            "104.0801485, 110.4812779, 120.1741277, 133.962406, 156.2152377, 196.6573231, 275.5341469" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.17252405, 29.99485035, 40.44101812, 59.0455914, 95.46128095, 171.0575642, 327.6997338", \
            "23.19944001, 30.00849147, 40.4525086, 59.05652923, 95.46646816, 171.0619967, 327.7012156", \
            "23.20110672, 30.02779231, 40.45282014, 59.05879287, 95.46915014, 171.0609428, 327.7016045", \
            "23.2629666, 30.04783793, 40.49016401, 59.07690112, 95.4770752, 171.0659977, 327.7018136", \
            "23.28997358, 30.08297148, 40.5162791, 59.09259315, 95.483002, 171.068138, 327.7026276", \
            "23.38022897, 30.19403852, 40.61316995, 59.15805208, 95.5236073, 171.0840187, 327.707945", \
            "23.43473122, 30.21753561, 40.62684227, 59.16344886, 95.527414, 171.0961956, 327.7203564" \
          );
        }
      }
    }
  }
}

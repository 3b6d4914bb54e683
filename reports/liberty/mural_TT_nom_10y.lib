/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario nom_10y */
/* NBTI, each pMOS by its own stress (run/stress/INVx1_ASAP7_75t_R_TT.tsv): fully stressed 100.912624 mV; dVth per pMOS (mV): M1=89.91 */
library (mural_TT_nom_10y) {
  comment : "mural: cell=INVx1_ASAP7_75t_R corner=TT scenario=nom_10y dvth_mv=100.912624 dvth_max_mv=89.9099985";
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
      capacitance : 0.598600866;
      rise_capacitance : 0.59854841;
      fall_capacitance : 0.598600866;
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
            "9.034310682, 13.23789788, 21.45343858, 37.72695877, 70.16926509, 134.9932029, 264.60858", \
            "10.83629268, 15.0608436, 23.32259312, 39.63984753, 72.11365479, 136.9555715, 266.5808283", \
            "14.66355935, 18.85618218, 27.13873353, 43.50789389, 76.02792071, 140.9024771, 270.5466371", \
            "22.08292849, 26.64874938, 34.90457122, 51.29297167, 83.86511543, 148.7874193, 278.4636895", \
            "33.9536881, 40.88656849, 50.62340312, 67.00193291, 99.59745936, 164.5723953, 294.297259", \
            "52.59070583, 63.38788192, 78.29810685, 98.53598377, 131.1987048, 196.2056283, 325.9843016", \
            "81.90536848, 98.7212526, 121.9545688, 153.0025969, 194.3036666, 259.5932216, 389.4204609" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.67421567, 20.11745885, 37.00978125, 70.80805164, 138.4059824, 273.6024702, 543.9946121", \
            "11.69006107, 20.12424963, 37.01590419, 70.80999571, 138.4071751, 273.6025039, 543.9950987", \
            "12.65966063, 20.49378802, 37.01704418, 70.81193326, 138.408457, 273.6026756, 543.9951492", \
            "16.20143247, 23.08795922, 38.31700091, 70.93232287, 138.4071566, 273.6028013, 543.9949426", \
            "24.67106362, 30.90518069, 44.16937694, 74.15059683, 138.8816431, 273.6018975, 543.9951247", \
            "38.55243164, 47.40066361, 60.45851785, 86.50091335, 145.9042859, 274.8176026, 543.9951101", \
            "60.34749294, 73.90811479, 92.76913722, 119.6308155, 171.2569351, 289.4713802, 546.7207473" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.053192758, 8.551458472, 13.48743715, 23.3157942, 42.94857223, 82.19921632, 160.6929691", \
            "7.572041591, 10.09352435, 15.04496667, 24.88522302, 44.52490104, 83.77918366, 162.2755695", \
            "10.32658687, 13.18963341, 18.17426513, 28.03536919, 47.69007595, 86.95253236, 165.4532974", \
            "14.10211524, 18.30001661, 24.39938029, 34.33371764, 54.01257811, 93.29001669, 171.7989303", \
            "18.92090148, 25.20813705, 34.14035317, 46.73757258, 66.65076166, 105.9602929, 184.4852416", \
            "24.20895513, 33.80860379, 47.25189694, 65.75580193, 91.39316619, 131.282508, 209.8536094", \
            "27.97973062, 42.7578889, 63.33446411, 91.23849778, 128.9463004, 180.6896884, 260.5472261" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.89971978, 11.87211788, 21.81150064, 41.70265941, 81.49600733, 161.0787361, 320.2463066", \
            "7.41296606, 12.1142428, 21.8278511, 41.70976679, 81.49667106, 161.0784147, 320.2468078", \
            "9.367371014, 13.54263509, 22.63847236, 41.83681722, 81.49770922, 161.079104, 320.2466208", \
            "13.61680191, 17.7815407, 25.89874795, 43.78042411, 81.90742275, 161.080024, 320.2460215", \
            "20.58801938, 26.0411018, 34.79383401, 50.79790041, 86.17305091, 162.0736662, 320.2468637", \
            "32.20210301, 39.66152934, 51.01208968, 68.75592709, 100.6620092, 171.0019037, 322.423057", \
            "51.14719626, 62.10927406, 77.84375985, 101.045232, 136.7441341, 200.4413413, 340.6800071" \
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
      capacitance : 0.5204634772;
      rise_capacitance : 0.5204552881;
      fall_capacitance : 0.5204634772;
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
            "20.87112498, 25.46898975, 33.96450659, 50.41795393, 83.00619045, 148.0110259, 277.9332785", \
            "22.38559414, 26.97399262, 35.47546769, 51.93493498, 84.52597596, 149.5314585, 279.4535668", \
            "25.42030286, 29.9931458, 38.50152642, 54.98105518, 87.59047497, 152.6054468, 282.5319517", \
            "31.24800642, 35.8143141, 44.32410792, 60.83386147, 93.47501923, 158.5132985, 288.4525168", \
            "40.05877375, 44.73575235, 53.3502637, 69.85442564, 102.5090055, 167.5683056, 297.5225524", \
            "51.85413489, 56.65993023, 65.29692213, 81.90160925, 114.6615002, 179.6803854, 309.623204", \
            "66.08446002, 71.24375049, 80.00832667, 96.53063186, 129.2029311, 194.3854745, 324.2605117" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.64839787, 21.89839423, 38.60371306, 72.35473964, 140.2297661, 276.2166341, 548.2555418", \
            "13.67554808, 21.91241673, 38.60832697, 72.35512201, 140.2313154, 276.2176479, 548.2559724", \
            "13.6796572, 21.92011358, 38.61879811, 72.3552766, 140.2302318, 276.2174698, 548.2560705", \
            "13.86724463, 22.0397263, 38.66274248, 72.37079083, 140.2331981, 276.2175051, 548.255565", \
            "14.92505984, 22.91516287, 39.24281609, 72.69685708, 140.3529928, 276.2202812, 548.2554318", \
            "16.82576633, 24.42421615, 40.39075272, 73.47258467, 140.8324669, 276.5372349, 548.3210458", \
            "20.70826206, 27.57578124, 42.60332891, 74.83468223, 141.6899527, 277.0461714, 548.7623791" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "23.31592881, 26.7139371, 32.3869621, 42.64996297, 62.49344736, 101.9199437, 180.6729766", \
            "25.08671497, 28.48356431, 34.15991081, 44.42402465, 64.26717285, 103.6926505, 182.4455926", \
            "28.82361441, 32.21680884, 37.89433814, 48.16409601, 68.01025147, 107.4383085, 186.191529", \
            "36.53973897, 39.92980016, 45.61430372, 55.8973343, 75.75410049, 115.1881557, 193.9448702", \
            "51.61795251, 55.05969822, 60.77766064, 71.07575224, 90.94176829, 130.3822392, 209.1435115", \
            "76.37173741, 80.28556193, 86.40903021, 96.9188362, 116.7764855, 156.1455705, 234.870789", \
            "114.9989127, 119.7386341, 126.7079843, 137.7534085, 157.7300928, 197.0821029, 275.6465982" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.06571361, 15.91206566, 25.48725995, 44.9103746, 84.53104967, 164.7687558, 326.0049017", \
            "11.07837801, 15.94477744, 25.50312936, 44.91031159, 84.53327299, 164.7703728, 326.0050891", \
            "11.14467581, 15.95638188, 25.51005431, 44.92510428, 84.53406503, 164.7686664, 326.0058802", \
            "11.18431617, 15.97302914, 25.53276997, 44.93007735, 84.5339462, 164.769689, 326.005775", \
            "11.9712819, 16.60879186, 25.91212467, 45.10142109, 84.59386163, 164.7820231, 326.0059059", \
            "15.22436115, 19.57133643, 28.313738, 46.70530875, 85.42418105, 165.0690678, 326.0309803", \
            "20.93120764, 25.1138422, 33.22062192, 50.43236085, 87.7700126, 166.1599139, 326.4719403" \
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
      capacitance : 0.3269097052;
      rise_capacitance : 0.3269097052;
      fall_capacitance : 0.3220180201;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3489689033;
      rise_capacitance : 0.3489332816;
      fall_capacitance : 0.3489689033;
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
            "15.52933785, 21.72327482, 33.96407656, 58.31089888, 106.9049651, 204.0300744, 398.2454001", \
            "17.30138394, 23.53787228, 35.82863564, 60.21728695, 108.8389241, 205.981012, 400.2055715", \
            "21.05480726, 27.30594514, 39.64198563, 64.0858203, 112.7540518, 209.9259155, 404.167585", \
            "28.8280748, 35.04672934, 47.38180316, 71.86921654, 120.5951385, 217.814793, 412.0867164", \
            "43.83654693, 50.78514744, 63.08795342, 87.56455916, 136.3307413, 233.6084718, 427.928016", \
            "68.07187547, 78.60743024, 94.37820032, 119.1852512, 167.9405593, 265.2548093, 459.6305302", \
            "106.5685524, 122.7864237, 146.8848765, 180.9976893, 231.376654, 328.6941948, 523.1012349" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.00653472, 34.66206081, 59.96776013, 110.5581685, 211.6947123, 413.9096827, 818.274581", \
            "22.01217371, 34.66415262, 59.97112355, 110.5573841, 211.6947634, 413.9102558, 818.2740454", \
            "22.19350477, 34.67282341, 59.97331513, 110.5600617, 211.6936988, 413.9101655, 818.2739392", \
            "24.32124065, 35.90054089, 60.2292478, 110.5576119, 211.6947859, 413.9101733, 818.2741775", \
            "31.45621068, 41.65378431, 63.92665156, 111.6504507, 211.6936295, 413.910326, 818.2740089", \
            "47.49827086, 57.62100168, 76.97935642, 120.3095423, 214.6676775, 413.9098647, 818.2739877", \
            "73.26137478, 88.05385026, 110.1492322, 148.0244209, 233.2712776, 420.7589348, 818.274187" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.360413313, 11.62108623, 18.1196415, 31.09715604, 57.04180354, 108.9250809, 212.6883518", \
            "9.595290428, 12.86541892, 19.37244267, 32.35539309, 58.30302304, 110.1878081, 213.9518654", \
            "11.81604225, 15.1698633, 21.69433097, 34.68997709, 60.64541707, 112.5345609, 216.3009092", \
            "15.19469761, 19.24581585, 26.2444735, 39.2763805, 65.252899, 117.1535278, 220.9259949", \
            "19.87563978, 25.31707753, 33.97370585, 48.32259913, 74.41417596, 126.3528832, 230.1445908", \
            "24.96677875, 33.10840307, 45.19133605, 63.31908829, 92.42847055, 144.6793932, 248.5426993", \
            "27.68118568, 40.50321978, 58.89749089, 84.68501245, 121.9390281, 180.6340415, 285.2048003" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.88946489, 17.60097706, 31.02239306, 57.87675965, 111.5873543, 219.0111765, 433.860298", \
            "11.07903345, 17.64201146, 31.0289057, 57.87908196, 111.5879366, 219.012418, 433.860541", \
            "11.99042024, 18.35173168, 31.389181, 57.90496647, 111.5877667, 219.0123727, 433.8604711", \
            "14.81871071, 20.73212985, 33.11560957, 58.89750112, 111.7590648, 219.0121691, 433.8602937", \
            "20.22699392, 26.78077818, 38.71661658, 62.91665243, 113.981634, 219.4455084, 433.8597804", \
            "30.36086766, 38.0640978, 51.2735726, 75.0686379, 122.7065657, 224.2107811, 434.8169164", \
            "48.70679548, 58.52476869, 74.33928379, 100.750702, 147.9327276, 242.4203814, 444.7137001" \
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
            "14.29476005, 20.692394, 33.08271646, 57.51793147, 106.1588542, 203.3085498, 397.5372191", \
            "15.85978498, 22.32555493, 34.82681526, 59.36443987, 108.0733256, 205.2623226, 399.5118983", \
            "19.42580422, 25.85948956, 38.43575838, 63.09598794, 111.9129744, 209.1723863, 403.462126", \
            "27.08585298, 33.39873482, 45.92724205, 70.66348042, 119.610041, 216.9796437, 411.3401426", \
            "41.28750084, 48.96153131, 61.42287819, 86.10185245, 135.1239531, 232.6251512, 427.0965531", \
            "63.82407283, 75.52669754, 92.30941445, 117.5056695, 166.4704895, 264.0465417, 458.6489657", \
            "99.64979759, 117.7034405, 143.4241034, 178.7768864, 229.6875453, 327.2195477, 521.8927703" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.43568124, 32.06270087, 57.331456, 107.8659735, 208.937504, 411.0825241, 815.3725259", \
            "19.43034296, 32.06824032, 57.33049967, 107.8681239, 208.9390631, 411.0824359, 815.3723846", \
            "19.60154363, 32.07342858, 57.33567789, 107.8670677, 208.9385423, 411.0830691, 815.3721728", \
            "22.03408761, 33.35390035, 57.53367547, 107.8662525, 208.9390066, 411.0825221, 815.3723763", \
            "29.77022162, 39.48977314, 61.36929785, 108.9030212, 208.9378355, 411.0831015, 815.3723194", \
            "45.83589862, 56.22358393, 74.89318639, 117.7297882, 211.848132, 411.0823206, 815.3721349", \
            "70.82604617, 86.16132981, 108.6124892, 145.9390241, 230.6457605, 417.8623969, 815.3720775" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.252805833, 11.54093748, 18.05862504, 31.04681785, 56.99734613, 108.8836317, 212.6484028", \
            "9.644812448, 12.96066971, 19.49709696, 32.49890052, 58.45702697, 110.3471695, 214.1140156", \
            "12.4786981, 15.82982861, 22.39701366, 35.42125465, 61.39337345, 113.2915317, 217.0625585", \
            "16.51732276, 21.14846402, 28.21320738, 41.26999118, 67.26401435, 119.1756827, 222.9542714", \
            "21.51634202, 28.30867414, 38.32991357, 52.98110435, 79.01896662, 130.9498481, 234.7393096", \
            "26.63860273, 36.80807447, 51.59421019, 72.57396576, 102.5132687, 154.5158549, 258.3199369", \
            "29.34122236, 44.7282528, 66.93671201, 97.9724165, 140.9906583, 201.5758095, 305.5106554" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.89274361, 17.60150437, 31.02100666, 57.87616151, 111.5870847, 219.0110821, 433.8602735", \
            "11.10026877, 17.6074503, 31.02461451, 57.88085756, 111.5884875, 219.0122681, 433.860393", \
            "12.66974799, 18.69345423, 31.43121202, 57.87624831, 111.5894329, 219.0122668, 433.8605341", \
            "17.23594157, 22.4906148, 34.17383996, 59.19209277, 111.6504333, 219.0120866, 433.8602393", \
            "24.26870499, 31.09218802, 42.43803345, 65.33733277, 114.8130178, 219.2635624, 433.8605275", \
            "36.54064577, 45.18539563, 59.23879321, 82.43580111, 127.8112383, 226.1199176, 434.5064591", \
            "56.91259165, 68.85278222, 87.12326547, 115.742187, 162.4627495, 252.8271011, 448.7695415" \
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
      capacitance : 0.3153348028;
      rise_capacitance : 0.3152439215;
      fall_capacitance : 0.3153348028;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3466269416;
      rise_capacitance : 0.3466174359;
      fall_capacitance : 0.3466269416;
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
            "14.55101019, 20.77223362, 33.119858, 57.73965402, 106.9261962, 205.2694827, 401.9400236", \
            "16.38104695, 22.63077049, 35.01359972, 59.65916851, 108.8631925, 207.2163102, 403.8919172", \
            "19.78088888, 26.0436722, 38.46081967, 63.14408883, 112.3770972, 210.7479677, 407.4336632", \
            "26.33963582, 32.59740196, 45.0282797, 69.75170252, 119.0262617, 217.4279029, 414.1324364", \
            "37.76833079, 45.25556882, 58.03893381, 82.80196748, 132.1297596, 230.5810907, 427.3202551", \
            "56.16449952, 66.41790808, 82.60114573, 108.8376601, 158.2730849, 256.8079028, 453.6109796", \
            "84.69036061, 100.1420191, 122.9921048, 157.0416578, 210.4163989, 309.1988921, 506.1426907" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.6954409, 31.97727738, 56.53725887, 105.6633955, 203.9150534, 400.4189344, 793.4278494", \
            "19.71155377, 31.98317436, 56.54239986, 105.6651753, 203.9150308, 400.4197228, 793.4281694", \
            "19.81568426, 31.99092788, 56.54368782, 105.6662543, 203.916327, 400.4193159, 793.4279303", \
            "21.30811003, 32.97755212, 56.8613333, 105.6662655, 203.91662, 400.4187833, 793.4277897", \
            "26.41454969, 37.14654366, 59.78580306, 106.9103102, 203.9251525, 400.4192865, 793.4280469", \
            "37.32869784, 48.96947551, 69.87102805, 113.9573113, 207.2123398, 400.5712277, 793.4281768", \
            "57.43778097, 71.50525288, 94.97599342, 136.1720186, 222.7023274, 407.9544017, 793.8861381" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.767619303, 13.52191469, 20.94189902, 35.69893042, 65.14545541, 123.9906619, 241.6481592", \
            "11.27738154, 15.05090046, 22.48729188, 37.25557945, 66.70850689, 125.5574933, 243.2171513", \
            "14.35115227, 18.15013107, 25.6124845, 40.40117639, 69.86782979, 128.7245315, 246.3883528", \
            "19.8581041, 24.32896654, 31.87960244, 46.69906215, 76.18893076, 135.0597193, 252.731481", \
            "27.55537315, 34.03027441, 43.92968959, 59.30506313, 88.83699407, 147.7326957, 265.4190071", \
            "37.52581801, 47.16883334, 61.69366576, 82.81044186, 114.1208174, 173.0825419, 290.7965722", \
            "49.00657284, 63.56805788, 85.34655946, 116.5188621, 160.3534424, 223.7194008, 341.5495339" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.74423483, 20.16942737, 35.03833338, 64.78855642, 124.2782975, 243.2356681, 481.1227542", \
            "12.88560373, 20.18195018, 35.04876471, 64.78877793, 124.2788288, 243.2369442, 481.1227167", \
            "14.08966281, 20.93506716, 35.24914732, 64.7911476, 124.2778464, 243.2368599, 481.1229099", \
            "18.02217903, 24.19044649, 37.43712619, 65.58217299, 124.2800317, 243.2363695, 481.1231808", \
            "26.15481564, 32.88441082, 44.85477931, 70.70576458, 126.3561958, 243.23987, 481.1232978", \
            "39.47488825, 48.34873269, 62.53279552, 86.46569926, 137.3907357, 247.9550388, 481.1595025", \
            "60.98564918, 73.54383633, 92.6222936, 121.8862783, 169.8351638, 270.8382057, 491.1669567" \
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
            "14.24593847, 20.58554328, 33.01878904, 57.68947364, 106.9046347, 205.2628299, 401.9410029", \
            "15.67673767, 22.08377867, 34.59515351, 59.32889117, 108.5836188, 206.9642226, 403.654203", \
            "18.8516519, 25.26833191, 37.84877751, 62.6668796, 111.9869664, 210.4084671, 407.121109", \
            "25.62152628, 31.96155336, 44.53102302, 69.41368958, 118.8182435, 217.3043877, 414.0572076", \
            "37.05473656, 45.35131833, 58.25882604, 83.10410099, 132.5600335, 231.1243403, 427.9386335", \
            "54.32796156, 66.50900681, 84.4515598, 110.8940762, 160.2717273, 258.8607285, 455.7385162", \
            "80.31545894, 98.40787509, 124.9042822, 162.4644863, 216.1824887, 314.6192469, 511.4662306" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.70024039, 31.97822303, 56.5383418, 105.66302, 203.9150909, 400.4189321, 793.4278486", \
            "19.69646428, 31.98348014, 56.53982309, 105.6641279, 203.916335, 400.4195651, 793.4281199", \
            "20.05666302, 31.98476253, 56.53982396, 105.6629374, 203.9155863, 400.419739, 793.4281749", \
            "23.00607357, 33.85580795, 57.06830468, 105.6652441, 203.9160948, 400.4191668, 793.4277445", \
            "31.5004494, 40.85087458, 61.83568835, 107.511006, 203.9151164, 400.4195913, 793.4279237", \
            "45.89740844, 57.6672049, 76.83534574, 118.0291921, 208.5191358, 400.5012204, 793.4281241", \
            "68.66821308, 84.86033471, 109.6483523, 148.9312752, 230.5402003, 410.6134585, 793.730135" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.330870661, 13.11401285, 20.54069926, 35.28975972, 64.72447916, 123.5582705, 241.2070812", \
            "10.76370877, 14.59725581, 22.06757625, 36.84831069, 66.3027639, 125.1470215, 242.8012264", \
            "13.73912498, 17.60766357, 25.13115999, 39.96324929, 69.45180908, 128.315617, 245.9803143", \
            "18.76946782, 23.61567645, 31.29959623, 46.19462149, 75.73579178, 134.6340741, 252.3185181", \
            "25.58704433, 32.64841302, 43.06887957, 58.69600317, 88.31345706, 147.2672169, 264.9862314", \
            "34.262453, 44.78098894, 60.09778644, 81.84942567, 113.4904969, 172.5447712, 290.3224597", \
            "43.95974851, 59.77792468, 82.70657127, 114.8130312, 159.3447886, 223.0825087, 341.007594" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.46833513, 18.89250843, 33.7528898, 63.48193869, 122.9443353, 241.8679921, 479.7190126", \
            "11.48082494, 18.89363362, 33.7599234, 63.48544292, 122.9460363, 241.8685197, 479.7172025", \
            "12.76852398, 19.55846163, 33.88871748, 63.48349874, 122.9457071, 241.8686389, 479.717045", \
            "16.99027196, 22.89948, 36.02367149, 64.17682466, 122.9441324, 241.8686602, 479.7169269", \
            "25.07448924, 31.86051278, 43.55034926, 69.25222043, 124.9095785, 241.8675619, 479.7175129", \
            "38.132679, 47.14825113, 61.40400283, 85.12310448, 135.889668, 246.4644504, 479.7401018", \
            "58.99237582, 71.87845229, 91.1971521, 120.6181873, 168.4302614, 269.2887531, 489.6320448" \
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
      capacitance : 0.4587357548;
      rise_capacitance : 0.4587268162;
      fall_capacitance : 0.4587357548;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("44.75, 44.4375, 44.3125, 46.1875, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("32.71083862, 33.42904005, 36.62222404, 48.25, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5311763935;
      rise_capacitance : 0.5311763935;
      fall_capacitance : 0.5281864997;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.18725087, 11.43921286, 8.81726971, 4.983448901, 0.5238501621, -3.463209506, -5.431796684", \
            "14.36789868, 12.66777251, 10.01865712, 6.275647262, 1.754857357, -2.284348543, -4.283713492", \
            "16.45454617, 14.75390257, 12.11190344, 8.365552277, 3.82956325, -0.298057715, -2.476742761", \
            "20.38846833, 18.75807018, 15.905, 11.93921614, 7.269558802, 2.901076726, 0.4350047403", \
            "25.81392188, 24.19507446, 21.16666178, 16.72387065, 11.73340018, 7.161130856, 4.625855276", \
            "32.6548524, 30.99162188, 27.82761935, 22.83204446, 17.06860559, 11.88249988, 9.065242978", \
            "39.54233417, 37.76047224, 34.29953031, 28.7860036, 22.00096974, 15.6453657, 11.83847588" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.669101089, 1.336576212, -1.502304779, -7.473887962, -16.84844277, -29.46353167, -44.13835521", \
            "4.256662563, 2.883742729, 0.1216088132, -5.593937152, -14.8457498, -27.27142185, -41.97416848", \
            "7.426874822, 5.953559633, 3.232600643, -2.301838533, -11.34646706, -23.65709686, -38.21804161", \
            "13.78719625, 12.26313068, 9.364385647, 3.905, -4.986283078, -17.27819322, -31.8059877", \
            "26.48316548, 24.87560765, 21.86282503, 16.095, 7.131793714, -5.452425902, -20.76735968", \
            "48.12376466, 46.47766459, 43.20984143, 37.03954864, 27.71036887, 14.9119169, -1.51317081", \
            "83.02443059, 81.30958315, 77.94265151, 71.49773701, 61.62751144, 48.42224735, 31.50418924" \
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
            "-4.235486501, -3.095, -1.193290065, 1.274649868, 4.252457802, 7.44997334, 8.684310551", \
            "-5.405, -4.405, -2.551183953, 0, 3.095, 6.273657534, 7.595", \
            "-7.496105671, -6.44596017, -4.653723812, -2, 1.169601133, 4.442436266, 5.905", \
            "-10.48854197, -9.353684604, -7.560073289, -5, -1.763034887, 1.560773867, 3.095", \
            "-14.56463209, -13.3022262, -11.34277836, -8.653927737, -5.309831098, -1.921338689, -0.405", \
            "-19.1295991, -17.77518853, -15.57013496, -12.59062286, -9.084051757, -5.51186748, -3.900050634", \
            "-21.65367364, -20.3396309, -18, -14.75672991, -10.8712357, -6.905, -5.079988034" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.82891857, 14.33560021, 17.29764824, 22.89243268, 31.1764159, 42.10362466, 55.05901083", \
            "10.58754247, 12.04536289, 14.96313906, 20.68283164, 29.01509974, 40.095, 53.13795803", \
            "6.52622143, 7.874296005, 10.82831242, 16.6959268, 25.27965048, 36.59945811, 49.79087784", \
            "0.5602275582, 1.916466629, 4.827172516, 10.58133541, 19.32968978, 30.91239013, 44.37241147", \
            "-8.42750204, -7.174147905, -4.608290306, 1.096108519, 10.15997541, 22.16608901, 35.96561349", \
            "-23.63430704, -22.4596372, -20.0350668, -14.85876687, -5.495167827, 7.669876424, 22.68613586", \
            "-47.80262718, -46.57365914, -44.23998222, -39.74113788, -31.59457876, -18.11573321, -0.5218781335" \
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
            "61.72058901, 68.24416275, 79.08398642, 97.29429878, 130.4955673, 195.5336195, 325.0736151", \
            "63.21547672, 69.73801685, 80.57719792, 98.78780115, 131.9890524, 197.0265616, 326.5661111", \
            "66.20408681, 72.7263755, 83.56595592, 101.7769816, 134.977342, 200.0147675, 329.5544485", \
            "71.8683189, 78.39133446, 89.23102406, 107.4416926, 140.641593, 205.6784333, 335.2179716", \
            "80.63296081, 87.15807247, 97.99921377, 116.2102561, 149.4082579, 214.4443728, 343.9844901", \
            "92.363748, 98.89158032, 109.7280443, 127.93809, 161.1350818, 226.1703123, 355.7106401", \
            "106.7828168, 113.3153904, 124.1583645, 142.374721, 175.5709678, 240.6018434, 370.1432074" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.28920808, 31.70095498, 48.35683758, 80.47972238, 145.5594123, 278.0026924, 546.5022167", \
            "22.30065569, 31.70869563, 48.36023627, 80.48400358, 145.5608565, 278.0040922, 546.5024503", \
            "22.31217689, 31.71489752, 48.36592625, 80.48315759, 145.5609048, 278.0039595, 546.5019917", \
            "22.30134933, 31.70866004, 48.3618412, 80.48319701, 145.5614269, 278.0045234, 546.5023391", \
            "22.31191523, 31.72207886, 48.37020818, 80.48631497, 145.5633386, 278.0049237, 546.502293", \
            "22.32771287, 31.72029392, 48.36675479, 80.48138992, 145.5584521, 278.0045115, 546.5029083", \
            "22.34141, 31.74273332, 48.39112747, 80.5025441, 145.5751404, 278.0066785, 546.4983084" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "57.81197327, 64.25423244, 73.97893575, 87.76972666, 110.022489, 150.4662381, 229.3362299", \
            "59.33286699, 65.77626275, 75.49898107, 89.29167769, 111.5460894, 151.9886687, 230.8584457", \
            "62.37548015, 68.8176525, 78.54093475, 92.33497385, 114.5899322, 155.032502, 233.9025217", \
            "68.20929469, 74.654317, 84.38179361, 98.17756337, 120.4340898, 160.8777025, 239.7476515", \
            "77.17367995, 83.61742358, 93.3465515, 107.147427, 129.4075398, 169.8528452, 248.7235106", \
            "89.33278085, 95.78315287, 105.5310421, 119.3454931, 141.6120932, 182.0603609, 260.9316376", \
            "104.4176727, 110.8511397, 120.5871721, 134.4062534, 156.6841811, 197.1409939, 276.0209444" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.33095283, 30.15516507, 40.6077823, 59.20433487, 95.58884543, 171.1483746, 327.7557056", \
            "23.35902929, 30.17688827, 40.6212644, 59.20760761, 95.59492108, 171.1506817, 327.7556795", \
            "23.36809587, 30.17692771, 40.63174027, 59.2175248, 95.59827038, 171.1533736, 327.7562161", \
            "23.41097246, 30.23018869, 40.65539174, 59.23112889, 95.60648915, 171.1532888, 327.757599", \
            "23.4426646, 30.26074826, 40.68281992, 59.24667314, 95.61251098, 171.1555092, 327.7581998", \
            "23.54061019, 30.37545127, 40.7734437, 59.31793078, 95.65470869, 171.1728354, 327.764467", \
            "23.572066, 30.3955848, 40.79331504, 59.32805659, 95.66008409, 171.1875277, 327.7774132" \
          );
        }
      }
    }
  }
}

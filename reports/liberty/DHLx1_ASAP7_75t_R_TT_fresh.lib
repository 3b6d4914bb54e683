/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DHLx1_ASAP7_75t_R_TT_fresh) {
  comment : "mural: cell=DHLx1_ASAP7_75t_R corner=TT scenario=fresh dvth_mv=0";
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
  lu_table_template (delay_template_7x7_803b9606) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.4685954726;
      rise_capacitance : 0.4685740062;
      fall_capacitance : 0.4685954726;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("23.125, 24.0625, 27.25, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5444296399;
      rise_capacitance : 0.5409777472;
      fall_capacitance : 0.5444296399;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.1875, -1, -4.085708423, -10, -19.34608563, -31.77522264, -47.33109798", \
            "1.0625, -0.1875, -2.875, -8.725702334, -18, -30.48233216, -46.1112684", \
            "3.314710067, 1.886678518, -1, -6.765805384, -16, -28.60131154, -44.65020783", \
            "7.905, 6.329160276, 3.217390016, -2.769712411, -12.4043949, -25.53367886, -42.4387088", \
            "15.38599806, 13.79207619, 10.53632155, 4.216520832, -6, -20.10457407, -38.14134677", \
            "26.31571553, 24.75064481, 21.39204143, 14.87421184, 4.350630955, -10.64437184, -30.27014438", \
            "40.75391689, 39.14808918, 35.85560448, 29.3146985, 18.77535727, 3.710163956, -16.88515477" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.5625, 12.4375, 11, 9.610098245, 10.65964212, 14.49103575, 23.82732047", \
            "14.6875, 13.625, 12.125, 10.63506266, 11.57965177, 15.11374668, 23.91253237", \
            "16.8125, 15.6875, 14.1875, 12.39878842, 12.86829655, 15.73404936, 23.15721752", \
            "21.0625, 19.9375, 18.125, 15.8125, 15.00248848, 16.28756737, 21.04341013", \
            "28.0625, 26.8125, 24.75, 21.875, 18.67132484, 17.71619859, 18.98792701", \
            "38.4375, 37.0625, 34.625, 31.125, 26.75, 21.81320507, 19.38354696", \
            "53.25, 51.8125, 49, 44.875, 39.6875, 33.5, 26" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3, 4.447987047, 7.5625, 13.5625, 22.8184826, 35.3125, 51.75", \
            "1.8125, 3.25, 6.3125, 12.25, 21.5, 34, 50.5", \
            "-0.25, 1.19177065, 4.25, 10.125, 19.39727659, 32.0625, 48.6875", \
            "-4.375, -2.8125, 0.25, 6.416201747, 15.9375, 28.92629096, 46", \
            "-11, -9.4375, -6.253966908, 0.125, 10.25, 24, 41.90680309", \
            "-20.50346112, -18.9375, -15.6850646, -9.311418505, 1, 15.69619313, 35", \
            "-33.07792664, -31.5, -28.30560026, -21.875, -11.68576116, 3, 23.39456303" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.134126452, -7.18168971, -5.875, -3.75, -0.5564779154, 4.125, 10.70534708", \
            "-9.236994616, -8.387730529, -7, -5, -1.75, 2.916618927, 9.570430063", \
            "-11.4375, -10.5, -9, -6.9375, -3.875, 0.7667728737, 7.468532615", \
            "-15.5, -14.4328747, -12.6875, -10.33499993, -7.169008779, -2.587890533, 3.925846675", \
            "-21.26960494, -20.05090612, -18, -15.24606642, -11.65553514, -7.060321451, -0.875", \
            "-29.375, -28.11641572, -25.75, -22.48010623, -18.29776528, -13, -6.30254921", \
            "-40.82490447, -39.5, -36.97864313, -33.36104469, -28.67568975, -22.75, -15.37124131" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 46.08;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.95142301, 40.70454139, 47.33477879, 59.45612778, 82.97865305, 129.769279, 223.2109748", \
            "38.43164038, 42.18446276, 48.81116844, 60.93231824, 84.45432564, 131.2449366, 224.6855446", \
            "41.46332564, 45.21459919, 51.84223125, 63.9610053, 87.4830763, 134.2731186, 227.7141652", \
            "47.1075386, 50.86329266, 57.49132904, 69.61000018, 93.12934157, 139.9188756, 233.3598336", \
            "55.5254458, 59.28310014, 65.91659801, 78.03315553, 101.5471031, 148.334988, 241.7757419", \
            "67.31612933, 71.0812797, 77.7207603, 89.83768167, 113.3443332, 160.1284241, 253.5677218", \
            "83.17881314, 86.94557476, 93.59097112, 105.7135162, 129.2221564, 176.0015346, 269.4365438" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.58807746, 18.90142732, 31.21626292, 56.08299643, 106.5103468, 208.324437, 412.875976", \
            "12.61687233, 18.9316544, 31.23131365, 56.08907927, 106.5108772, 208.324613, 412.874663", \
            "12.6220609, 18.9144001, 31.22577619, 56.08616058, 106.5120751, 208.3250658, 412.8751657", \
            "12.61394272, 18.92560096, 31.2248284, 56.08901653, 106.5109835, 208.3244188, 412.8749601", \
            "12.57674112, 18.89860438, 31.21504508, 56.08359241, 106.5136374, 208.3263046, 412.8754268", \
            "12.61046906, 18.9319304, 31.22874974, 56.08751677, 106.5110628, 208.3216304, 412.8712158", \
            "12.59742982, 18.91987488, 31.22651153, 56.09246296, 106.5173658, 208.3240743, 412.8726126" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.55885315, 38.26006149, 44.37063339, 55.00067959, 74.93381426, 114.3063955, 192.8749033", \
            "36.03699381, 39.73826634, 45.84812078, 56.47861865, 76.41080045, 115.7823849, 194.3508387", \
            "39.03598224, 42.73473982, 48.84599147, 59.47754815, 79.40984092, 118.7814988, 197.3495964", \
            "44.5807398, 48.27603469, 54.38791984, 65.02301419, 84.95797854, 124.3306008, 202.8991285", \
            "53.29800223, 57.00764348, 63.13436016, 73.78195958, 93.72543453, 133.1029936, 211.6733504", \
            "65.92813403, 69.66337357, 75.81723237, 86.49170836, 106.4595664, 145.8522915, 224.4275664", \
            "83.72754836, 87.54692711, 93.77721806, 104.5150223, 124.5156396, 163.9196267, 242.5072456" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.87212946, 16.87327782, 26.42040827, 45.38459428, 84.01983411, 162.6255326, 321.2607925", \
            "11.91556336, 16.89419555, 26.43213928, 45.39442142, 84.02301531, 162.6274718, 321.2608558", \
            "11.86963205, 16.91289132, 26.43441905, 45.39216644, 84.01776525, 162.626825, 321.2605649", \
            "11.89551805, 16.92252098, 26.44237087, 45.39518101, 84.01985562, 162.6274736, 321.2608968", \
            "12.04340207, 17.03137522, 26.51738058, 45.44307792, 84.04446273, 162.6333716, 321.2630079", \
            "12.33854607, 17.24760328, 26.70330376, 45.55942613, 84.11701183, 162.6706321, 321.2811726", \
            "13.05627314, 17.85430912, 27.18382646, 45.86107264, 84.27882791, 162.7383577, 321.3004246" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.94401605, 25.72421003, 32.38047458, 44.50262575, 68.00757338, 114.7764625, 208.2019077", \
            "23.12734562, 26.90152519, 33.558563, 45.68088641, 69.18689108, 115.955762, 209.3804459", \
            "25.26993233, 29.04093632, 35.69739343, 47.8250161, 71.33577401, 118.1079287, 211.5345208", \
            "29.32263805, 33.10769835, 39.7748376, 51.9168141, 75.4387389, 122.2206115, 215.6517386", \
            "35.98419212, 39.89656209, 46.69186286, 58.92849876, 82.48244608, 129.2810953, 222.7221388", \
            "45.79101836, 49.93588054, 56.92803284, 69.27173046, 92.92847084, 139.7927868, 233.2457059", \
            "59.19258657, 63.86594524, 71.30682193, 83.87652116, 107.558073, 154.4631686, 248.0159968" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.57332436, 18.87087899, 31.18076537, 56.06114127, 106.5011729, 208.3226628, 412.8757309", \
            "12.61305604, 18.88045453, 31.19308625, 56.06442554, 106.502931, 208.3235855, 412.8750756", \
            "12.60648357, 18.88902796, 31.19350551, 56.06284619, 106.503, 208.3237913, 412.87509", \
            "12.80842806, 19.05855389, 31.29402757, 56.11099254, 106.5177984, 208.3278006, 412.8762602", \
            "13.6231699, 19.80855521, 31.88853805, 56.51082344, 106.7338989, 208.3991269, 412.8922148", \
            "15.21947532, 21.23806356, 33.01516817, 57.30403133, 107.2026998, 208.6612163, 413.0388278", \
            "18.42664785, 24.24244281, 35.42287678, 58.8736112, 108.0733091, 209.0795425, 413.2663346" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.72384749, 29.39986199, 35.48929841, 46.10997074, 66.04328138, 105.4191277, 183.990345", \
            "26.89258346, 30.56642294, 36.65641403, 47.27889254, 67.21205518, 106.5873136, 185.1583748", \
            "29.09890518, 32.76809362, 38.85791732, 49.4841098, 69.42065103, 108.7982209, 187.3704433", \
            "33.43138223, 37.09793194, 43.19511646, 53.83186087, 73.77869999, 113.1635319, 191.7396983", \
            "40.86463163, 44.69121639, 50.94796438, 61.67675706, 81.66100627, 121.0629098, 199.6482296", \
            "51.861978, 56.00014187, 62.58399895, 73.58044949, 93.72903214, 133.2085231, 211.8044753", \
            "67.57017087, 72.25097948, 79.41393765, 90.83152525, 111.138602, 150.6651797, 229.3766947" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.78585413, 16.80873776, 26.36430436, 45.34745324, 83.99608841, 162.6136357, 321.2560361", \
            "11.81530023, 16.84004495, 26.38042017, 45.35420077, 83.9954427, 162.6152606, 321.2557086", \
            "11.81001166, 16.85158729, 26.38676117, 45.35571853, 83.99516789, 162.615007, 321.2557093", \
            "11.88689082, 16.90612873, 26.42210159, 45.3748628, 84.00372309, 162.6159379, 321.2562354", \
            "12.84581707, 17.77501204, 27.12744052, 45.84518266, 84.25947136, 162.7037592, 321.2849321", \
            "14.55586439, 19.47028793, 28.67553762, 47.07162091, 85.08196987, 163.1551784, 321.4956449", \
            "17.50175835, 22.45653459, 31.39011402, 49.16736895, 86.41762693, 163.8782201, 321.8570947" \
          );
        }
      }
    }
  }
}

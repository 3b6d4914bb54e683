/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner SS, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DFFHQNx1_ASAP7_75t_R_SS_fresh) {
  comment : "mural: cell=DFFHQNx1_ASAP7_75t_R corner=SS scenario=fresh dvth_mv=0";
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.63;
    vimin : 0;
    vimax : 0.63;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.63;
    vomin : 0;
    vomax : 0.63;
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
      capacitance : 0.442428443;
      rise_capacitance : 0.4424059474;
      fall_capacitance : 0.442428443;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("56.5, 56.65, 57.175, 60.325, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("42.65970878, 42.45492015, 42.91341656, 48.60791522, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5201324092;
      rise_capacitance : 0.5201324092;
      fall_capacitance : 0.5165595839;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.44779506, 15.66059531, 12.50184926, 7.971556929, 1.789275298, -6.308592375, -17.79919536", \
            "18.90086187, 17.11366212, 13.95491607, 9.42462374, 3.242342109, -4.855525564, -16.39612855", \
            "21.41525125, 19.5780515, 16.41930545, 11.88901312, 5.806731486, -2.374116178, -13.91471917", \
            "25.87522207, 24.13802232, 20.92927627, 16.21168643, 9.930856923, 1.650009259, -9.977709384", \
            "33.83434702, 32.09714727, 28.79624395, 23.48550529, 16.56152695, 7.998787028, -3.81082387", \
            "45.2926261, 43.65542635, 40.18310051, 34.27921302, 26.41948172, 16.81925542, 4.468317254", \
            "62.69376117, 60.96399635, 57.42024798, 51.11821167, 42.21757843, 31.21979722, 17.27482981" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.068659342, 3.341274568, 0.06633742881, -6.87525612, -19.42686092, -37.68347698, -62.70937128", \
            "6.242130187, 4.514745413, 1.239808274, -5.601785274, -18.05339008, -36.21000614, -61.28590043", \
            "8.294456603, 6.567071829, 3.29213469, -3.449458858, -15.80106366, -33.942498, -59.06839229", \
            "12.26833619, 10.54095141, 7.266014274, 0.5437732992, -11.78847893, -30.09349192, -55.52968644", \
            "20.26038384, 18.53299907, 15.12886622, 8.304693485, -4.206516947, -23.21831695, -49.96667115", \
            "31.90315627, 30.1757715, 26.64297138, 19.54356138, 6.857113685, -12.65416882, -41.11091231", \
            "47.29165347, 45.56426869, 41.90280131, 34.58591296, 21.64666999, 1.836172297, -27.76085706" \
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
            "-5.816806594, -4.629303743, -2.401794717, 1.012668154, 5.925368623, 13.11798502, 23.64579222", \
            "-7.24015658, -6.052653729, -3.825144703, -0.4106818322, 4.502018637, 11.69463503, 22.27244224", \
            "-9.690908514, -8.503405662, -6.382737643, -2.968274772, 2.044425698, 9.237042092, 19.8648493", \
            "-13.84692549, -12.65942263, -10.43875461, -6.924291744, -1.911591274, 5.38102512, 16.00883232", \
            "-20.0082075, -18.62570465, -16.21003663, -12.50057375, -7.387873285, -0.2878671669, 10.25877676", \
            "-28.74710328, -27.36460043, -24.75821048, -20.6293914, -15.09733472, -7.528293354, 2.918350577", \
            "-41.45025655, -40.0677537, -37.3706418, -32.99065364, -27.10742787, -19.13721742, -7.950004423" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.88601167, 19.38743673, 22.48528686, 28.704114, 39.62376284, 55.33923339, 77.57727416", \
            "16.30750641, 17.80893147, 20.8567816, 27.07560874, 38.09525758, 53.91072812, 76.24876889", \
            "13.84240574, 15.3438308, 18.39168093, 24.66050807, 35.83015691, 51.79562745, 74.28366822", \
            "11.20736755, 12.70879261, 15.70664274, 21.97546988, 33.21534119, 49.2510342, 71.85929744", \
            "8.988565985, 10.38999105, 13.43784118, 19.70666832, 31.22502521, 47.43920381, 70.11768952", \
            "6.981001059, 8.282426123, 10.97892301, 17.44275015, 29.75645279, 47.04944018, 70.46093882", \
            "4.884672766, 5.864372935, 8.239144926, 14.24461122, 27.61065691, 46.89279754, 72.48844941" \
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
            "73.32909948, 81.43258278, 94.62436328, 116.6488409, 156.2688212, 233.4044953, 386.9667572", \
            "74.88161607, 82.98460567, 96.17579193, 118.2017264, 157.8206752, 234.9554166, 388.5180534", \
            "78.05625271, 86.15938584, 99.35022236, 121.3759306, 160.9948843, 238.1297254, 391.6924392", \
            "84.45131432, 92.55519557, 105.7458489, 127.7715134, 167.3899606, 244.5243406, 398.0872772", \
            "95.91517316, 104.0217215, 117.2132464, 139.2383622, 178.8563812, 255.9907256, 409.5540788", \
            "113.3405989, 121.4525732, 134.6474424, 156.6752506, 196.2929495, 273.4278969, 426.9931816", \
            "138.6740602, 146.796672, 159.9938305, 182.0279714, 221.6420894, 298.777351, 452.3446158" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.4714873, 40.91134536, 61.36313646, 100.9663995, 181.5237734, 346.0987401, 680.0292882", \
            "29.49087126, 40.911906, 61.36834786, 100.9691833, 181.5259311, 346.0963356, 680.0277111", \
            "29.49150783, 40.91184119, 61.36696079, 100.9699351, 181.5259577, 346.0964881, 680.027742", \
            "29.48986391, 40.91637372, 61.36483503, 100.9711975, 181.525876, 346.0967383, 680.0277656", \
            "29.49429083, 40.92465304, 61.370648, 100.9730848, 181.5286384, 346.0975819, 680.0277102", \
            "29.50395074, 40.93664908, 61.38844059, 100.9943302, 181.5404164, 346.1032998, 680.0287769", \
            "29.5587218, 40.97661322, 61.43242892, 101.0166126, 181.5547098, 346.106527, 680.0239645" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.74412442, 83.72027461, 97.75775136, 118.1189436, 151.5961694, 213.3372685, 334.4684829", \
            "76.31845038, 85.29520553, 99.33138142, 119.6945998, 153.1707187, 214.9107607, 336.042165", \
            "79.5123291, 88.48839801, 102.5244023, 122.8880122, 156.364407, 218.1045247, 339.2359875", \
            "85.94482214, 94.9215395, 108.9589525, 129.3251832, 162.8029742, 224.5435215, 345.6750846", \
            "97.44830115, 106.4235387, 120.464496, 140.8355426, 174.3176793, 236.0601721, 357.1925163", \
            "115.0053461, 123.96487, 137.9988951, 158.3767214, 191.865736, 253.6129862, 374.747798", \
            "140.6036416, 149.5393719, 163.5695458, 183.9600581, 217.4724155, 279.2354471, 400.3751191" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.66900676, 42.72963327, 58.48592705, 86.83584516, 142.6786728, 258.3468335, 497.1532605", \
            "32.67480043, 42.73654701, 58.49493729, 86.83859368, 142.6803359, 258.3472764, 497.150066", \
            "32.67968433, 42.74048211, 58.49698967, 86.84078962, 142.6812611, 258.3474932, 497.1503121", \
            "32.71075811, 42.76774096, 58.51676571, 86.8549483, 142.6879768, 258.3497389, 497.1510876", \
            "32.76929057, 42.82532345, 58.55803748, 86.88306391, 142.7033531, 258.3536844, 497.1521808", \
            "32.80813011, 42.8698856, 58.60269907, 86.90222722, 142.7098523, 258.3577892, 497.1534138", \
            "32.86083337, 42.93400188, 58.66322089, 86.96958428, 142.7616091, 258.390368, 497.1753037" \
          );
        }
      }
    }
  }
}

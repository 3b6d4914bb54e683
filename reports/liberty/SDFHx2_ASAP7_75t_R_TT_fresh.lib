/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_SDFHx2_ASAP7_75t_R_TT_fresh) {
  comment : "mural: cell=SDFHx2_ASAP7_75t_R corner=TT scenario=fresh dvth_mv=0";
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
  lu_table_template (delay_template_7x7_53d8ebfe) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (SDFHx2_ASAP7_75t_R) {
    area : 0.37908;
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
      next_state : "(!D * !SE) + (!D * !SI) + (SE * !SI)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.4594446253;
      rise_capacitance : 0.4594334966;
      fall_capacitance : 0.4594446253;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("49.5, 49.575, 50.025, 52.35, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("33.61980166, 33.46659921, 34.35148211, 41.04163351, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5121215076;
      rise_capacitance : 0.5121215076;
      fall_capacitance : 0.5086729045;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "21.8945527, 20.25418524, 17.27345033, 13.49286697, 9.491796483, 4.926231392, -1.018022489", \
            "23.04766897, 21.36729314, 18.35654149, 14.59598324, 10.59548238, 5.931635031, -0.02674497065", \
            "25.2489015, 23.56852568, 20.55777402, 16.79721578, 12.6789214, 7.928067095, 1.881747522", \
            "29.49470744, 27.86433161, 24.85357996, 21.00160968, 16.56303608, 11.59190256, 5.306623268", \
            "37.36674561, 35.73636979, 32.82561813, 28.55530178, 23.51140134, 17.88494098, 11.1522978", \
            "48.99497616, 47.46460033, 44.39539883, 39.8067364, 34.05978444, 27.46052427, 19.75508129", \
            "66.12455202, 64.5095194, 61.33534921, 56.34696713, 49.89696364, 42.36537414, 33.49909835" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.67578194, 14.00838887, 10.55550121, 4.065378942, -6.016318019, -19.89458967, -37.56943601", \
            "16.92939, 15.31199693, 11.85910927, 5.368987002, -4.71270996, -18.54098161, -36.21582795", \
            "19.23160612, 17.56421305, 14.11132539, 7.62120312, -2.360493841, -16.13876549, -33.81361183", \
            "23.27812485, 21.56073178, 18.10784413, 11.61772185, 1.636024893, -12.09224676, -29.85711399", \
            "30.42342528, 28.75603221, 25.30314456, 18.76302229, 8.731325325, -5.145203624, -23.69864647", \
            "41.12157855, 39.45418548, 36.00129782, 29.56117555, 19.443099, 5.038254098, -14.5128277", \
            "55.67231651, 54.10492345, 50.65203579, 44.21191352, 34.271085, 19.73859584, -0.8101249222" \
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
            "-12.13664371, -10.98451569, -9.336027354, -7.291889185, -4.552101179, -0.6346380197, 4.555500293", \
            "-13.27735278, -12.09303787, -10.48056132, -8.371666766, -5.616213845, -1.814202553, 3.375044109", \
            "-15.35877093, -14.17445602, -12.56197946, -10.35308491, -7.59763199, -3.695620699, 1.552948964", \
            "-19.60851376, -18.47419885, -16.61328612, -14.20439157, -11.14893865, -7.020252877, -1.645008736", \
            "-26.58876716, -25.35445225, -23.26000168, -20.51756929, -16.9758312, -12.55537899, -6.858460375", \
            "-36.89356546, -35.55925055, -33.23126214, -30.00078464, -25.92100145, -20.77096907, -14.44447029", \
            "-51.11044936, -49.79877597, -47.42022262, -43.86864182, -39.36775532, -33.69661963, -26.65401754" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.278329699, 4.789754847, 7.942997605, 13.85566696, 22.32276292, 33.81299873, 48.79043489", \
            "1.918905206, 3.430330354, 6.49908829, 12.31142885, 20.77852481, 32.26876063, 47.34619678", \
            "-0.3565676747, 1.060529837, 4.034960136, 9.752973063, 18.13401369, 29.62424951, 44.70168566", \
            "-4.005413874, -2.588316362, 0.2823388956, 5.796576781, 14.1951036, 25.63533942, 40.71277557", \
            "-8.836129733, -7.448957039, -4.727527509, 0.7682818095, 9.16680863, 20.60704445, 35.6844806", \
            "-14.40424624, -13.11707354, -10.51536189, -5.171940637, 3.207488178, 14.93982778, 29.96124738", \
            "-18.79264191, -17.57630973, -15.24253739, -10.64458376, -2.722584299, 9.009755299, 24.32539905" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      capacitance : 1.05327785;
      rise_capacitance : 1.05327785;
      fall_capacitance : 1.048663714;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.60443869, 25.9034563, 22.50149152, 15.97289404, 5.935636432, 0.7566424266, -5.745089371", \
            "28.98438202, 27.33339964, 23.88143486, 17.40283737, 7.365579767, 1.643527828, -4.85820397", \
            "31.9224762, 30.37149381, 26.86952904, 20.34093155, 10.30367395, 3.20719246, -3.392610344", \
            "37.92133843, 36.29571688, 32.84375211, 26.31515462, 16.27789701, 5.87762674, -0.8187624629", \
            "47.40723418, 45.78161263, 42.32964785, 35.80105037, 25.71379276, 11.83534852, 3.137042253", \
            "60.80613178, 59.13051023, 55.67854546, 49.14994797, 39.16269036, 25.1974225, 8.799743946", \
            "78.99238221, 77.36676067, 73.91479589, 67.3861984, 57.27910582, 43.21787583, 24.98377649" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.22141167, 35.58570751, 32.61429917, 28.67689501, 24.3529338, 19.38991755, 13.09336392", \
            "38.65312057, 37.0174164, 34.04600807, 30.10860391, 25.7346427, 20.77162645, 14.47507282", \
            "41.61153837, 39.9758342, 37.00442587, 33.0670217, 28.74306049, 23.73004424, 17.43349062", \
            "47.61388167, 45.9781775, 43.00676917, 39.069365, 34.74540379, 29.78238754, 23.40796252", \
            "57.60429309, 55.96858892, 52.99718059, 49.15977642, 44.73581521, 39.77279896, 33.29837394", \
            "72.02581615, 70.34011198, 67.36870365, 63.48129948, 59.10733827, 54.04432202, 47.56989701", \
            "91.88113422, 90.24543005, 87.27402172, 83.29353757, 78.80306378, 73.65188456, 67.09488476" \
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
            "-8.787620323, -7.347546908, -4.267986123, 1.566962703, 9.97028445, 21.41510261, 36.23111408", \
            "-10.07660448, -8.753464558, -5.673903773, 0.1610450534, 8.5643668, 20.00918496, 34.82519643", \
            "-11.66577674, -10.4661157, -8.6480917, -2.813142873, 5.590178873, 17.03499704, 31.8510085", \
            "-14.43200053, -13.31157738, -11.56209511, -8.87770704, -0.4743852935, 10.97043287, 25.78644433", \
            "-18.93761783, -17.76719468, -15.77971914, -13.12443461, -9.690026335, 1.434406667, 16.25041813", \
            "-25.82775642, -24.55733326, -22.38186444, -19.32998615, -15.49898412, -10.47400035, 3.01056978", \
            "-35.10241628, -33.83199313, -31.46853103, -28.21117194, -23.97968911, -18.65422454, -11.94004619" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.373330891, 8.896232352, 11.82002793, 17.56079231, 25.86124008, 37.19672728, 52.08548531", \
            "5.460055482, 6.982956942, 10.00675252, 15.7475169, 24.14796467, 35.48345187, 50.4722099", \
            "2.88009053, 4.262530114, 7.245863813, 12.9866282, 21.33707596, 32.77256316, 47.76132119", \
            "-0.6665639624, 0.7158756216, 3.599209321, 9.239973705, 17.65451104, 29.18999824, 44.17875627", \
            "-5.384907997, -4.002468413, -1.219134714, 4.42162967, 13.1551619, 24.8406491, 40.07786204", \
            "-11.27494157, -9.992501989, -7.30916829, -1.867865792, 7.030156815, 19.5344397, 35.38454136", \
            "-17.88990154, -16.70746196, -14.36971995, -9.528285233, -1.145047533, 11.73384601, 28.75035401" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      capacitance : 0.5477593842;
      rise_capacitance : 0.5477593842;
      fall_capacitance : 0.5429018905;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.31707294, 16.68983839, 13.82194469, 10.3593662, 6.302102922, 1.312815052, -5.324273662", \
            "19.47165739, 17.79442284, 14.92652914, 11.46395065, 7.406687376, 2.417399506, -4.219689208", \
            "21.4808263, 19.85359175, 17.03569805, 13.47311956, 9.415856284, 4.326568414, -2.3105203", \
            "25.63957527, 24.01234073, 21.19444702, 17.45534598, 13.07688053, 7.78271965, 0.9938184166", \
            "32.89570969, 31.36847515, 28.41192114, 24.17155823, 19.10287951, 13.36814772, 6.138675584", \
            "43.38297802, 41.85574347, 38.76405276, 34.12242798, 28.34449894, 21.58596361, 13.55595771", \
            "58.45063738, 56.830825, 53.60399757, 48.56111092, 41.97393156, 34.40614591, 25.19800117" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.44756473, 12.80964738, 9.376889539, 2.863307976, -7.272607918, -21.19882243, -38.82033557", \
            "15.68018159, 14.04226424, 10.60950639, 4.095924832, -5.939991062, -19.86620558, -37.48771872", \
            "18.04965429, 16.41173693, 12.97897909, 6.465397528, -3.470518366, -17.34673288, -35.04569484", \
            "22.49437654, 20.85645919, 17.42370134, 11.01011978, 1.036652782, -12.73956173, -30.82153801", \
            "31.05903945, 29.4211221, 25.93836425, 19.47478269, 9.501315694, -4.628962629, -23.70542961", \
            "43.53864302, 41.90072567, 38.46796782, 31.92645272, 21.86379491, 7.330226473, -12.84073121", \
            "60.73959347, 59.10167612, 55.76891827, 49.3510525, 39.20538119, 24.53848354, 3.480416115" \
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
            "-8.753837427, -7.619642513, -5.891871276, -3.570523717, -0.355599835, 4.14790037, 10.0349769", \
            "-9.704371743, -8.570176829, -6.936856176, -4.615508617, -1.300584735, 3.20291547, 9.189991997", \
            "-11.71635105, -10.58215614, -8.848835487, -6.427487928, -3.112564046, 1.490936159, 7.578012687", \
            "-15.49761912, -14.36342421, -12.47872829, -9.806005464, -6.391081582, -1.574585321, 4.712491206", \
            "-21.25317594, -19.92398103, -17.78790985, -14.76381176, -10.92964188, -5.973740873, 0.3591511218", \
            "-29.45665832, -28.1274634, -25.68732693, -22.25916355, -17.97092838, -12.47754863, -5.679364654", \
            "-40.8630092, -39.43381428, -36.88840694, -33.24562084, -28.6670928, -22.78342017, -15.49494331" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.929945864, 7.38024693, 10.45865645, 16.40860619, 24.79499145, 36.25167475, 51.23720324", \
            "4.327637155, 5.777938221, 8.956347739, 14.7629068, 23.19929205, 34.65597536, 49.74150385", \
            "2.023019738, 3.390559313, 6.405031075, 12.21159013, 20.64797539, 32.20465869, 47.19018719", \
            "-1.380014418, -0.01247484268, 3.001996919, 8.708555978, 17.19494123, 28.75162454, 43.83715303", \
            "-5.881465313, -4.513925737, -1.714927886, 4.19552267, 12.9154972, 24.82527503, 40.01080353", \
            "-11.48133295, -10.21379337, -7.590183987, -1.906019654, 7.206374141, 19.70357123, 35.46889625", \
            "-17.39327805, -16.17573847, -13.72751756, -8.987582308, -0.6066549744, 12.29923655, 29.21973873" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      max_capacitance : 92.16;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "57.11739326, 63.01317807, 72.21328446, 86.87538928, 112.0679935, 159.576786, 253.3409036", \
            "58.59097317, 64.48609089, 73.68623638, 88.34962841, 113.5411047, 161.0497148, 254.8124378", \
            "61.60239902, 67.49776977, 76.6979984, 91.36147481, 116.5533801, 164.0609891, 257.8241192", \
            "67.31269012, 73.20841783, 82.40889324, 97.07241392, 122.2636376, 169.7718148, 263.5348247", \
            "76.24053635, 82.1384937, 91.34039302, 106.0041406, 131.1961587, 178.7044753, 272.4679289", \
            "88.88681567, 94.78664966, 103.9881333, 118.6488862, 143.8409384, 191.3500191, 285.1146696", \
            "106.4349067, 112.3387872, 121.5427415, 136.2119245, 161.4058046, 208.9151237, 302.6791689" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.07410654, 29.63190039, 42.6195116, 66.92750692, 115.6524049, 215.2813503, 418.3905911", \
            "22.09395561, 29.64161479, 42.63176367, 66.93079823, 115.6552504, 215.2826459, 418.3880523", \
            "22.10627894, 29.64279992, 42.63430854, 66.92891799, 115.6567194, 215.2829787, 418.3873957", \
            "22.0980517, 29.6431149, 42.63272881, 66.93039697, 115.6562369, 215.2829616, 418.3880114", \
            "22.11245414, 29.65233093, 42.64096401, 66.9337235, 115.6611788, 215.2847495, 418.3881078", \
            "22.1115294, 29.6688384, 42.64414476, 66.9438538, 115.6609401, 215.2868753, 418.388695", \
            "22.13628054, 29.68339373, 42.6710706, 66.96794945, 115.6784474, 215.2924374, 418.3880455" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "61.03846464, 67.36881488, 77.11593392, 91.35689579, 114.3776142, 155.6156716, 235.0884339", \
            "62.53052605, 68.86139652, 78.60689091, 92.85012944, 115.8728124, 157.1101781, 236.5819215", \
            "65.58471446, 71.91553011, 81.66026866, 95.90451247, 118.9275182, 160.165113, 239.6367872", \
            "71.42732834, 77.75598646, 87.50235906, 101.7462949, 124.7707599, 166.0087268, 245.4808013", \
            "80.546097, 86.87121771, 96.61508072, 110.8603223, 133.8872136, 175.1269171, 254.5995448", \
            "93.51860283, 99.84553047, 109.5951654, 123.8444688, 146.8762388, 188.1193376, 267.5924538", \
            "111.5728167, 117.8846501, 127.6214002, 141.8715139, 164.9110445, 206.1613587, 285.6428518" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.59478891, 31.36719408, 42.1516962, 61.55314385, 99.28576458, 176.4160762, 335.1987694", \
            "24.62060085, 31.384834, 42.16170492, 61.56246643, 99.294732, 176.420594, 335.1994131", \
            "24.61156594, 31.39544864, 42.1710684, 61.55987216, 99.29342073, 176.4211218, 335.1999053", \
            "24.64177776, 31.39796083, 42.16847563, 61.57155572, 99.29888067, 176.4224085, 335.1996417", \
            "24.64022542, 31.40175782, 42.18125866, 61.57782595, 99.30142831, 176.4230392, 335.2000516", \
            "24.69027808, 31.4654874, 42.23666278, 61.62249569, 99.33005838, 176.4346684, 335.2037332", \
            "24.65794019, 31.44697587, 42.23982986, 61.6332779, 99.34255407, 176.4482451, 335.2157494" \
          );
        }
      }
    }
  }
}

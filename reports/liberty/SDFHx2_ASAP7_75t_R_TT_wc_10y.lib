/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_10y */
/* NBTI, each pMOS by its own stress (run/stress/SDFHx2_ASAP7_75t_R_TT.tsv): fully stressed 143.939865 mV; dVth per pMOS (mV): M17=128.4 M18=128.4 M19=115.2 M20=128.3 M21=128.3 M22=122.5 M23=115.2 M24=115.1 M25=128.3 M26=128.3 M27=115.1 M28=114.4 M29=128.3 M30=128.4 M31=128.3 M32=128.4 M33=128.4 */
library (mural_SDFHx2_ASAP7_75t_R_TT_wc_10y) {
  comment : "mural: cell=SDFHx2_ASAP7_75t_R corner=TT scenario=wc_10y dvth_mv=143.939865 dvth_max_mv=128.414491";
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
      capacitance : 0.4439014125;
      rise_capacitance : 0.4439004914;
      fall_capacitance : 0.4439014125;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("68.25, 67.725, 66.825, 66, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("48.66868495, 48.78709621, 50.14826149, 59.04658448, 82.9, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.4774929045;
      rise_capacitance : 0.4774929045;
      fall_capacitance : 0.4740320918;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.10950818, 24.40155134, 21.37522791, 17.03053788, 11.95299007, 7.531164907, 6.786390402", \
            "27.2777104, 25.61975356, 22.51535482, 18.1706648, 13.19311699, 8.771291822, 7.935732132", \
            "29.48004944, 27.87209259, 24.71769386, 20.42300383, 15.39545602, 10.89717036, 9.979777605", \
            "33.74589506, 32.10732842, 29.00292968, 24.62104302, 19.51505327, 14.86091508, 13.54600563", \
            "41.53207885, 39.89351221, 36.78911348, 32.07512572, 26.55734771, 21.39142127, 19.56472356", \
            "51.19375749, 49.55519084, 46.45079211, 41.50470325, 35.35676333, 29.56067499, 27.26097834", \
            "62.92776781, 61.28920117, 58.07803956, 52.81046855, 46.03236672, 39.11607633, 35.64359251" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "21.82901744, 20.18235748, 16.98403757, 10.86183661, 1.195025082, -12.1574088, -27.65282931", \
            "23.59130613, 21.94464617, 18.74632626, 12.6241253, 2.957313773, -10.20004295, -25.69546346", \
            "27.21883247, 25.62217251, 22.4238526, 16.20915438, 6.642342854, -6.249610713, -21.56640353", \
            "34.44387565, 32.81855069, 29.62023077, 23.31902219, 13.77683801, 1.250287603, -13.85601292", \
            "48.0421287, 46.41680373, 43.31848382, 36.93076485, 27.33858067, 14.97308778, 0.07727954612", \
            "74.40324604, 72.77792107, 69.51758651, 63.04335717, 53.22965704, 40.45670144, 25.38119697", \
            "120.959908, 119.2477652, 115.8556943, 109.1916567, 98.84161706, 85.48232193, 69.50962063" \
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
            "-11.78229247, -10.55364932, -8.792838082, -6.499858747, -3.879711318, -1.678865048, -2.208033111", \
            "-12.8906544, -11.66201125, -9.983099401, -7.690120065, -4.969972636, -2.669126367, -3.19829443", \
            "-15.01237826, -13.78373511, -12.10482326, -9.911843924, -7.091696494, -4.590850225, -4.90240512", \
            "-19.19290928, -17.91426613, -16.0435475, -13.75056817, -10.91052276, -8.176291031, -8.05533583", \
            "-25.5803715, -24.25172835, -22.06532315, -19.40665724, -16.37138562, -13.48128128, -13.20445347", \
            "-34.07976491, -32.70112176, -30.19902999, -27.04040998, -23.40518426, -20.00134122, -19.3107747", \
            "-42.68608951, -41.25744636, -38.60786356, -34.94928946, -30.71410963, -26.51531249, -25.12979188" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.214130888, 2.673727854, 5.687921787, 11.9688022, 21.51636909, 33.57441328, 47.22409991", \
            "-0.4668834304, 0.7957601478, 3.664119595, 9.631957367, 19.05119331, 31.20923749, 44.95892413", \
            "-4.128912067, -2.766268489, -0.1919950996, 5.31034437, 14.43529895, 26.59334313, 40.52845983", \
            "-11.47793481, -10.01529123, -7.421796854, -2.284955687, 6.215899578, 18.19717494, 32.21692849", \
            "-24.55976888, -23.17180699, -20.56344148, -15.67757129, -7.710613074, 3.817076033, 17.67906605", \
            "-46.97306356, -45.58510167, -42.97673616, -38.19086597, -30.46376066, -19.44761662, -5.819661007", \
            "-83.98749745, -82.64953556, -80.28886664, -75.7584368, -68.55157797, -57.99862382, -43.98592702" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      capacitance : 1.013155048;
      rise_capacitance : 1.013155048;
      fall_capacitance : 1.008548507;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "35.63735377, 33.97668627, 30.78186688, 24.64082751, 15.01898133, 3.488234292, 2.695235329", \
            "37.09911093, 35.53844343, 32.34362404, 26.15258467, 16.53073849, 4.523565194, 3.636191958", \
            "40.11762526, 38.55695775, 35.36213836, 29.17109899, 19.54925281, 6.257871083, 5.172046174", \
            "46.15246131, 44.5917938, 41.39697442, 35.20593504, 25.58408886, 12.39270714, 7.859711111", \
            "56.15219481, 54.5915273, 51.39670791, 45.20566854, 35.58382236, 22.44244063, 11.91568687", \
            "69.78172953, 68.14230271, 64.94748332, 58.70644395, 49.18459777, 36.31511021, 20.83704136", \
            "86.91052235, 85.32109554, 82.12627615, 75.83523678, 66.25298311, 53.42308805, 38.05788346" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "50.15156801, 48.445877, 45.41560648, 40.86544782, 35.5565126, 30.90551861, 29.92592628", \
            "51.90083951, 50.1951485, 47.08492824, 42.63476958, 37.32583436, 32.58984361, 31.61025128", \
            "55.69938249, 53.99369148, 50.88347123, 46.43331256, 41.12437735, 36.28838659, 35.30879427", \
            "63.66257544, 62.00688444, 58.89666418, 54.44650552, 49.1375703, 44.30157955, 43.24059864", \
            "80.13536361, 78.4796726, 75.36945234, 70.91929368, 65.61035846, 60.72436771, 59.52453276", \
            "111.0372789, 109.3815879, 106.2713676, 101.8212089, 96.61227373, 91.72628298, 90.23227609", \
            "162.1656324, 160.4599414, 157.3997212, 152.8995625, 147.6906273, 142.8546365, 141.1664577" \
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
            "-9.334177115, -8.114865563, -6.218441922, -0.8445821941, 8.578664365, 20.54105153, 34.1385922", \
            "-10.33164197, -9.112330416, -7.215906774, -2.377760512, 7.045486048, 19.05787321, 32.65541388", \
            "-11.93157167, -10.71226012, -8.936785221, -5.444117147, 3.979129412, 15.94151658, 29.63905724", \
            "-14.77680163, -13.55749008, -11.78201518, -9.301072402, -2.468291332, 9.594095835, 23.2416365", \
            "-19.06391436, -17.79460281, -15.74722278, -13.18253088, -10.01935897, -0.9762308891, 12.77130977", \
            "-24.79290987, -23.42359831, -21.08121828, -18.11011475, -14.70047123, -11.23766314, -1.668201931", \
            "-29.58346797, -28.16415642, -25.72912742, -22.41371537, -18.48139999, -14.59592004, -13.18184662" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8.176188262, 9.620864117, 12.51021583, 18.49940342, 27.26406741, 38.5992078, 51.71506722", \
            "4.820740863, 6.365416718, 9.524444681, 15.61363227, 24.72065807, 36.3213193, 49.59281616", \
            "0.5134870791, 1.868765797, 4.838396622, 10.69755552, 19.83057316, 31.65298605, 45.24623457", \
            "-6.43446286, -5.079184142, -2.50078892, 2.865494968, 11.6365053, 23.5170437, 37.26841773", \
            "-18.75190117, -17.34662245, -14.69193422, -9.682014356, -1.267368047, 10.49596935, 24.43553209", \
            "-39.12149389, -37.76621517, -35.16152694, -30.4079711, -22.34968881, -10.48635142, 4.061323449", \
            "-71.91689146, -70.61161274, -68.26536697, -63.86817515, -56.39236087, -45.17776803, -29.74331052" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      capacitance : 0.5131909406;
      rise_capacitance : 0.5131909406;
      fall_capacitance : 0.5083384397;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.45607885, 20.7774979, 17.712952, 13.48368948, 8.412194858, 4.111145798, 3.078322856", \
            "23.65930149, 21.98072054, 18.91617464, 14.73691212, 9.665417498, 5.364368438, 4.231545497", \
            "25.86074677, 24.18216582, 21.11761992, 16.9383574, 11.96686278, 7.49135034, 6.271198835", \
            "30.03692987, 28.40834892, 25.34380303, 21.07780634, 16.01064176, 11.22142283, 9.625324884", \
            "37.53284051, 35.83505537, 32.67050947, 28.02635454, 22.49812215, 17.31483594, 15.11319845", \
            "46.14339773, 44.54561259, 41.37325657, 36.44645002, 30.21039854, 24.31929325, 21.7087802", \
            "56.0571939, 54.45940876, 51.15865943, 45.79336684, 38.84949629, 31.93160863, 28.16227307" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "21.30327574, 19.65086833, 16.4410535, 10.30591267, 0.5704733476, -12.91509904, -28.47572665", \
            "22.76798104, 21.16557363, 17.9557588, 11.82061797, 2.085178646, -11.22817466, -26.73880227", \
            "26.24357059, 24.59116318, 21.38134836, 15.15253247, 5.517093149, -7.541970613, -22.95259822", \
            "33.25239528, 31.69998787, 28.44017304, 22.13066602, 12.5952267, -0.1095475153, -15.47017513", \
            "47.03526509, 45.40585406, 42.24603924, 35.95584109, 26.39139711, 13.86115354, -1.399474072", \
            "74.93099541, 73.25158438, 69.91986779, 63.4189874, 53.45001713, 40.53383644, 24.83607991", \
            "122.779181, 121.0497699, 117.6180533, 110.9671729, 100.4951312, 86.75027958, 70.03482773" \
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
            "-8.905, -7.718373415, -5.864864101, -3.24019849, -0.2393765803, 2.57215457, 2.843675615", \
            "-9.983950614, -8.797324028, -7.043814715, -4.419149103, -1.318327194, 1.593203956, 1.864725001", \
            "-12.04685184, -10.86022526, -9.106715942, -6.482050331, -3.281228421, -0.1696972713, 0.3207541452", \
            "-15.86534593, -14.67871934, -12.72562581, -10.1009602, -6.800138293, -3.388607143, -2.498155727", \
            "-21.23443287, -19.86587542, -17.66319768, -14.75768467, -11.16186276, -7.67471445, -6.550945557", \
            "-27.76619251, -26.29763505, -23.7953731, -20.41691598, -16.44814997, -12.5227326, -10.96069464", \
            "-32.91921659, -31.45065914, -28.74881297, -24.90059797, -20.50888786, -15.98894175, -13.93237506" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.865225947, 5.482317017, 8.811499158, 15.37904874, 24.86771103, 36.77352242, 50.29558172", \
            "1.816149052, 3.258929906, 6.471103668, 12.84875475, 22.38741704, 34.47762732, 48.09968662", \
            "-1.675322762, -0.3734727595, 2.440384501, 8.419719081, 17.69167643, 29.91995702, 43.68008663", \
            "-8.585660261, -7.267895674, -4.649488035, 0.7129509481, 9.601187627, 21.68079736, 35.74513247", \
            "-21.31397785, -19.99621326, -17.32780563, -12.30013417, -3.79561816, 8.207729496, 22.42129487", \
            "-42.54990484, -41.13214025, -38.53904202, -33.69478243, -25.57398708, -13.5469015, 1.14569903", \
            "-76.72104095, -75.35327637, -72.86017813, -68.32574616, -60.92130568, -49.80420636, -34.25878185" \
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
            "80.92108536, 89.4348804, 103.2328409, 125.8534033, 166.5993704, 245.7152412, 402.8480479", \
            "82.42641657, 90.93972858, 104.7373331, 127.3588342, 168.1039661, 247.2192347, 404.3519389", \
            "85.41405489, 93.92746664, 107.7247811, 130.3466109, 171.0914807, 250.2067178, 407.3393601", \
            "91.14496918, 99.65849119, 113.4560298, 136.0780695, 176.8226613, 255.9373378, 413.069827", \
            "100.18066, 108.6949252, 122.4929571, 145.1150997, 185.8585902, 264.9725962, 422.1053941", \
            "112.2509028, 120.7659338, 134.5646678, 157.1876678, 197.9301924, 277.0435085, 434.1767834", \
            "126.8978974, 135.4145062, 149.213335, 171.8383904, 212.5770609, 291.6878505, 448.8217137" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.15369483, 40.72169501, 60.78513749, 99.03058887, 176.0797551, 332.795078, 650.6086863", \
            "29.1755984, 40.73407324, 60.79106497, 99.03629174, 176.0821306, 332.796384, 650.6100263", \
            "29.16422735, 40.72518584, 60.78891022, 99.03457926, 176.0824355, 332.7961885, 650.6095601", \
            "29.17526337, 40.73327152, 60.78948246, 99.03550556, 176.0823546, 332.7965936, 650.6100023", \
            "29.17837356, 40.7354712, 60.79147149, 99.036129, 176.0833088, 332.7970596, 650.6100893", \
            "29.1771358, 40.73234274, 60.79354192, 99.03805044, 176.0854972, 332.798127, 650.6103927", \
            "29.18278746, 40.74066045, 60.80052123, 99.03837797, 176.0876523, 332.7947947, 650.6050528" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "82.24335051, 90.67984392, 102.6677621, 118.7910647, 143.491192, 185.9652791, 265.9174632", \
            "83.77905182, 92.21405157, 104.2012434, 120.3260342, 145.0269546, 187.5014418, 267.4528055", \
            "86.86089855, 95.2957281, 107.2827984, 123.4076872, 148.1089465, 190.5837219, 270.535142", \
            "92.86759205, 101.3028796, 113.2903287, 129.4169709, 154.1189485, 196.5939202, 276.5456735", \
            "102.190669, 110.6240781, 122.6116896, 138.7406333, 163.4453546, 205.9218982, 285.8739072", \
            "114.7761391, 123.2047261, 135.1901111, 151.3230139, 176.0307212, 218.5087607, 298.4614749", \
            "129.9664599, 138.4052931, 150.407976, 166.5598458, 191.2832938, 233.7739611, 313.7288142" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "34.13875409, 41.7825545, 52.68018553, 71.64082429, 108.0719921, 183.2962282, 339.9783958", \
            "34.14353623, 41.792041, 52.68867748, 71.64643819, 108.0742027, 183.2990889, 339.979905", \
            "34.15930037, 41.8017735, 52.68591874, 71.64928909, 108.0780816, 183.3005568, 339.9803796", \
            "34.18551101, 41.80990055, 52.70678039, 71.65143793, 108.0807131, 183.2994389, 339.9795746", \
            "34.21000423, 41.84200535, 52.71878251, 71.66581893, 108.0854615, 183.3030787, 339.9811857", \
            "34.26092722, 41.87712982, 52.75909859, 71.67636824, 108.0891191, 183.3035331, 339.9802966", \
            "34.29859279, 41.95202331, 52.8481905, 71.76700042, 108.1629951, 183.3508646, 340.0085062" \
          );
        }
      }
    }
  }
}

/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_10y */
/* NBTI, each pMOS by its own stress (run/stress/DHLx1_ASAP7_75t_R_TT.tsv): fully stressed 143.939865 mV; dVth per pMOS (mV): M10=128.3 M11=114.7 M12=113.9 M13=127.9 M14=128.6 M15=128.6 M8=128.4 M9=128.4 */
library (mural_DHLx1_ASAP7_75t_R_TT_wc_10y) {
  comment : "mural: cell=DHLx1_ASAP7_75t_R corner=TT scenario=wc_10y dvth_mv=143.939865 dvth_max_mv=128.622537";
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
      capacitance : 0.4530497116;
      rise_capacitance : 0.4530399837;
      fall_capacitance : 0.4530497116;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("30.8125, 31.25, 33.0625, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5130992375;
      rise_capacitance : 0.5096232221;
      fall_capacitance : 0.5130992375;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.25, -4.6875, -7.8125, -14.1875, -32.625, -60.56551838, -103.905", \
            "-2.5, -4, -7.1875, -12.875, -31.25, -58.93370542, -102.1322921", \
            "-1.155561095, -2.8125, -6.125, -12.1875, -29.1875, -57.13316123, -100.4145738", \
            "2.640371743, 0.7558814908, -3.170184365, -10.5, -25.6875, -54.86132391, -99.7097316", \
            "9.842197384, 7.81, 3.628039638, -4.727829935, -21, -50.19293156, -97.26877484", \
            "20.58620883, 18.51672185, 14.14625418, 5.423819528, -11.54106393, -42.0842189, -91.235994", \
            "33.67684517, 31.62314208, 27.30898885, 18.33838703, 0.8053766782, -30.86797935, -82.11258714" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "21.625, 20, 17.25, 13.4375, 12.50694635, 13.60774, 16.095", \
            "23.4375, 21.8125, 19.0625, 15.25, 14.23148966, 15.28095144, 17.33909876", \
            "26.8125, 25.25, 22.5, 18.625, 16.96226848, 17.32329304, 18.26881657", \
            "33.625, 32.0625, 29.3125, 25.0625, 21.6249228, 19.79411922, 17.49196342", \
            "47.5, 45.9375, 43.0625, 38.125, 31.16125466, 24.87470485, 16", \
            "73.625, 71.9375, 68.75, 63, 53.25, 39.92951328, 22.54735015", \
            "118.125, 116.375, 112.75, 106.125, 94.875, 77, 48.70194487" \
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
            "7.816474125, 9.625, 13.625, 21.91008053, 38.3125, 67.3125, 113.6913191", \
            "6.3125, 8.25, 12.19152509, 20.42907988, 36.75, 65.83624376, 112.4107852", \
            "4.5625, 6.3125, 10.25, 18.3125, 34.5, 63.5, 110.3125", \
            "1.25, 3, 6.91067135, 14.93890257, 31.0625, 59.93751569, 107.125", \
            "-5.051148156, -3.081714649, 1, 9.25, 25.625, 54.94000532, 102.6959082", \
            "-14.20178993, -12.21270787, -7.9375, 0.5625, 17.4332076, 47.625, 96.5625", \
            "-24.54262921, -22.4919866, -18.25045815, -9.561120528, 7.630680826, 38.69555642, 89.125" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-12.6875, -11.19876645, -8.875, -4.189029064, 6.0625, 23.59627881, 53.3623773", \
            "-14.56554075, -13.07554038, -10.75, -6.239401413, 3.810308491, 21.52522727, 51.49888046", \
            "-18.1858228, -16.65510755, -14.35266872, -9.875, -0.25, 17.53779289, 47.8125", \
            "-25.19882218, -23.66354966, -21.06395433, -16.40689911, -7.284956352, 10, 40.5", \
            "-39.09124182, -37.5, -34.48637529, -29.09654425, -19.75, -3.089213281, 26.82736826", \
            "-63.06836272, -61.375, -58.05264388, -52, -41.65937437, -24.76521134, 4.433468046", \
            "-103.2089323, -101.5, -97.875, -91.17371533, -79.68512269, -61.20259523, -30.875" \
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
            "49.60121794, 55.50086748, 66.27183083, 86.32078163, 125.7623041, 204.355802, 361.3265098", \
            "51.11121759, 57.00900898, 67.77801566, 87.82666828, 127.2684184, 205.8616177, 362.832325", \
            "54.13178581, 60.02903047, 70.79999954, 90.84773083, 130.2885121, 208.8817093, 365.8526515", \
            "59.8798307, 65.77883062, 76.54969082, 96.59564906, 136.03262, 214.6240844, 371.595201", \
            "68.54418964, 74.44763732, 85.22667737, 105.2722729, 144.7025257, 223.2899875, 380.2604513", \
            "80.03742741, 85.94666839, 96.73092625, 116.7715274, 156.1952018, 234.7754942, 391.7431585", \
            "93.60633683, 99.5239976, 110.3219552, 130.3757811, 169.7954484, 248.3623495, 405.3243415" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.98125692, 27.99662746, 47.48328248, 86.65817355, 165.6435344, 324.7131487, 643.7167631", \
            "18.01027173, 28.00169047, 47.48852341, 86.66027281, 165.6460958, 324.7136102, 643.7172768", \
            "17.99637966, 27.99920655, 47.48615645, 86.65806681, 165.6459951, 324.7141133, 643.7170066", \
            "18.00771946, 28.00034751, 47.48654672, 86.65999032, 165.6464952, 324.7136365, 643.7172979", \
            "17.98675892, 28.00276193, 47.4821047, 86.65755656, 165.6464275, 324.7143728, 643.7168725", \
            "18.02015121, 28.01585337, 47.48044246, 86.65120797, 165.6381917, 324.7098336, 643.7179288", \
            "18.022403, 28.02136037, 47.49439892, 86.6549614, 165.639853, 324.7084363, 643.7125689" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.22208166, 49.44528679, 56.08832735, 67.084967, 87.18701806, 126.5810285, 205.1565978", \
            "46.74922653, 50.97072866, 57.61513829, 68.61189333, 88.71381706, 128.1073634, 206.6821884", \
            "49.76109224, 53.98459977, 60.6275827, 71.62515432, 91.72749232, 131.120671, 209.6958339", \
            "55.32489925, 59.54542043, 66.18909398, 77.18867453, 97.2921609, 136.685742, 215.2607705", \
            "63.87990671, 68.09958023, 74.74733725, 85.75220371, 105.8593805, 145.2542502, 223.8297253", \
            "75.53522789, 79.78072471, 86.45214782, 97.47722639, 117.6036612, 157.0044266, 235.5807061", \
            "89.98330388, 94.28968261, 101.000496, 112.0578896, 132.1994786, 171.6073034, 250.1916628" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.12552267, 19.23785831, 28.71201647, 47.32191093, 85.31477486, 163.4055428, 321.7169031", \
            "14.15510111, 19.27095143, 28.72568976, 47.3273273, 85.32145728, 163.4069025, 321.716245", \
            "14.17588851, 19.2783033, 28.73432245, 47.33140951, 85.32107133, 163.4078313, 321.7167535", \
            "14.17863567, 19.28469494, 28.7358013, 47.33050891, 85.32138918, 163.4078782, 321.7166854", \
            "14.19587505, 19.30874462, 28.75914147, 47.34217069, 85.31930314, 163.4086914, 321.7180446", \
            "14.43087028, 19.50729829, 28.8960941, 47.44305731, 85.37961882, 163.440521, 321.7312491", \
            "14.93422472, 19.91189816, 29.19724442, 47.61025435, 85.45850423, 163.4823393, 321.7477422" \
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
            "28.08992408, 34.02991742, 44.84297322, 64.90448482, 104.3173233, 182.8657021, 339.7996371", \
            "29.28469255, 35.22298087, 46.03544026, 66.09899473, 105.512585, 184.0609241, 340.9944509", \
            "31.40430308, 37.33379554, 48.14782615, 68.22066402, 107.6429999, 186.1960479, 343.1318665", \
            "35.45246626, 41.38256346, 52.20875095, 72.30367716, 111.7486272, 190.3167467, 347.2606626", \
            "42.25945658, 48.30191501, 59.23023902, 79.37378792, 118.8601627, 197.4585118, 354.4207158", \
            "51.77941189, 57.95677504, 69.01982691, 89.33095951, 128.9665746, 207.6051278, 364.5920837", \
            "62.7280822, 69.21155523, 80.5127896, 100.8642801, 140.524741, 219.3938984, 376.4136953" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.94457641, 27.94812283, 47.43487532, 86.62867216, 165.6317302, 324.7120071, 643.7163134", \
            "17.96806014, 27.96147758, 47.4426693, 86.63257833, 165.6329603, 324.7117308, 643.7169318", \
            "17.97634543, 27.96508597, 47.44775252, 86.63224751, 165.6327414, 324.7118344, 643.7169406", \
            "18.04594348, 28.03805642, 47.48865263, 86.65321811, 165.6413703, 324.7181874, 643.719378", \
            "18.69955475, 28.61571519, 47.93086425, 86.92815795, 165.7464741, 324.7504331, 643.732737", \
            "19.72765867, 29.564252, 48.76513353, 87.58584949, 166.212125, 325.0300753, 643.7986083", \
            "21.91450816, 31.4596214, 50.17193691, 88.50381483, 166.8237146, 325.4118629, 644.1847434" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.11667427, 41.31872259, 47.94797385, 58.94505876, 79.05432933, 118.4566513, 197.0380232", \
            "39.00484429, 43.20650249, 49.83870862, 60.83626033, 80.94578774, 120.3472306, 198.9277446", \
            "42.58858533, 46.7897703, 53.42130535, 64.42044839, 84.53045144, 123.9315784, 202.5124063", \
            "49.61520853, 53.81081217, 60.44371495, 71.44580284, 91.55885276, 130.9626191, 209.5439253", \
            "63.70518832, 67.89997413, 74.53869285, 85.55079454, 105.6727675, 145.082337, 223.6671357", \
            "90.4214945, 94.84150562, 101.66901, 112.7780104, 132.9317224, 172.3511088, 250.9414459", \
            "136.1371779, 141.255996, 148.7858679, 160.4398437, 180.8479013, 220.3326142, 298.9093582" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.14659301, 19.25662845, 28.71764401, 47.31270164, 85.30118065, 163.3956492, 321.7131773", \
            "14.16678144, 19.27339935, 28.72642271, 47.31879208, 85.30360968, 163.3968712, 321.7133722", \
            "14.20147034, 19.29217387, 28.74409168, 47.32411489, 85.30430782, 163.3973507, 321.7134586", \
            "14.17535122, 19.30058933, 28.74215359, 47.32242697, 85.30663535, 163.3959142, 321.7129989", \
            "14.24028355, 19.34216481, 28.76787233, 47.33262192, 85.30144065, 163.3962368, 321.7133417", \
            "15.62110445, 20.56158108, 29.71145663, 47.93671307, 85.59907496, 163.4948275, 321.7424052", \
            "19.07873382, 24.03557053, 32.87510731, 50.42918671, 87.18738374, 164.2740077, 322.0297435" \
          );
        }
      }
    }
  }
}

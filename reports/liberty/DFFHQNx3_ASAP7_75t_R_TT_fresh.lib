/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DFFHQNx3_ASAP7_75t_R_TT_fresh) {
  comment : "mural: cell=DFFHQNx3_ASAP7_75t_R corner=TT scenario=fresh dvth_mv=0";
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
  cell (DFFHQNx3_ASAP7_75t_R) {
    area : 0.32076;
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
      capacitance : 0.4697437195;
      rise_capacitance : 0.4697338608;
      fall_capacitance : 0.4697437195;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("64.8125, 64.875, 65.3125, 67.25, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("26.66142954, 26.93647661, 28.86551711, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5535203489;
      rise_capacitance : 0.5535203489;
      fall_capacitance : 0.5505190262;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.293654299, 8, 6, 3.113329272, -0.7218090051, -5.777363529, -12.655", \
            "10.4872938, 9.143958768, 7.168882489, 4.380788712, 0.5424283829, -4.547993562, -11.5", \
            "12.55305573, 11.30222842, 9.259936491, 6.382548173, 2.556421472, -2.634988831, -9.599514436", \
            "16.38262163, 15.04108136, 12.70491998, 9.612467607, 5.636909547, 0.4334080544, -6.5", \
            "21.86557339, 20.44344878, 17.84507801, 14.33802841, 10, 4.623285545, -2.381448665", \
            "29.77877572, 28.29896791, 25.41220819, 21.30386889, 16.23665422, 10.26750667, 2.905", \
            "40.74185738, 39.19009823, 36.05816867, 31.52679075, 25.7766936, 18.88502367, 10.595" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.408251632, 0.9357168771, -2.131719669, -8.353842057, -17.87229843, -30.58361514, -47.30517394", \
            "3.526234796, 2.039813236, -1.002994419, -7.158677146, -16.5501539, -29.28025705, -46", \
            "5.70580294, 4.153795363, 1.137857356, -4.88228665, -14.26846967, -27.11186699, -43.905", \
            "10.04330726, 8.487056799, 5.393639197, -0.6464271823, -10.10977314, -23.41541609, -40.68373374", \
            "17.35689231, 15.81, 12.5147411, 6.417138708, -3.280592444, -17.15870572, -35.68787353", \
            "27.91713204, 26.25725156, 22.911304, 16.60706971, 6.858088848, -7.385780083, -27.30494312", \
            "42.70774397, 41.02462359, 37.61101977, 31.15615672, 21.22004842, 6.753767069, -14.06235009" \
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
            "-3.788344742, -2.704466575, -0.905, 1.595, 5, 9.689114236, 15.905", \
            "-4.905, -3.905, -2.19, 0.3820221541, 3.81, 8.595, 14.75", \
            "-6.905, -5.928742389, -4.19, -1.626712592, 1.905, 6.630086278, 13", \
            "-9.922120992, -8.824136009, -7, -4.436387751, -1, 3.721614741, 10", \
            "-14.10432001, -12.88286214, -10.82753574, -8.095, -4.5, 0.19, 6.25", \
            "-19.69433023, -18.39469851, -16.19, -13.12041844, -9.262833797, -4.335311185, 1.845", \
            "-27.13016088, -25.89687692, -23.57211134, -20.39618284, -16.41948356, -11.12220026, -4.595" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.64832881, 13.11849615, 16.095, 21.7888482, 30, 41.26601635, 56.17465009", \
            "10.12819374, 11.61079763, 14.63845627, 20.31876996, 28.57669653, 40, 55", \
            "8.095, 9.518771232, 12.56375832, 18.34367812, 26.69567659, 38.21287491, 53.27046439", \
            "5.670048098, 7.112064707, 10.23259446, 16.095, 24.56754188, 36.095, 51.22219788", \
            "2.526793677, 3.864810117, 6.964585771, 13.2063105, 22.19321629, 34.11434568, 49.318431", \
            "-2.284728123, -0.9697889438, 1.943999577, 8.689271953, 18.74267254, 31.8283181, 47.905", \
            "-8.910049528, -7.727326374, -5.073539371, 1.444259525, 12.56931623, 27.54920401, 45.4314145" \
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
            "62.55280145, 67.5730932, 75.37523879, 87.52872296, 106.7207331, 140.193858, 203.6808246", \
            "64.02443054, 69.04436331, 76.84694286, 88.99996261, 108.1924396, 141.6648122, 205.1505573", \
            "67.04077265, 72.06061072, 79.86269361, 92.0157831, 111.2084622, 144.6811433, 208.1663379", \
            "72.71668075, 77.73673665, 85.53934805, 97.69273653, 116.885302, 150.3577651, 213.8435303", \
            "81.53586041, 86.55688982, 94.36027118, 106.5143091, 125.7072555, 159.1799717, 222.6658828", \
            "94.03363996, 99.05633208, 106.8583863, 119.0106068, 138.2029393, 171.6763696, 235.1632742", \
            "111.3963077, 116.4217969, 124.2263665, 136.3826338, 155.5771732, 189.0516424, 252.5376175" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.19474671, 30.01237779, 39.92343038, 57.0219892, 89.56848495, 155.1775532, 289.5722995", \
            "24.20209674, 30.02028124, 39.93969688, 57.03251575, 89.57218621, 155.1804694, 289.5732529", \
            "24.21163049, 30.01591014, 39.93435412, 57.02743189, 89.57404566, 155.181804, 289.5730654", \
            "24.20342009, 30.01751751, 39.94052257, 57.03253587, 89.57360457, 155.1817254, 289.5736045", \
            "24.22380848, 30.02655367, 39.94305069, 57.03415971, 89.57932744, 155.1852643, 289.5744487", \
            "24.23942458, 30.05201908, 39.95082258, 57.04231464, 89.58148421, 155.1849965, 289.5761075", \
            "24.27218011, 30.07249421, 39.96824749, 57.05499055, 89.59735805, 155.1962821, 289.5775661" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "70.00657616, 75.28032033, 83.62591439, 96.05016453, 114.4515283, 144.785823, 199.585944", \
            "71.49974669, 76.77339315, 85.11789784, 97.54257408, 115.9446267, 146.2787474, 201.0757795", \
            "74.55964847, 79.83249343, 88.17743124, 100.6016362, 119.0044501, 149.338279, 204.1358049", \
            "80.39342468, 85.6650179, 94.00849743, 106.4340894, 124.8369843, 155.1717731, 209.9695311", \
            "89.37757943, 94.64812731, 102.9892162, 115.4139061, 133.8178592, 164.1540739, 218.9524374", \
            "102.120184, 107.3986556, 115.7356431, 128.1581416, 146.5640494, 176.9017497, 231.7018091", \
            "119.7110538, 124.9834094, 133.3202513, 145.7466237, 164.1575674, 194.5022781, 249.3133984" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "28.43195667, 33.66296676, 42.10043104, 55.99225072, 81.62130652, 131.9396305, 235.2761854", \
            "28.44426522, 33.67545176, 42.10171348, 56.00500026, 81.6259397, 131.9444554, 235.275394", \
            "28.45215808, 33.68019574, 42.11246375, 56.00182813, 81.62662527, 131.9422696, 235.2753658", \
            "28.45838931, 33.67969022, 42.11403909, 56.01096295, 81.62765968, 131.9459598, 235.2756035", \
            "28.4566496, 33.67945049, 42.11506334, 56.01529123, 81.63099911, 131.9475931, 235.2760681", \
            "28.51258198, 33.73763439, 42.16453101, 56.05209351, 81.65727407, 131.9574761, 235.2815855", \
            "28.48530542, 33.72784895, 42.17660184, 56.07040283, 81.68976025, 131.983488, 235.3019115" \
          );
        }
      }
    }
  }
}

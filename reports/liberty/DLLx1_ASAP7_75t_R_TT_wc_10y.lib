/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_10y */
/* NBTI, each pMOS by its own stress (run/stress/DLLx1_ASAP7_75t_R_TT.tsv): fully stressed 143.939865 mV; dVth per pMOS (mV): M10=128.2 M11=114.5 M12=114.7 M13=128.2 M14=128.3 M15=128.3 M8=128.4 M9=128.4 */
library (mural_DLLx1_ASAP7_75t_R_TT_wc_10y) {
  comment : "mural: cell=DLLx1_ASAP7_75t_R corner=TT scenario=wc_10y dvth_mv=143.939865 dvth_max_mv=128.380212";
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
  cell (DLLx1_ASAP7_75t_R) {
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
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.4549149836;
      rise_capacitance : 0.45491119;
      fall_capacitance : 0.4549149836;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("36.9375, 37.5, 39.75, 52.24419347, 84.18563743, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5192477898;
      rise_capacitance : 0.5157084892;
      fall_capacitance : 0.5192477898;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.0625, 12.0625, 11.25, 10.1875, 10.29539873, 16.095, 34.76282132", \
            "14.0625, 13.0625, 12.1875, 11.5, 11.58468823, 17.04922634, 35.07454251", \
            "15.875, 14.875, 13.8125, 13.125, 13.6124883, 18.59693163, 35.31462369", \
            "19.625, 18.5625, 17.1875, 16.25, 16.65274037, 20.46510993, 34.32477364", \
            "25.75, 24.5625, 22.89947897, 21.25, 20.84774165, 23.27941602, 33.52279742", \
            "34.5775, 33.20969329, 31.09145002, 28.63497822, 26.74103547, 27.5853242, 34.91794733", \
            "44.24840777, 42.905, 40.4062492, 37.13540725, 33.81, 32.42606926, 37.23362782" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.875, 10.3125, 7.5, 2.4375, -5.6875, -16.90996392, -27.31788446", \
            "13.6875, 12.0625, 9.25, 4.125, -3.6875, -14.75, -25.01324452", \
            "17.125, 15.5, 12.625, 7.4375, -0.125, -10.8977972, -21.15870011", \
            "24, 22.375, 19.4375, 14.25, 6.6875, -3.625, -14.37746629", \
            "38.1875, 36.5625, 33.5625, 28.125, 20.5, 10.4375, -1.197302158", \
            "65.875, 64.3125, 61.1875, 55.375, 47.1875, 36.6875, 24.6875", \
            "112.9375, 111.375, 108.1875, 102.25, 93.625, 82.3125, 69.625" \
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
            "-8.25, -7.4375, -6.25, -4.5, -2.55505729, -1.5, -4.146274395", \
            "-9.5, -8.6875, -7.56663159, -5.805130111, -3.875, -2.75, -5.375", \
            "-11.625, -10.75, -9.6875, -8.085072128, -6, -4.75, -7.332374643", \
            "-15.4375, -14.4375, -13.09698792, -11.59250674, -9.685498182, -8.240439322, -10.46773107", \
            "-21.14422011, -20, -18.30025374, -16.42172602, -14.5, -13.2282798, -15.36758627", \
            "-28.58126108, -27.32269252, -25.31482771, -22.8036144, -20.30095716, -18.75, -20.9375", \
            "-35.66838604, -34.3360207, -32.08088948, -29.08059433, -25.875, -23.4375, -24.97639528" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.75, -3.375, -0.875, 4.335391573, 12.41321389, 22.69238787, 34.3125", \
            "-6.579736177, -5.131078434, -2.666273859, 2.409011633, 10.25, 20.40137087, 31.56583199", \
            "-10.20450611, -8.6875, -6.094631963, -1.189486159, 6.33227555, 16.5, 27.43414176", \
            "-17.3065502, -15.8125, -13.15509901, -8.2349539, -0.8083514917, 9.25, 20.40761702", \
            "-32, -30.4375, -27.5, -22.35156966, -14.875, -4.75, 6.794530818", \
            "-58.25178544, -56.75, -53.6875, -48.13964242, -40.29008415, -30, -17.9375", \
            "-102.4445262, -100.8862917, -97.81126651, -92.08185599, -83.75, -72.9375, -60.51274628" \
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
        timing_type : falling_edge;
        cell_rise (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "42.78218336, 48.82076518, 59.73131039, 79.81333851, 119.1693102, 197.5859465, 354.2600393", \
            "44.65180358, 50.68912749, 61.5996905, 81.68100736, 121.0369331, 199.4531508, 356.1271299", \
            "48.64785644, 54.68443156, 65.59323313, 85.67467335, 125.0297468, 203.4460178, 360.1196855", \
            "56.92489706, 62.96027389, 73.86863989, 93.95266507, 133.3100572, 211.7263784, 368.3996483", \
            "73.38458598, 79.41236214, 90.32116693, 110.4145438, 149.7830585, 228.2042979, 384.8786658", \
            "102.97255, 109.0311014, 119.9648219, 140.0885367, 179.4891267, 257.9339328, 414.6199289", \
            "151.7516824, 157.9210242, 168.9831104, 189.1729892, 228.6204957, 307.0977718, 463.8041019" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.34549309, 28.33104672, 47.72195051, 86.7540497, 165.5417089, 324.3221058, 642.8626403", \
            "18.35539314, 28.33925041, 47.72748473, 86.75432453, 165.5425597, 324.3225656, 642.8629234", \
            "18.36280858, 28.34461338, 47.72147281, 86.75570154, 165.5419545, 324.3219626, 642.8627514", \
            "18.37053401, 28.34417334, 47.72461222, 86.75716034, 165.5422363, 324.3225777, 642.8630326", \
            "18.36789757, 28.35376115, 47.73277544, 86.75648185, 165.5420386, 324.3224468, 642.8629199", \
            "18.65976187, 28.59799514, 47.90083427, 86.84183665, 165.5601334, 324.323588, 642.8629345", \
            "19.3832473, 29.27322565, 48.4477818, 87.2121233, 165.7218891, 324.3583911, 642.8693716" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "62.11343725, 66.3097228, 72.92517649, 83.91424712, 104.0234732, 143.4262369, 222.0067318", \
            "63.96391252, 68.15958285, 74.77699308, 85.76561669, 105.8752299, 145.2771238, 223.8568691", \
            "67.92733289, 72.12312481, 78.73918695, 89.72846548, 109.8376419, 149.2395722, 227.8194325", \
            "76.18903825, 80.38666782, 87.00315775, 97.99262788, 118.1019267, 157.5033255, 236.083572", \
            "92.62005961, 96.81640727, 103.435273, 114.4244747, 134.5333226, 173.9352381, 252.5148208", \
            "121.3860738, 125.5862787, 132.2074348, 143.1977398, 163.3046165, 202.704041, 281.2826481", \
            "168.2906109, 172.4957714, 179.1207656, 190.1143048, 210.217192, 249.61221, 328.188879" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.15939333, 19.27371631, 28.74446133, 47.34431465, 85.32795834, 163.4122893, 321.7033229", \
            "14.18039037, 19.29018689, 28.75564757, 47.35175045, 85.33269027, 163.4133319, 321.7029819", \
            "14.19880372, 19.31189205, 28.76356487, 47.3504649, 85.33527823, 163.4144493, 321.7027766", \
            "14.21312779, 19.31131744, 28.77030154, 47.35513565, 85.33311917, 163.4146476, 321.7033962", \
            "14.17188859, 19.29761605, 28.75501531, 47.34953156, 85.33381783, 163.4135368, 321.7029186", \
            "14.19381597, 19.30158829, 28.75260033, 47.34526112, 85.33392735, 163.4155768, 321.7032837", \
            "14.19478714, 19.29927565, 28.75460888, 47.34512536, 85.33048941, 163.4145567, 321.6997618" \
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
            "28.13449168, 34.07618987, 44.88917023, 64.92647307, 104.2790185, 182.7015871, 339.3817851", \
            "29.35457079, 35.29446018, 46.10683936, 66.14621099, 105.499543, 183.9219641, 340.6017608", \
            "31.49909934, 37.42927695, 48.24281932, 68.29159421, 107.6537335, 186.0809438, 342.7631484", \
            "35.54172064, 41.470372, 52.29566392, 72.36659341, 111.7517511, 190.1942786, 346.8844781", \
            "42.33657344, 48.37728586, 59.30373899, 79.42313004, 118.8498895, 197.3229907, 354.03168", \
            "51.86462345, 58.03670479, 69.09606578, 89.3853921, 128.9639738, 207.477488, 364.211407", \
            "62.83891563, 69.31301831, 80.60701785, 100.9351802, 140.5395249, 219.2885844, 376.0552166" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.99050153, 27.98453508, 47.44384559, 86.57814878, 165.4598255, 324.3059845, 642.8574767", \
            "18.01144218, 27.99848842, 47.45040937, 86.58197756, 165.4613729, 324.3068638, 642.858016", \
            "18.02073714, 28.00382478, 47.45627795, 86.5819529, 165.4609655, 324.3069462, 642.858086", \
            "18.08202661, 28.06421193, 47.49666541, 86.60177523, 165.4686379, 324.3120187, 642.8607375", \
            "18.74382638, 28.64109586, 47.9376062, 86.87715415, 165.573577, 324.3444129, 642.8737172", \
            "19.75104197, 29.58450416, 48.76946919, 87.53667994, 166.0450681, 324.6290358, 642.9398389", \
            "21.94094665, 31.48071022, 50.16605237, 88.45234533, 166.6611425, 325.0170288, 643.3328063" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.20996354, 41.40995139, 48.03575665, 59.03162672, 79.14151338, 118.5422521, 197.120457", \
            "39.07719091, 43.27730448, 49.90629655, 60.90290385, 81.01294546, 120.4125847, 198.9900335", \
            "42.64081163, 46.84023061, 53.46828848, 64.4663983, 84.57705031, 123.9764019, 202.5541185", \
            "49.67046937, 53.86439811, 60.49432138, 71.49522825, 91.60914922, 131.0112003, 209.589427", \
            "63.7776197, 67.97040689, 74.60593502, 85.61734853, 105.7402674, 145.1481578, 223.7300116", \
            "90.5230458, 94.93906057, 101.7625881, 112.8702787, 133.0248632, 172.4428041, 251.0304048", \
            "136.2771737, 141.3922426, 148.9150363, 160.5670483, 180.9767052, 220.4608342, 299.0340495" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.1665306, 19.28251096, 28.74731603, 47.33921512, 85.32614644, 163.4107916, 321.7027088", \
            "14.19918418, 19.30317447, 28.75782375, 47.34667256, 85.32968565, 163.412012, 321.7030132", \
            "14.22492428, 19.3190483, 28.77021888, 47.3507312, 85.33041003, 163.4124225, 321.7029176", \
            "14.20150297, 19.31752173, 28.76531027, 47.35021903, 85.33080192, 163.4112208, 321.7026808", \
            "14.25406032, 19.3680473, 28.79386552, 47.35947237, 85.32747612, 163.4117037, 321.7032597", \
            "15.6572621, 20.59368895, 29.74232952, 47.96395379, 85.62531977, 163.5104087, 321.7326064", \
            "19.14274898, 24.06786638, 32.92206329, 50.46664806, 87.22316137, 164.2963614, 322.0231831" \
          );
        }
      }
    }
  }
}

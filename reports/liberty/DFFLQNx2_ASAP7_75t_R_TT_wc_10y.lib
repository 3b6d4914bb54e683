/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner TT, scenario wc_10y */
/* NBTI, each pMOS by its own stress (run/stress/DFFLQNx2_ASAP7_75t_R_TT.tsv): fully stressed 143.939865 mV; dVth per pMOS (mV): M13=128.4 M14=128.5 M15=128.3 M16=114.9 M17=114.5 M18=128.2 M19=128.3 M20=114.7 M21=114.7 M22=128.5 M23=128.1 M24=128.1 M25=128.1 */
library (mural_DFFLQNx2_ASAP7_75t_R_TT_wc_10y) {
  comment : "mural: cell=DFFLQNx2_ASAP7_75t_R corner=TT scenario=wc_10y dvth_mv=143.939865 dvth_max_mv=128.503607";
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
  cell (DFFLQNx2_ASAP7_75t_R) {
    area : 0.30618;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQN, IQNN) {
      clocked_on : "!CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.456988643;
      rise_capacitance : 0.4569775998;
      fall_capacitance : 0.456988643;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("25.62392675, 26.25621667, 28.87760991, 40, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("65.9375, 66.1875, 67.125, 72.625, 99.15359938, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5191578214;
      rise_capacitance : 0.5191578214;
      fall_capacitance : 0.5161679977;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.812355264, -8.820510019, -13.23256067, -22.16025611, -39.83325135, -72.21582401, -124.095", \
            "-5.418911239, -7.438803178, -11.72132228, -20.7017939, -38.30382263, -70.81156476, -122.8358078", \
            "-3.430938343, -5.455123825, -9.694525877, -18.49698263, -35.94742537, -68.36086404, -120.785922", \
            "0.095, -1.958204563, -6.211493764, -14.92499575, -32.23791042, -64.60386328, -117.5619161", \
            "5.872178305, 3.739622911, -0.5234246263, -9.241324928, -26.75565846, -59.23493419, -113.1048437", \
            "13.57405143, 11.50138981, 7.208919829, -1.664732887, -19.2775647, -52.21897279, -107.2814823", \
            "22.51210221, 20.40184498, 15.905, 6.924172636, -10.95665722, -44.24296485, -100.7126746" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.3170164, 13.76860808, 11.21397, 6.136568259, -5.202997851, -25.15648689, -59.25286137", \
            "17.18357402, 15.63291075, 13.13334055, 8.108562363, -3.121055277, -23.28471593, -57.47129967", \
            "20.73649081, 19.18964852, 16.6381812, 11.65517045, 0.9293423457, -19.47775109, -53.905", \
            "27.76167808, 26.20193815, 23.42996833, 18.24522232, 7.905, -12, -47.05681002", \
            "41.51271849, 39.86351564, 36.74159832, 31.00745798, 20.54609327, 1.166105095, -33.74342691", \
            "65.88184403, 64.095, 60.56073042, 53.96691287, 42.48975787, 22.9257786, -11.51756394", \
            "107.237598, 105.3173619, 101.3653435, 93.86004387, 80.78646802, 59.50214411, 23.8383476" \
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
            "20.095, 22, 25.89300675, 34, 50.57112602, 80.74701118, 130", \
            "18.77920555, 20.63390374, 24.586901, 32.65006397, 49.15158885, 79.43989153, 128.7692957", \
            "16.47746525, 18.36560616, 22.26086382, 30.40699537, 47.07163071, 77.53463505, 126.9539881", \
            "13.65036193, 15.51090235, 19.34199799, 27.42499732, 44.095, 74.86312136, 124.5993926", \
            "10.39195737, 12.14629997, 16, 24, 40.4727195, 71.47750194, 121.7288018", \
            "6.288694735, 8.095, 11.90676936, 19.85504277, 36.44664686, 68, 118.8531387", \
            "4.109821233, 6.028658585, 9.944943865, 17.95323759, 34.17949989, 65.80738101, 118.0192359" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.981773661, -5.655239313, -2.258269075, 4.577495441, 16.19, 35.11170688, 67.26733174", \
            "-8.83700133, -7.575840122, -4.286909769, 2.567299616, 14.29956617, 33.35543887, 65.49933839", \
            "-12.2918582, -11.05952689, -8, -1.508153902, 10.49843256, 29.78328575, 62.095", \
            "-19.25762371, -17.75629063, -14.74958349, -8.518520563, 3.150263021, 22.86352359, 55.48949694", \
            "-31.73510894, -30.17177246, -26.99763398, -20.81001029, -9.336057996, 10, 42.71313876", \
            "-52.6085854, -50.98279069, -47.59273146, -40.88479409, -29.23666733, -10.35448032, 21.45359125", \
            "-87.38953763, -85.74579186, -82.25238557, -75.21148566, -62.69024962, -43.25636748, -11.55524563" \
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
        timing_type : falling_edge;
        cell_rise (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "81.7849096, 90.43888461, 104.4321803, 127.2473627, 168.0432836, 247.1265642, 404.176022", \
            "83.69440384, 92.34726547, 106.3404878, 129.1569916, 169.9516282, 249.0345436, 406.0838786", \
            "87.6856958, 96.33860907, 110.3314128, 133.1478627, 173.9426228, 253.0255133, 410.0749541", \
            "95.92417801, 104.5774613, 118.5693539, 141.385854, 182.1811841, 261.2642223, 418.3136202", \
            "112.7048215, 121.3589607, 135.3503879, 158.1678443, 198.9642013, 278.0482708, 435.0979067", \
            "144.8776973, 153.5282896, 167.5101665, 190.3232614, 231.1228739, 310.2132302, 467.2675792", \
            "200.4915403, 209.1315797, 223.0943294, 245.8949937, 286.7003535, 365.8086495, 522.879028" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.66054612, 41.31933749, 61.44264733, 99.67918796, 176.7363748, 333.5644232, 651.8670351", \
            "29.66707762, 41.32230511, 61.44462165, 99.6834289, 176.7369494, 333.5649935, 651.8683577", \
            "29.67309377, 41.32993573, 61.44900666, 99.68402446, 176.7380824, 333.565505, 651.8679006", \
            "29.68186207, 41.32974599, 61.44850359, 99.68161914, 176.7390171, 333.565862, 651.8683344", \
            "29.68992731, 41.33391415, 61.45542138, 99.68635024, 176.7403934, 333.566683, 651.8686097", \
            "29.69816646, 41.34238153, 61.46540588, 99.69473446, 176.7462878, 333.56797, 651.8686116", \
            "29.75251484, 41.39664919, 61.51496724, 99.7372569, 176.7611672, 333.570311, 651.8698851" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "88.29319487, 96.74349455, 108.854662, 125.0353029, 149.7048249, 192.1025532, 271.9269699", \
            "90.18396272, 98.63419518, 110.7455909, 126.9261933, 151.5960816, 193.9939717, 273.8178406", \
            "94.163655, 102.6128746, 114.7232024, 130.905461, 155.5752474, 197.9728236, 277.7971318", \
            "102.4022135, 110.8514067, 122.9609903, 139.1430913, 163.8132646, 206.211105, 286.0352179", \
            "119.1538272, 127.6043605, 139.7132947, 155.8943406, 180.564368, 222.9622742, 302.7866429", \
            "151.1353726, 159.585048, 171.69347, 187.8758688, 212.5472168, 254.9463565, 334.7715825", \
            "205.4955109, 213.9163766, 226.0146575, 242.200871, 266.8754287, 309.2772837, 389.1047326" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "34.44490508, 42.28788399, 53.24230041, 72.05304425, 108.078891, 182.5615383, 338.0937597", \
            "34.45981539, 42.3042806, 53.25105545, 72.06095581, 108.0829793, 182.5642107, 338.096044", \
            "34.45812143, 42.29816353, 53.25664489, 72.05391114, 108.0810581, 182.5649549, 338.094898", \
            "34.45569316, 42.29482147, 53.25343362, 72.06108424, 108.0854215, 182.5646434, 338.0959185", \
            "34.4576225, 42.30284236, 53.24717577, 72.06268941, 108.0863061, 182.5650072, 338.0967322", \
            "34.44687334, 42.29508164, 53.24452223, 72.06450454, 108.0894396, 182.5664504, 338.0971044", \
            "34.34159284, 42.20436303, 53.20317324, 72.03519238, 108.080242, 182.5631641, 338.0944844" \
          );
        }
      }
    }
  }
}

/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner FF, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DFFHQNx3_ASAP7_75t_R_FF_fresh) {
  comment : "mural: cell=DFFHQNx3_ASAP7_75t_R corner=FF scenario=fresh dvth_mv=0";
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.77;
    vimin : 0;
    vimax : 0.77;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.77;
    vomin : 0;
    vomax : 0.77;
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
      capacitance : 0.5116807257;
      rise_capacitance : 0.5116731218;
      fall_capacitance : 0.5116807257;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("44.3125, 44.375, 45, 46.6875, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("18.20275279, 18.57743228, 21.5, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.6154931652;
      rise_capacitance : 0.6154931652;
      fall_capacitance : 0.6128998986;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.194731344, 5.164243625, 3.81, 2, -0.1725, -2.840597303, -5.673409943", \
            "7.095, 6.094348252, 4.676496682, 2.905, 0.7300788289, -2, -4.875", \
            "8.775789286, 7.695276742, 6.095, 4.229414266, 2, -0.6332978537, -3.5625", \
            "11.16286651, 10, 8.234887404, 6.149532119, 3.81, 1.118823296, -1.8125", \
            "14.65326595, 13.25808927, 11.20824622, 8.772847954, 6.095, 3.095, 0.125", \
            "19.29234336, 17.80828782, 15.4854001, 12.5929243, 9.446423079, 6, 2.6875", \
            "25.378164, 23.88748621, 21.40679603, 18.20152591, 14.61919953, 10.79048064, 6.91063381" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.634930705, 0.3165409352, -2.576049523, -7.473608118, -13.86355971, -21.92872839, -31.40979721", \
            "2.600670758, 1.297307115, -1.608041024, -6.412404331, -12.84556594, -20.8857872, -30.49036605", \
            "4.536855626, 3.172262641, 0.3551724871, -4.3863727, -10.95132533, -19.28447135, -29.095513", \
            "8.108662167, 6.700977924, 3.901724082, -0.8712212625, -7.681837765, -16.48468783, -26.90966069", \
            "13.66436224, 12.16301426, 9.29451106, 4.581098154, -2.290486423, -11.7175871, -23.12542459", \
            "21.85859622, 20.3438648, 17.37092197, 12.60713608, 5.718793282, -4.079693234, -16.56656314", \
            "33.80951948, 32.34277864, 29.25409022, 24.33562969, 17.29975074, 7.374336185, -6.157558859" \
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
            "-2.794132735, -2, -0.8692237565, 0.6284733958, 2.595, 4.800582765, 7.099114468", \
            "-3.655, -2.859838735, -1.75, -0.25, 1.6875, 4, 6.345", \
            "-5, -4.1725, -3, -1.5, 0.405, 2.75, 5.095", \
            "-6.77266647, -5.830641057, -4.5, -2.904013173, -1, 1.125, 3.4375", \
            "-9.095, -8, -6.555217967, -4.79082673, -2.75, -0.5, 1.75", \
            "-12.095, -10.905, -9.328842259, -7.405, -5.155, -2.655, -0.375", \
            "-15.77260354, -14.63630478, -13.05042613, -11.11682814, -8.85697607, -6.323783046, -3.875" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8, 9.36277184, 12, 16.095, 21.59265114, 28.47886503, 36.78971321", \
            "6.931707018, 8.298256742, 10.92702085, 15.12477869, 20.67930469, 27.64504712, 36", \
            "5.759065633, 7.095, 9.79447877, 14, 19.54527865, 26.60038904, 35", \
            "4.125796899, 5.517140115, 8.26466709, 12.67799165, 18.4086213, 25.52915561, 34", \
            "1.767804474, 3.128039534, 6.067400719, 10.91785038, 17.15658831, 24.61395846, 33.27515752", \
            "-2.279777295, -1.074993244, 2.054882967, 7.632692315, 14.74960648, 23.18645031, 32.45633257", \
            "-8.310264548, -7.284648633, -4.287979779, 1.796592539, 10.25495469, 20.19550269, 30.71531968" \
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
            "45.32272279, 48.61291133, 53.86470612, 62.18189119, 75.29712418, 97.85159206, 140.0352789", \
            "46.65788461, 49.94767014, 55.20028973, 63.5164427, 76.63222948, 99.18711234, 141.3689404", \
            "49.29710685, 52.58670107, 57.83956378, 66.15618976, 79.27228683, 101.826175, 144.0079785", \
            "53.57224742, 56.86188665, 62.1152713, 70.43203781, 83.54778877, 106.1028712, 148.2850437", \
            "59.50922926, 62.79827776, 68.0513466, 76.36784343, 89.48373256, 112.039174, 154.2215123", \
            "67.43019443, 70.72016841, 75.97302805, 84.29019199, 97.40603663, 119.9580833, 162.1411513", \
            "77.70536509, 80.99542821, 86.24790719, 94.56501783, 107.6833491, 130.2388483, 172.4234481" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.99334664, 20.92971067, 27.83407479, 39.67563296, 61.92857459, 106.3926108, 197.2029315", \
            "17.02440937, 20.96530956, 27.85342996, 39.68300906, 61.93251754, 106.3955729, 197.202765", \
            "17.04241988, 20.9328904, 27.83993331, 39.68774623, 61.94029071, 106.3968076, 197.2037082", \
            "17.02742066, 20.95859971, 27.84547736, 39.68338245, 61.93612071, 106.3987743, 197.2035291", \
            "17.02785175, 20.96597367, 27.8534323, 39.68887681, 61.93758222, 106.4002874, 197.2046761", \
            "17.05221126, 20.98614071, 27.87097568, 39.69798928, 61.94117465, 106.4005868, 197.2023974", \
            "17.08391092, 20.97966212, 27.86913716, 39.71165488, 61.96056845, 106.4130973, 197.2088985" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "48.1551056, 51.62252758, 57.23520017, 65.85837456, 78.81062879, 100.2107208, 138.7806579", \
            "49.5064556, 52.97290339, 58.58545053, 67.2081589, 80.16163973, 101.5618726, 140.1312521", \
            "52.21312863, 55.67856128, 61.29075893, 69.91484797, 82.86784862, 104.2683494, 142.8377001", \
            "56.67757756, 60.14214927, 65.7534241, 74.37691928, 87.33051405, 108.7316511, 147.301428", \
            "62.86489234, 66.32815299, 71.93533072, 80.55761138, 93.51098706, 114.9126041, 153.4826433", \
            "71.02912654, 74.49729598, 80.10751589, 88.73365821, 101.6920003, 123.1008275, 161.67376", \
            "81.65107585, 85.11437661, 90.72172147, 99.34326702, 112.3003459, 133.7081238, 172.2835153" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.13174984, 22.70103058, 28.76098736, 38.92201435, 57.71362986, 94.54031327, 169.7515241", \
            "19.17406401, 22.72106716, 28.78698948, 38.93806484, 57.72350688, 94.54433563, 169.7541925", \
            "19.14743628, 22.73993741, 28.77342156, 38.94015334, 57.7190572, 94.54581978, 169.752334", \
            "19.14768794, 22.7404942, 28.77635878, 38.94468281, 57.72132681, 94.54727069, 169.7527743", \
            "19.17074446, 22.74685233, 28.77597468, 38.94105174, 57.72311362, 94.54714767, 169.7534588", \
            "19.20303282, 22.76172351, 28.81942174, 38.9708633, 57.76082907, 94.57294662, 169.7713271", \
            "19.15739549, 22.75494237, 28.80532509, 38.98832587, 57.76080139, 94.57483826, 169.7697123" \
          );
        }
      }
    }
  }
}

/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner FF, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DFFHQNx1_ASAP7_75t_R_FF_fresh) {
  comment : "mural: cell=DFFHQNx1_ASAP7_75t_R corner=FF scenario=fresh dvth_mv=0";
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
      capacitance : 0.511691808;
      rise_capacitance : 0.5116815284;
      fall_capacitance : 0.511691808;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("25.625, 25.775, 26.9, 40, 80, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("17.89, 18.27310681, 21.38232599, 40, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.615250624;
      rise_capacitance : 0.615250624;
      fall_capacitance : 0.6126614931;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.506674835, 5.341576069, 3.809514424, 1.910489901, -0.3554974992, -3.135218674, -6.036771939", \
            "7.406674835, 6.241576069, 4.709514424, 2.810489901, 0.4445025008, -2.235218674, -5.236771939", \
            "9.047560251, 7.882461485, 6.189047502, 4.166451681, 1.80046428, -0.9699762699, -3.971529535", \
            "11.55802064, 10.29217097, 8.322849257, 6.024345708, 3.574333778, 0.7038932281, -2.197660037", \
            "15.03305599, 13.66645542, 11.33742178, 8.579206301, 5.80628602, 2.73584547, -0.3484263137", \
            "19.77266631, 18.20531483, 15.71156927, 12.53883459, 9.130529366, 5.62873871, 2.21311682", \
            "25.92732737, 24.3415246, 21.58014675, 18.04289287, 14.27006844, 10.21688223, 6.34986479" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.727544417, 0.3326412673, -2.662165032, -7.548948431, -13.98002402, -21.9553918, -31.38005177", \
            "2.737531496, 1.342628347, -1.552177953, -6.438961352, -12.87003694, -20.95438814, -30.49865049", \
            "4.572811842, 3.277908693, 0.3831023934, -4.403681006, -11.00028444, -19.3667997, -29.14322612", \
            "8.185130529, 6.760959313, 3.966153013, -0.8206303856, -7.694401572, -16.42107659, -26.81344527", \
            "13.57448756, 12.15031634, 9.264565992, 4.577782593, -2.314626543, -11.66860447, -22.92615716", \
            "21.69470197, 20.19073347, 17.22518583, 12.46067782, 5.668268688, -4.002893662, -16.35482454", \
            "33.54454005, 32.06077426, 28.98398347, 24.02978334, 17.05752989, 7.230131209, -6.008805791" \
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
            "-3, -2.195, -1.066471352, 0.3855859435, 2.357564024, 4.644462888, 6.873238922", \
            "-3.805, -3.1, -1.871471352, -0.4194140565, 1.452564024, 3.839462888, 6.168238922", \
            "-5.21, -4.405, -3.176471352, -1.724414056, 0.2475640236, 2.534462888, 4.958238922", \
            "-7.01, -6.051425162, -4.722896514, -3.170839218, -1.293861138, 0.9930377264, 3.21181376", \
            "-9.41, -8.297850323, -6.815746837, -5.110114703, -3.028136623, -0.7412377589, 1.577538275", \
            "-12.52364105, -11.42453168, -9.766539933, -7.785019535, -5.527153191, -2.940254326, -0.6214782922", \
            "-16.35092314, -15.20181377, -13.55119767, -11.57705292, -9.296894471, -6.687703497, -4.068927463" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.873467947, 9.11083196, 11.70732017, 15.75803628, 21.26298026, 28.22215214, 36.52563097", \
            "6.759202491, 8.096566504, 10.69305472, 14.79377082, 20.29871481, 27.30788668, 35.71136551", \
            "5.534417642, 6.871781656, 9.46826987, 13.66898597, 19.17392996, 26.23310183, 34.78658066", \
            "3.994113402, 5.231477415, 7.927965629, 12.32868173, 18.02862572, 25.13779759, 33.75684822", \
            "1.521605936, 2.758969949, 5.650458163, 10.34617426, 16.53611825, 24.06968371, 32.90976625", \
            "-2.629932611, -1.547035809, 1.365877437, 6.659951929, 13.7377752, 22.20921993, 31.79653896", \
            "-8.66550224, -7.872642865, -5.295838666, 0.1851603954, 8.476465051, 18.4853691, 29.51014743" \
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
            "34.69633683, 38.12921208, 43.71332369, 52.97926625, 69.19241176, 100.1547125, 161.5401081", \
            "36.02901327, 39.46009484, 45.04404595, 54.31070899, 70.52310793, 101.4836274, 162.8685972", \
            "38.65122829, 42.08443564, 47.66851877, 56.93433061, 73.14727168, 104.1077681, 165.4931362", \
            "42.90304023, 46.33576447, 51.92170515, 61.18851171, 77.40041219, 108.3614378, 169.74691", \
            "48.76542764, 52.19781266, 57.78029149, 67.0466624, 83.25809999, 114.2200681, 175.6056192", \
            "56.5971136, 60.03367221, 65.62078853, 74.89042411, 91.10478422, 122.0641824, 183.4498401", \
            "66.64648981, 70.08244938, 75.66843967, 84.94104405, 101.157452, 132.12058, 193.5073016" \
          );
        }
        rise_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8389378, 17.69141689, 26.2951256, 42.55654018, 75.2747821, 142.0372176, 277.8034589", \
            "12.8520159, 17.70663225, 26.31087792, 42.56097876, 75.27966393, 142.0405205, 277.8028818", \
            "12.86876658, 17.72006508, 26.3022622, 42.56464772, 75.27985417, 142.0368875, 277.8032871", \
            "12.85025576, 17.72121443, 26.31022132, 42.56791876, 75.2840965, 142.0414346, 277.8031279", \
            "12.85482244, 17.70585775, 26.31347421, 42.56233012, 75.2812963, 142.0438836, 277.8041307", \
            "12.88889378, 17.7140974, 26.3283262, 42.57870334, 75.28887732, 142.0466076, 277.8028118", \
            "12.87336347, 17.7085911, 26.33355383, 42.5870723, 75.30099115, 142.0529432, 277.8049569" \
          );
        }
        cell_fall (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.62909085, 37.34953338, 43.32473105, 52.43269851, 67.62581855, 95.73696169, 150.8732113", \
            "34.96859372, 38.690015, 44.66359406, 53.77312187, 68.96629408, 97.0768796, 152.2126747", \
            "37.62829468, 41.34997545, 47.32460909, 56.43648374, 71.6309466, 99.74142837, 154.8770231", \
            "42.05549376, 45.77442825, 51.74799912, 60.86160108, 76.05829568, 104.1702246, 159.3063103", \
            "48.22143811, 51.93772143, 57.91743001, 67.03559765, 82.23694538, 110.3510883, 165.4882858", \
            "56.51121797, 60.21214924, 66.17708014, 75.29500765, 90.50072554, 118.6232566, 173.7650457", \
            "67.39094953, 71.08056222, 77.03688578, 86.15609945, 101.3687052, 129.4946822, 184.6389503" \
          );
        }
        fall_transition (delay_template_7x7_803b9606) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.32488538, 17.84378712, 25.35595297, 39.08366113, 66.11928441, 121.4641402, 235.0683068", \
            "13.37382591, 17.87554561, 25.38306085, 39.09977452, 66.1273864, 121.4672141, 235.0667553", \
            "13.35035492, 17.86370846, 25.3820821, 39.09171322, 66.12999747, 121.4678608, 235.0691131", \
            "13.36422856, 17.86873123, 25.39569805, 39.09758197, 66.13080487, 121.4694998, 235.0691637", \
            "13.41377927, 17.93815589, 25.43359029, 39.13307264, 66.15327644, 121.4761766, 235.0716363", \
            "13.43192248, 17.95992611, 25.44739862, 39.14548053, 66.1585207, 121.4831182, 235.0782668", \
            "13.55967779, 18.05281373, 25.52064746, 39.18864629, 66.18013498, 121.48952, 235.0801325" \
          );
        }
      }
    }
  }
}

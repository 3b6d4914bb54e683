/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner SS, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_NOR2xp33_ASAP7_75t_R_SS_fresh) {
  comment : "mural: cell=NOR2xp33_ASAP7_75t_R corner=SS scenario=fresh dvth_mv=0";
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
  lu_table_template (delay_template_7x7_d36d3e24) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.3134510058;
      rise_capacitance : 0.3133841313;
      fall_capacitance : 0.3134510058;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3367211131;
      rise_capacitance : 0.3367211131;
      fall_capacitance : 0.3367181417;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 23.04;
      function : "!(A + B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.04629915, 23.23016813, 37.52861875, 66.06932632, 123.1163668, 237.1908292, 465.3295396", \
            "17.42471597, 24.63635171, 38.96044646, 67.51900949, 124.5766015, 238.6567065, 466.7984078", \
            "19.78018382, 27.01979891, 41.38063004, 69.96817758, 127.0458231, 241.1374751, 469.2853693", \
            "24.10194221, 31.45259518, 45.85258661, 74.48596516, 131.598315, 245.7118869, 473.8721615", \
            "29.95676841, 39.19880203, 54.61677211, 83.32863311, 140.5023364, 254.6577612, 482.8428725", \
            "36.75888283, 49.26947379, 69.07332816, 100.9045066, 158.2324058, 272.4698077, 500.7012271", \
            "43.08226075, 60.61068461, 87.61654891, 128.7774029, 193.4430985, 308.0682926, 536.4025975" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.58221186, 39.9068748, 70.5681429, 131.892162, 254.5446624, 499.8533035, 990.4713795", \
            "24.59144836, 39.90955084, 70.57245001, 131.8946518, 254.5447885, 499.852336, 990.4703717", \
            "25.01824472, 40.00080862, 70.57128601, 131.8948429, 254.5451516, 499.8527856, 990.4705277", \
            "27.53958847, 41.87907773, 71.43313796, 131.9146164, 254.5453677, 499.8528727, 990.4705444", \
            "35.46680387, 48.35895328, 76.17342081, 134.4906541, 254.8617507, 499.8528162, 990.4705435", \
            "50.19128637, 64.82728382, 90.86826589, 145.2358397, 260.7901172, 500.7774957, 990.4704891", \
            "75.09856983, 93.00402925, 123.4744586, 176.1579746, 283.6067426, 513.4917583, 992.6215882" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.07083259, 19.82843695, 31.21591468, 53.87761956, 99.11717997, 189.5428926, 370.3641623", \
            "15.61711244, 21.40862896, 32.82457396, 55.50646027, 100.758709, 191.1919259, 372.0167386", \
            "18.82762803, 24.65221855, 36.10778765, 58.82252512, 104.0967842, 194.542674, 375.374374", \
            "25.4209619, 31.25838368, 42.73818389, 65.48688416, 110.7912101, 201.2563726, 382.0993316", \
            "36.5098649, 44.14604039, 56.15178553, 78.90289732, 124.2233371, 214.7067428, 395.5622709", \
            "52.84571195, 63.90048727, 80.85992332, 105.9298426, 151.2149418, 241.6771307, 422.5252329", \
            "77.26282698, 93.10139867, 117.6430512, 153.7747938, 205.4627358, 295.8236242, 476.571825" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.72150895, 31.06926409, 53.74810535, 99.07956714, 189.6880005, 370.8405746, 733.0711246", \
            "19.72688318, 31.07781616, 53.75470863, 99.08151116, 189.6884018, 370.8405755, 733.0711446", \
            "20.28670101, 31.23877912, 53.75610427, 99.08154882, 189.6879593, 370.8406232, 733.0711251", \
            "23.42800446, 33.43585034, 54.66999697, 99.09387561, 189.687649, 370.8404797, 733.0709372", \
            "32.24992593, 41.05361041, 60.23346439, 101.8287104, 189.8587002, 370.8401552, 733.0710571", \
            "47.95127569, 58.85815373, 76.75066481, 114.1518776, 196.2901144, 371.4042583, 733.0710233", \
            "72.75203835, 87.96260502, 111.5732024, 148.3106695, 222.1401905, 385.2524494, 734.4729986" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.92573919, 23.20347321, 37.56449373, 66.14169426, 123.2083824, 237.2931198, 465.4369289", \
            "17.04245883, 24.38302496, 38.80234373, 67.42302841, 124.5146739, 238.6128834, 466.7638211", \
            "19.49642626, 26.87026683, 41.35903739, 70.04097049, 127.1762985, 241.2997967, 469.4643569", \
            "24.71827695, 32.08709448, 46.59058739, 75.33116721, 132.5233095, 246.6861986, 474.8736774", \
            "31.79508667, 41.88275431, 57.32760297, 86.06228194, 143.2887169, 257.4928584, 485.7103783", \
            "40.10982072, 54.40617985, 75.99092685, 107.8287819, 165.0182315, 279.2077953, 507.4332541", \
            "48.53245081, 68.55694846, 99.17967172, 144.0508343, 208.8307208, 322.9366042, 551.0481011" \
          );
        }
        rise_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.57918857, 39.90638024, 70.56800331, 131.8921864, 254.5449045, 499.8533214, 990.4714523", \
            "24.5790579, 39.90991554, 70.57230869, 131.8943573, 254.5450258, 499.8523739, 990.4703375", \
            "25.22329279, 39.97517755, 70.57149863, 131.8946544, 254.5455429, 499.8529373, 990.4705277", \
            "29.28164288, 42.77935676, 71.60372665, 131.8949304, 254.5450711, 499.8528455, 990.4705437", \
            "40.13213432, 51.91681473, 78.21842163, 135.0231615, 254.6821836, 499.8525619, 990.4704936", \
            "56.2556954, 72.09193166, 97.23455764, 149.2728011, 261.9792521, 500.4047914, 990.4702432", \
            "81.01618778, 102.3044771, 135.6171424, 187.7647798, 291.4612885, 515.9506031, 991.8666967" \
          );
        }
        cell_fall (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.45893835, 19.28902284, 30.71083299, 53.38347477, 98.62507139, 189.0505203, 369.8714802", \
            "14.89167517, 20.79877421, 32.29876922, 55.02340458, 100.2965329, 190.7389737, 371.5689028", \
            "17.93492598, 23.89983855, 35.48932043, 58.29538321, 103.622427, 194.0959757, 374.9424543", \
            "24.32847721, 30.32247599, 41.95947457, 64.8550526, 110.260479, 200.7855667, 381.6613097", \
            "34.4218406, 42.72168313, 55.17369974, 78.09995263, 123.5802389, 214.1731623, 395.0935427", \
            "49.30711851, 61.32269262, 79.18942694, 104.9162859, 150.3957675, 241.0272627, 421.9904543", \
            "71.54956063, 88.79256788, 114.6763882, 151.9344501, 204.4228329, 294.9929492, 475.918063" \
          );
        }
        fall_transition (delay_template_7x7_d36d3e24) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.32375514, 28.63760563, 51.27053565, 96.5370854, 187.0741847, 368.1544145, 730.3115987", \
            "17.34177784, 28.64161406, 51.27318827, 96.53694129, 187.0749339, 368.15212, 730.3105147", \
            "17.7670345, 28.65581236, 51.27163822, 96.53651639, 187.0750854, 368.1518117, 730.3103122", \
            "21.04337083, 30.82629705, 52.00476706, 96.53647789, 187.0752866, 368.1518967, 730.3105609", \
            "30.19446206, 38.6746153, 57.55765535, 99.06288725, 187.176807, 368.1525046, 730.3107303", \
            "45.30510909, 56.53341228, 74.34518573, 111.3893736, 193.4239681, 368.636287, 730.3107621", \
            "69.3006784, 85.04052393, 109.0994101, 145.8856614, 219.297928, 382.2974047, 731.6252964" \
          );
        }
      }
    }
  }
}

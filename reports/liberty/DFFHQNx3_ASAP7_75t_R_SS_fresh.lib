/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner SS, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_DFFHQNx3_ASAP7_75t_R_SS_fresh) {
  comment : "mural: cell=DFFHQNx3_ASAP7_75t_R corner=SS scenario=fresh dvth_mv=0";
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
      capacitance : 0.4424168939;
      rise_capacitance : 0.4424014007;
      fall_capacitance : 0.4424168939;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("102.3125, 102.3125, 102.6875, 104.5625, 110.1875, 160, 320");
        }
        fall_constraint (constraint_template_7_bb7b174e) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("43.37414268, 43.22146173, 43.59432346, 48.88959042, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5203870856;
      rise_capacitance : 0.5203870856;
      fall_capacitance : 0.5168054603;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.55082004, 14.00560248, 11.40461744, 7.417195385, 1.80950228, -5.910606472, -17.10297564", \
            "16.98964199, 15.45652308, 12.82312924, 8.86648073, 3.256357744, -4.391268074, -15.65385392", \
            "19.51572053, 17.98475519, 15.29685504, 11.3068, 5.773945198, -2, -13.18245752", \
            "24, 22.45483309, 19.7271418, 15.6105035, 9.882447446, 2.076019083, -9.175818857", \
            "31.81934114, 30.26917606, 27.34556668, 22.72029649, 16.52114338, 8.402087916, -3.05156415", \
            "43.33946191, 41.71132123, 38.61984872, 33.3470053, 26.29234068, 17.28988935, 5.37996191", \
            "60.54788657, 58.95554365, 55.69190254, 49.92953488, 41.91538197, 31.70743234, 18.31936193" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.315555097, 3.62195289, 0.4514978365, -6.413827699, -18.88892965, -37.08615411, -62.15027482", \
            "6.495057939, 4.791443018, 1.589705866, -5.164015731, -17.49170504, -35.63932482, -60.75397604", \
            "8.557832926, 6.833290254, 3.622101267, -2.97056315, -15.28809867, -33.34584162, -58.49826514", \
            "12.57663204, 10.85010298, 7.568120251, 0.938976708, -11.29099558, -29.58920019, -55.05305224", \
            "20.55118888, 18.86858267, 15.41576783, 8.639449238, -3.744115975, -22.67777381, -49.36601417", \
            "32.22012546, 30.52981142, 26.96609063, 19.90568035, 7.329674884, -12.12024391, -40.42342398", \
            "47.715, 45.98235836, 42.3671222, 35.06976164, 22.19891907, 2.445127838, -27.06290668" \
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
            "-5.486621926, -4.278005714, -2, 1.421882273, 6.365189192, 13.4919285, 24.07980191", \
            "-6.905, -5.800873749, -3.502763094, -0.095, 4.881149288, 12.095, 22.67016891", \
            "-9.434545687, -8.249880585, -6.104330379, -2.574345594, 2.431286537, 9.651268548, 20.25544834", \
            "-13.57803643, -12.32186821, -10.13814499, -6.577788944, -1.501617815, 5.705824654, 16.42132985", \
            "-19.62340083, -18.25094059, -15.85305715, -12.13289925, -7.056349993, 0.09312711167, 10.60771805", \
            "-28.18260209, -26.77151309, -24.13307384, -20, -14.53357167, -7.073892303, 3.378326628", \
            "-40.50987274, -39.1866277, -36.39546639, -32, -26.24936238, -18.39120741, -7.354801567" \
          );
        }
        fall_constraint (constraint_template_7x7_cf102566) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.095, 19.57808684, 22.73149211, 29.05644523, 40.24628708, 56.21620092, 78.55984867", \
            "16.53083904, 18.0725313, 21.16922503, 27.56348053, 38.77623201, 54.81965254, 77.24124375", \
            "14.0572415, 15.59955088, 18.77032672, 25.18948636, 36.50121051, 52.68759963, 75.31221969", \
            "11.32734424, 12.82641362, 16, 22.49776163, 33.95613308, 50.20147881, 72.94643965", \
            "9.019581127, 10.52740439, 13.61118059, 20.22871023, 32.095, 48.53629442, 71.30362435", \
            "6.75441158, 8.123938783, 11.11496473, 18.01463079, 31.03125178, 48.64991821, 72.14624304", \
            "4.215992009, 5.428254521, 8.195169422, 15.05635721, 29.51553489, 49.59666799, 75.42439893" \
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
            "91.78570926, 99.77569147, 112.2352989, 131.6378614, 162.4659464, 216.7569987, 320.6203204", \
            "93.33802524, 101.3276421, 113.7875801, 133.1911547, 164.0203326, 218.310165, 322.1716577", \
            "96.5220347, 104.5116606, 116.9715144, 136.3750839, 167.2044646, 221.4942006, 325.3556784", \
            "102.9466269, 110.936369, 123.396336, 142.8002785, 173.6291761, 227.919097, 331.7806117", \
            "114.4620927, 122.4525584, 134.9132952, 154.3176043, 185.1468536, 239.4362277, 343.298254", \
            "132.0451437, 140.0384897, 152.5022216, 171.9081557, 202.7383639, 257.0284223, 360.8914721", \
            "157.6216111, 165.6187951, 178.0831792, 197.4891627, 228.3163198, 282.6067266, 386.4708836" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "37.91075419, 47.3216798, 63.29674871, 90.98114938, 144.040297, 251.5976388, 472.1920483", \
            "37.9246215, 47.32998717, 63.30574614, 90.98557804, 144.0443178, 251.6016084, 472.188129", \
            "37.92134976, 47.32893352, 63.3043266, 90.98692741, 144.0431859, 251.6019464, 472.1880845", \
            "37.917651, 47.32833607, 63.30259528, 90.98875969, 144.043613, 251.6025115, 472.1880924", \
            "37.93910034, 47.34162292, 63.31022482, 90.99254006, 144.0510089, 251.6055069, 472.1887935", \
            "37.96186566, 47.36447762, 63.33430851, 91.00996499, 144.0610525, 251.6128499, 472.1920081", \
            "38.01426567, 47.40938109, 63.36535261, 91.03616094, 144.0781582, 251.620583, 472.1911689" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "110.3287744, 118.8147863, 132.3023162, 152.1279315, 181.0599184, 228.2120481, 312.7193023", \
            "111.9047476, 120.3903967, 133.8778039, 153.7038683, 182.6356128, 229.7861816, 314.2929105", \
            "115.122543, 123.6076454, 137.094628, 156.9208189, 185.8528919, 233.0035938, 317.5103934", \
            "121.6550377, 130.1390641, 143.6245212, 163.451449, 192.3844705, 239.5358146, 324.0428693", \
            "133.3115168, 141.7925912, 155.2748106, 175.1017736, 204.0371123, 251.1902421, 335.6994725", \
            "150.8718873, 159.3523089, 172.8281406, 192.654043, 221.5909317, 268.7464396, 353.2559277", \
            "176.3882605, 184.8735398, 198.3543539, 218.1923063, 247.1420026, 294.3024892, 378.8109615" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "47.90399283, 56.29294155, 69.35877815, 90.57723284, 129.2966807, 204.8805819, 360.4378007", \
            "47.92039632, 56.29681968, 69.36359922, 90.58476205, 129.3011821, 204.8835857, 360.4299692", \
            "47.92025514, 56.29801161, 69.36381316, 90.58516413, 129.3016094, 204.8839077, 360.4301673", \
            "47.92671301, 56.30240181, 69.36933509, 90.58917285, 129.3038093, 204.8852623, 360.4306825", \
            "47.92260088, 56.31549195, 69.38017863, 90.59549412, 129.3096213, 204.887467, 360.4320455", \
            "47.92031445, 56.297514, 69.37940879, 90.60223155, 129.312534, 204.8902512, 360.433256", \
            "47.98649601, 56.3815197, 69.46432214, 90.68935813, 129.3859512, 204.9348527, 360.4515271" \
          );
        }
      }
    }
  }
}

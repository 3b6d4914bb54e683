/* Written by mural from its own ngspice runs: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, corner FF, scenario fresh */
/* NBTI: fresh, no shift */
library (mural_BUFx2_ASAP7_75t_R_FF_fresh) {
  comment : "mural: cell=BUFx2_ASAP7_75t_R corner=FF scenario=fresh dvth_mv=0";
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
  lu_table_template (delay_template_7x7_53d8ebfe) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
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
      capacitance : 0.5734197367;
      rise_capacitance : 0.5734074651;
      fall_capacitance : 0.5734197367;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 92.16;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.05269137, 15.39797514, 19.56413757, 27.44806741, 42.96588046, 73.88643053, 135.6688246", \
            "14.39751239, 16.7317729, 20.90005557, 28.7836978, 44.30665453, 75.22899277, 137.0122447", \
            "17.07819041, 19.41025595, 23.57396696, 31.46702343, 46.99795977, 77.93004592, 139.718591", \
            "21.40259627, 23.79526974, 28.00853975, 35.90918947, 51.44348889, 82.3817605, 144.1754257", \
            "27.28094595, 29.78138653, 34.04689846, 41.98940371, 57.57839432, 88.50587619, 150.2959961", \
            "34.89731633, 37.65627457, 42.08499635, 50.02215088, 65.55011294, 96.54273608, 158.3271562", \
            "44.2428711, 47.47025348, 52.34383585, 60.4484468, 75.91274327, 106.7912478, 168.6078347" \
          );
        }
        rise_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.705597248, 11.82563746, 20.21121793, 37.32351345, 71.97933042, 141.6738189, 281.2597527", \
            "7.738003797, 11.83340032, 20.23717681, 37.33336256, 71.98095746, 141.6742825, 281.26021", \
            "7.852731255, 11.93193055, 20.25268932, 37.3366235, 71.98205895, 141.6745378, 281.2596971", \
            "8.511112958, 12.4550874, 20.6176507, 37.5413747, 72.05448611, 141.681899, 281.2596001", \
            "9.718022717, 13.49023156, 21.38800817, 38.03407933, 72.33540491, 141.835197, 281.2992795", \
            "11.81129488, 15.38854048, 22.83203889, 38.92158853, 72.82240105, 142.0632083, 281.4760589", \
            "15.02691743, 18.67442726, 25.64642631, 40.85505772, 73.86310125, 142.5475816, 281.7122431" \
          );
        }
        cell_fall (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.58821014, 15.86672805, 19.75971234, 26.90797737, 40.79826792, 68.41825042, 123.5927316", \
            "15.00190613, 17.27703956, 21.17556605, 28.32518076, 42.21739434, 69.83809852, 125.0134017", \
            "17.89721115, 20.16848312, 24.06970232, 31.23109727, 45.13294903, 72.76083317, 127.9390879", \
            "22.94462456, 25.29977985, 29.26021665, 36.43637019, 50.34323675, 77.97528403, 133.1565004", \
            "30.13384881, 32.66828171, 36.80480977, 44.11583997, 58.0835029, 85.69053454, 140.8582384", \
            "40.0799812, 42.91454345, 47.35530334, 54.83411176, 68.81392918, 96.48277304, 151.6267656", \
            "53.8982829, 57.16233748, 62.12925057, 70.01481726, 84.08134039, 111.6436009, 166.8063787" \
          );
        }
        fall_transition (delay_template_7x7_53d8ebfe) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.153591189, 10.65031516, 17.63334052, 31.82761007, 60.6791977, 118.9373995, 235.8604355", \
            "7.179121307, 10.70254472, 17.65368199, 31.8376023, 60.68153552, 118.9392685, 235.8598039", \
            "7.291081141, 10.72633883, 17.69474187, 31.85550098, 60.68727332, 118.938086, 235.8611563", \
            "8.047018148, 11.34542242, 18.08497887, 32.07683148, 60.7670613, 118.9532202, 235.8619688", \
            "9.399265827, 12.64946603, 19.20930023, 32.87696893, 61.2473605, 119.1683766, 235.8978664", \
            "11.61405906, 14.83642446, 21.08476881, 34.25243234, 62.11366505, 119.6020591, 236.140193", \
            "14.85803317, 18.13724261, 24.24002508, 36.73088776, 63.6704915, 120.4020065, 236.4941526" \
          );
        }
      }
    }
  }
}

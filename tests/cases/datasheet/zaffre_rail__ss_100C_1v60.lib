/* Hand-written test Liberty for tests/test_datasheet.py: made-up numbers,
   chosen to be distinct so the test can find each one in the datasheet. */
library (zaffre_rail__ss_100C_1v60) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.6;
  lu_table_template (del_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (pow_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (zr_inv_1) {
    area : 7.5072;
    cell_leakage_power : 0.01854;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pin (A) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (del_3x3) {
          values ("0.03168, 0.06783, 0.45198", \
                  "0.04713, 0.08478, 0.46893", \
                  "0.21258, 0.25173, 0.63588");
        }
        cell_fall (del_3x3) {
          values ("0.02718, 0.05583, 0.33198", \
                  "0.04263, 0.07278, 0.34893", \
                  "0.20808, 0.23973, 0.51588");
        }
        rise_transition (del_3x3) {
          values ("0.01818, 0.09633, 0.90198", \
                  "0.05013, 0.11328, 0.91893", \
                  "0.29058, 0.33573, 1.08588");
        }
        fall_transition (del_3x3) {
          values ("0.01518, 0.06633, 0.60198", \
                  "0.04563, 0.08628, 0.61893", \
                  "0.25908, 0.28773, 0.78588");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pow_3x3) {
          values ("0.0017, 0.00186, 0.00203", \
                  "0.00219, 0.00235, 0.00252", \
                  "0.00269, 0.00285, 0.00301");
        }
        fall_power (pow_3x3) {
          values ("0.00319, 0.00336, 0.00352", \
                  "0.00369, 0.00386, 0.00402", \
                  "0.00418, 0.00435, 0.00451");
        }
      }
    }
  }
  cell (zr_tiehi_1) {
    area : 10.0096;
    cell_leakage_power : 0.00853;
    pin (HI) { direction : output; function : "1"; }
  }
  cell (zr_fill_1) {
    area : 2.5024;
    cell_leakage_power : 0.00003;
  }
}

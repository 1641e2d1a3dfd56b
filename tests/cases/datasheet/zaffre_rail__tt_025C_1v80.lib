/* Hand-written test Liberty for tests/test_datasheet.py: made-up numbers,
   chosen to be distinct so the test can find each one in the datasheet. */
library (zaffre_rail__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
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
    cell_leakage_power : 0.01234;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pin (A) {
      direction : input;
      capacitance : 0.00231;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (del_3x3) {
          values ("0.0211, 0.0452, 0.3013", \
                  "0.0314, 0.0565, 0.3126", \
                  "0.1417, 0.1678, 0.4239");
        }
        cell_fall (del_3x3) {
          values ("0.0181, 0.0372, 0.2213", \
                  "0.0284, 0.0485, 0.2326", \
                  "0.1387, 0.1598, 0.3439");
        }
        rise_transition (del_3x3) {
          values ("0.0121, 0.0642, 0.6013", \
                  "0.0334, 0.0755, 0.6126", \
                  "0.1937, 0.2238, 0.7239");
        }
        fall_transition (del_3x3) {
          values ("0.0101, 0.0442, 0.4013", \
                  "0.0304, 0.0575, 0.4126", \
                  "0.1727, 0.1918, 0.5239");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pow_3x3) {
          values ("0.00111, 0.00122, 0.00133", \
                  "0.00144, 0.00155, 0.00166", \
                  "0.00177, 0.00188, 0.00199");
        }
        fall_power (pow_3x3) {
          values ("0.00211, 0.00222, 0.00233", \
                  "0.00244, 0.00255, 0.00266", \
                  "0.00277, 0.00288, 0.00299");
        }
      }
    }
  }
  cell (zr_tiehi_1) {
    area : 10.0096;
    cell_leakage_power : 0.00567;
    pin (HI) { direction : output; function : "1"; }
  }
  cell (zr_fill_1) {
    area : 2.5024;
    cell_leakage_power : 0.0;
  }
}

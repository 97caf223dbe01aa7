/* ---------------------------------------------------------------------------
 * offgrid_dummy.lib  hand-written Liberty of the ideal dummy inverter
 * ---------------------------------------------------------------------------
 * The dummy has no delay and copies its input transition, so every delay is 0
 * and every transition equals its row's index_1 value. The rise tables take
 * their index from the template and the fall tables carry their own.
 */
library ("rb_hd_ln150__tt_025C_0v40") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 0.4;
  lu_table_template ("delay_4x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.5, 1.2, 3");
    index_2 ("0.001, 0.003, 0.01, 0.03");
  }
  cell ("rb_hd__dummy_1_ln150") {
    area : 1;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_4x4") {
          values ("0, 0, 0, 0", "0, 0, 0, 0", "0, 0, 0, 0", "0, 0, 0, 0");
        }
        rise_transition ("delay_4x4") {
          values ("0.2, 0.2, 0.2, 0.2", "0.5, 0.5, 0.5, 0.5", \
                  "1.2, 1.2, 1.2, 1.2", "3, 3, 3, 3");
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.15, 0.4, 1, 2.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025");
          values ("0, 0, 0, 0", "0, 0, 0, 0", "0, 0, 0, 0", "0, 0, 0, 0");
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.15, 0.4, 1, 2.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025");
          values ("0.15, 0.15, 0.15, 0.15", "0.4, 0.4, 0.4, 0.4", \
                  "1, 1, 1, 1", "2.5, 2.5, 2.5, 2.5");
        }
      }
    }
  }
}

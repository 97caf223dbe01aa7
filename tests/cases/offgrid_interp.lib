/* ---------------------------------------------------------------------------
 * offgrid_interp.lib  inverter tables for the OpenSTA look-up test
 * ---------------------------------------------------------------------------
 * Every table carries its own non-uniform index, and the rise and fall indexes
 * differ from each other and from the template.
 */
library ("offgrid_interp") {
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
  nom_temperature : 25;
  nom_process : 1;
  lu_table_template ("delay_3x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4");
  }
  cell ("inv") {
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
        cell_rise ("delay_3x4") {
          index_1 ("0.4, 1.1, 3.5");
          index_2 ("0.002, 0.005, 0.013, 0.04");
          values ("1.1, 1.7, 3.2, 7.9", "1.5, 2.3, 4.1, 9.4", "2.6, 3.9, 6.2, 13.3");
        }
        rise_transition ("delay_3x4") {
          index_1 ("0.4, 1.1, 3.5");
          index_2 ("0.002, 0.005, 0.013, 0.04");
          values ("0.9, 1.6, 3.7, 10.2", "1.3, 2.1, 4.4, 11.1", "2.7, 3.6, 6.1, 13.8");
        }
        cell_fall ("delay_3x4") {
          index_1 ("0.3, 0.9, 2.8");
          index_2 ("0.001, 0.004, 0.011, 0.03");
          values ("0.6, 1.2, 2.4, 5.7", "0.9, 1.6, 2.9, 6.5", "1.7, 2.6, 4.3, 8.8");
        }
        fall_transition ("delay_3x4") {
          index_1 ("0.3, 0.9, 2.8");
          index_2 ("0.001, 0.004, 0.011, 0.03");
          values ("0.5, 1.1, 2.6, 6.9", "0.8, 1.4, 3.1, 7.6", "1.9, 2.5, 4.2, 9.3");
        }
      }
    }
  }
}

/* ---------------------------------------------------------------------------
 * pincap_dummy.lib  hand-written Liberty of the 2 fF dummy inverter
 * ---------------------------------------------------------------------------
 * The base template's third points (2 ns, 0.004 pF) set the capacitance point.
 * The tables carry an extra first index point and name a template of their own
 * size, whose third entries differ.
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
  lu_table_template ("delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 1, 2, 4, 8, 16, 32");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  lu_table_template ("delay_8x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.25, 0.5, 1, 2, 4, 8, 16, 32");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  cell ("rb_hd__dummy_1_ln150") {
    area : 1;
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_8x8") {
          index_1 ("0.25, 0.5, 1, 2, 4, 8, 16, 32");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0, 0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0, 0", \
                  "0, 0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0, 0", \
                  "0, 0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0, 0", \
                  "0, 0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0, 0");
        }
        cell_fall ("delay_8x8") {
          index_1 ("0.25, 0.5, 1, 2, 4, 8, 16, 32");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0, 0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0, 0", \
                  "0, 0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0, 0", \
                  "0, 0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0, 0", \
                  "0, 0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0, 0");
        }
      }
    }
  }
}

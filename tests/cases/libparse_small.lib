/* ---------------------------------------------------------------------------
 * libparse_small.lib  two-cell library for the group reader
 * --------------------------------------------------------------------------- */
library ("rb_hd_ln150__tt_025C_0v40") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  nom_voltage : 0.4;
  slew_derate_from_library : 1;
  capacitive_load_unit (1, pf);
  voltage_map (VPWR, 0.4);
  voltage_map (VGND, 0);
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1367.46, 3186.17");
    index_2 ("0.0005, 0.16");
  }
  cell ("rb_hd__inv_1_ln150") {
    area : 3.7536;
    pin ("A") {
      direction : input;
      capacitance : 0.00171;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_fall ("delay_2x2") {
          values ("1.5, 2.5", \
                  "3.5, 4.5");
        }
      }
    }
  }
  /* second cell, unquoted name */
  cell (rb_hd__nand2_1_ln150) {
    area : 3.7536;
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
    }
  }
}

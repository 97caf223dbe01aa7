/* ---------------------------------------------------------------------------
 * mapping_cells.lib  hand-written inverter, buffer and nand2 for the mapping check
 * ---------------------------------------------------------------------------
 * Every table holds one value at all its points and no two tables share a
 * value, so a path delay is the plain sum of the arcs along it. Delays are in
 * the tens of microseconds, as at 0.40 V, in a library whose time unit is 1 ns.
 */
library ("rb_hd_ln180__tt_025C_0v40") {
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
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10000, 30000, 100000");
    index_2 ("0.0005, 0.005, 0.05");
  }
  cell ("rb_hd__inv_1_ln180") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.0023;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_3x3") {
          values ("31000, 31000, 31000", "31000, 31000, 31000", "31000, 31000, 31000");
        }
        rise_transition ("delay_3x3") {
          values ("41000, 41000, 41000", "41000, 41000, 41000", "41000, 41000, 41000");
        }
        cell_fall ("delay_3x3") {
          values ("23000, 23000, 23000", "23000, 23000, 23000", "23000, 23000, 23000");
        }
        fall_transition ("delay_3x3") {
          values ("37000, 37000, 37000", "37000, 37000, 37000", "37000, 37000, 37000");
        }
      }
    }
  }
  cell ("rb_hd__buf_1_ln180") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.0021;
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise ("delay_3x3") {
          values ("59000, 59000, 59000", "59000, 59000, 59000", "59000, 59000, 59000");
        }
        rise_transition ("delay_3x3") {
          values ("43000, 43000, 43000", "43000, 43000, 43000", "43000, 43000, 43000");
        }
        cell_fall ("delay_3x3") {
          values ("53000, 53000, 53000", "53000, 53000, 53000", "53000, 53000, 53000");
        }
        fall_transition ("delay_3x3") {
          values ("47000, 47000, 47000", "47000, 47000, 47000", "47000, 47000, 47000");
        }
      }
    }
  }
  cell ("rb_hd__nand2_1_ln180") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.0024;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0025;
    }
    pin ("Y") {
      direction : output;
      function : "(!(A&B))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_3x3") {
          values ("29000, 29000, 29000", "29000, 29000, 29000", "29000, 29000, 29000");
        }
        rise_transition ("delay_3x3") {
          values ("61000, 61000, 61000", "61000, 61000, 61000", "61000, 61000, 61000");
        }
        cell_fall ("delay_3x3") {
          values ("19000, 19000, 19000", "19000, 19000, 19000", "19000, 19000, 19000");
        }
        fall_transition ("delay_3x3") {
          values ("67000, 67000, 67000", "67000, 67000, 67000", "67000, 67000, 67000");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise ("delay_3x3") {
          values ("17000, 17000, 17000", "17000, 17000, 17000", "17000, 17000, 17000");
        }
        rise_transition ("delay_3x3") {
          values ("71000, 71000, 71000", "71000, 71000, 71000", "71000, 71000, 71000");
        }
        cell_fall ("delay_3x3") {
          values ("13000, 13000, 13000", "13000, 13000, 13000", "13000, 13000, 13000");
        }
        fall_transition ("delay_3x3") {
          values ("73000, 73000, 73000", "73000, 73000, 73000", "73000, 73000, 73000");
        }
      }
    }
  }
}

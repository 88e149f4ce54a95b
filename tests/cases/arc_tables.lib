/* Pad-to-core timing tables of made-up pad cells, for the flatness check of correlate */
library (arc_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_max_transition : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  operating_conditions (corner) {
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 3");
    index_2 ("0.01, 0.2");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.2");
    index_2 ("0.1, 1, 3");
  }
  cell (pad_first_column) {
    pin (pad) {
      direction : input;
      capacitance : 1.5;
    }
    pin (p2c) {
      direction : output;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ("0.951, 2.0", "0.97, 2.01", "1.0, 2.02");
        }
        cell_fall (slew_by_load) {
          values ("0.949, 2.0", "0.97, 2.01", "1.0, 2.02");
        }
      }
    }
  }
  cell (pad_second_column) {
    pin (pad) {
      direction : input;
      capacitance : 1.5;
    }
    pin (p2c) {
      direction : output;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ("2.0, 0.951", "2.01, 0.97", "2.02, 1.0");
        }
        cell_fall (slew_by_load) {
          values ("2.0, 0.949", "2.01, 0.97", "2.02, 1.0");
        }
      }
    }
  }
  cell (pad_load_first) {
    pin (pad) {
      direction : input;
      capacitance : 1.5;
    }
    pin (p2c) {
      direction : output;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        cell_rise (load_by_slew) {
          values ("1.0, 1.0, 1.0", "2.0, 2.0, 2.0");
        }
      }
    }
  }
  cell (pad_short_row) {
    pin (pad) {
      direction : input;
      capacitance : 1.5;
    }
    pin (p2c) {
      direction : output;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ("1.0, 1.0", "1.0", "1.0, 1.0");
        }
      }
    }
  }
}

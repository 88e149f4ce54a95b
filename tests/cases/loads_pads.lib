library (loads_pads) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_max_transition : 1200;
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
  lu_table_template (slew_load_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 100, 400");
    index_2 ("1000, 3000, 7000");
  }
  lu_table_template (load_slew_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1000, 3000, 7000");
    index_2 ("20, 100, 400");
  }
  lu_table_template (load_only_3) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1000, 3000, 7000");
  }
  cell (pad_table) {
    pin (pad) {
      direction : output;
      max_capacitance : 2500;
      capacitance : 170;
      rise_capacitance_range (150, 200);
      fall_capacitance : 180;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slew_load_3x3) {
          values ("900, 1500, 2700", "950, 1560, 2800", "1100, 1700, 3000");
        }
        rise_transition (slew_load_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1000, 3000, 7000");
          values ( \
            "500, 1100, 2500", \
            "560, 1180, 2620", \
            "700, 1400, 2900" \
          );
        }
        fall_transition (load_slew_3x3) {
          index_1 ("1000, 3000, 7000");
          index_2 ("20, 100, 400");
          values ( \
            "600, 660, 800", \
            "1200, 1280, 1500", \
            "2600, 2720, 3000" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        rise_transition (slew_load_3x3) {
          values ("400, 1000, 2400", "410, 1010, 2410", "420, 1020, 2420");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        rise_transition (slew_load_3x3) {
          values ("300, 300, 300", "310, 310, 310", "320, 320, 320");
        }
      }
    }
    pin (c2p) {
      direction : input;
      capacitance : 40;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 10;
    }
  }
  cell (pad_limit) {
    pin (pad) {
      direction : output;
      max_capacitance : 2500;
      max_transition : 900;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        rise_transition (load_only_3) {
          values ("500, 1100, 2500");
        }
        fall_transition (slew_load_3x3) {
          values ("900, 800, 700", "900, 800, 700", "900, 800, 700");
        }
      }
    }
    pin (c2p) {
      direction : input;
    }
  }
  cell (pad_garbled_value) {
    pin (pad) {
      direction : output;
      max_capacitance : 2500;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        rise_transition (slew_load_3x3) {
          values ("500, 1100, 2500", "560, 1l80, 2620", "700, 1400, 2900");
        }
      }
    }
    pin (c2p) {
      direction : input;
    }
  }
  cell (pad_short_row) {
    pin (pad) {
      direction : output;
      max_capacitance : 2500;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        rise_transition (slew_load_3x3) {
          values ("500, 1100, 2500", "560, 2620", "700, 1400, 2900");
        }
      }
    }
    pin (c2p) {
      direction : input;
    }
  }
  cell (pad_no_limit) {
    pin (pad) {
      direction : output;
      capacitance : 170;
    }
    pin (c2p) {
      direction : input;
    }
  }
}

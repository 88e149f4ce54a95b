library (drive_no_current) {
  current_unit : "1uA";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  cell (sg13g2_IOPadOut16mA) {
    pad_cell : true;
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      output_voltage : "pad";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
      }
    }
    pin (c2p) {
      direction : "input";
      drive_current : 16;
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pad_cell : true;
    pin (p2c) {
      direction : "output";
      drive_current : 30;
    }
  }
  cell (sg13g2_IOPadOut4mA) {
    pad_cell : true;
    pin (pad) {
      direction : "output";
      drive_current : "four";
    }
  }
}

library (libchar_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A, B, C) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : inout;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 27.216;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D, GATE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}

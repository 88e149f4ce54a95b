library (libcheck_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    pin (A, B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D, RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
}

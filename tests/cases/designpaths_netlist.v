// A register pair with a select net of three pins, the case of the path bench's binding tests.
module pair (clk, rst_n, a, b, y);
  input clk;
  input rst_n;
  input a;
  input [1:0] b;
  output y;
  wire q;
  wire x0;
  wire x1;
  wire x2;
  sg13g2_dfrbp_1 launch (
    .CLK(clk),
    .D(a),
    .Q(q),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sg13g2_mux2_1 pick0 (
    .A0(b[0]),
    .A1(b[1]),
    .S(q),
    .X(x0)
  );
  sg13g2_mux2_1 pick1 (
    .A0(b[1]),
    .A1(b[0]),
    .S(q),
    .X(x1)
  );
  sg13g2_nand2_1 gate (
    .A(q),
    .B(a),
    .Y(x2)
  );
  sg13g2_dfrbp_1 capture (
    .CLK(clk),
    .D(x0),
    .Q(y),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 spare (
    .CLK(clk),
    .D(x1),
    .Q(),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 sink (
    .A(x2),
    .Y()
  );
endmodule

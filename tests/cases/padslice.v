// Four short pad paths of the SG13G2 I/O library, each through its own instances.
module padslice (
    input  clk,
    input  rst_n,
    input  a2_high,
    input  b1_low,
    input  sel_low,
    input  en_high,
    input  en_low,
    input  c2p_low,
    input  d_out16,
    input  d_io30,
    input  pad_in,
    input  pad_io30_in,
    output pad_out16,
    output pad_io30_out,
    output q_in,
    output q_io30_in
);

    // out16: register, a21oi, mux2, buf_8, output pad
    wire out16_q, out16_qn, out16_y, out16_x, out16_c2p;
    sg13g2_dfrbp_1 out16_reg (.CLK(clk), .D(d_out16), .RESET_B(rst_n), .Q(out16_q), .Q_N(out16_qn));
    sg13g2_a21oi_1 out16_nand (.A1(out16_q), .A2(a2_high), .B1(b1_low), .Y(out16_y));
    sg13g2_mux2_1 out16_mux (.A0(out16_y), .A1(b1_low), .S(sel_low), .X(out16_x));
    sg13g2_buf_8 out16_buf (.A(out16_x), .X(out16_c2p));
    sg13g2_IOPadOut16mA out16_pad (.c2p(out16_c2p), .pad(pad_out16));

    // io30_out: the same chain into the bidirectional pad, driver enabled
    wire io30o_q, io30o_qn, io30o_y, io30o_x, io30o_c2p, io30o_p2c;
    sg13g2_dfrbp_1 io30o_reg (.CLK(clk), .D(d_io30), .RESET_B(rst_n), .Q(io30o_q), .Q_N(io30o_qn));
    sg13g2_a21oi_1 io30o_nand (.A1(io30o_q), .A2(a2_high), .B1(b1_low), .Y(io30o_y));
    sg13g2_mux2_1 io30o_mux (.A0(io30o_y), .A1(b1_low), .S(sel_low), .X(io30o_x));
    sg13g2_buf_8 io30o_buf (.A(io30o_x), .X(io30o_c2p));
    sg13g2_IOPadInOut30mA io30o_pad (.c2p(io30o_c2p), .c2p_en(en_high), .p2c(io30o_p2c), .pad(pad_io30_out));

    // in: input pad, a21oi, mux2 into a register
    wire in_p2c, in_y, in_x, in_qn;
    sg13g2_IOPadIn in_pad (.pad(pad_in), .p2c(in_p2c));
    sg13g2_a21oi_1 in_nand (.A1(in_p2c), .A2(a2_high), .B1(b1_low), .Y(in_y));
    sg13g2_mux2_1 in_mux (.A0(in_y), .A1(b1_low), .S(sel_low), .X(in_x));
    sg13g2_dfrbp_1 in_reg (.CLK(clk), .D(in_x), .RESET_B(rst_n), .Q(q_in), .Q_N(in_qn));

    // io30_in: the bidirectional pad as an input, driver disabled
    wire io30i_p2c, io30i_y, io30i_x, io30i_qn;
    sg13g2_IOPadInOut30mA io30i_pad (.c2p(c2p_low), .c2p_en(en_low), .p2c(io30i_p2c), .pad(pad_io30_in));
    sg13g2_a21oi_1 io30i_nand (.A1(io30i_p2c), .A2(a2_high), .B1(b1_low), .Y(io30i_y));
    sg13g2_mux2_1 io30i_mux (.A0(io30i_y), .A1(b1_low), .S(sel_low), .X(io30i_x));
    sg13g2_dfrbp_1 io30i_reg (.CLK(clk), .D(io30i_x), .RESET_B(rst_n), .Q(q_io30_in), .Q_N(io30i_qn));

endmodule

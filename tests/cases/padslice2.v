// Four more short pad paths of the SG13G2 I/O library, on pad and stdcell kinds that padslice does not use.
module padslice2 (
    input  clk,
    input  rst_n,
    input  side_high,
    input  side_low,
    input  en_high,
    input  en_low,
    input  c2p_low,
    input  d_out4,
    input  d_tri30,
    input  d_io16,
    input  pad_io4_in,
    output pad_out4,
    output pad_tri30,
    output pad_io16_out,
    output q_io4_in
);

    // out4: register, nand3, o21ai, buf_2, 4 mA output pad
    wire out4_q, out4_qn, out4_y, out4_z, out4_c2p;
    sg13g2_dfrbp_2 out4_reg (.CLK(clk), .D(d_out4), .RESET_B(rst_n), .Q(out4_q), .Q_N(out4_qn));
    sg13g2_nand3_1 out4_nand (.A(out4_q), .B(side_high), .C(side_high), .Y(out4_y));
    sg13g2_o21ai_1 out4_oai (.A1(out4_y), .A2(side_low), .B1(side_high), .Y(out4_z));
    sg13g2_buf_2 out4_buf (.A(out4_z), .X(out4_c2p));
    sg13g2_IOPadOut4mA out4_pad (.c2p(out4_c2p), .pad(pad_out4));

    // tri30: register, nor3, inv_2 into the three-state 30 mA pad, driver enabled
    wire tri30_q, tri30_y, tri30_c2p;
    sg13g2_dfrbpq_1 tri30_reg (.CLK(clk), .D(d_tri30), .RESET_B(rst_n), .Q(tri30_q));
    sg13g2_nor3_1 tri30_nor (.A(tri30_q), .B(side_low), .C(side_low), .Y(tri30_y));
    sg13g2_inv_2 tri30_inv (.A(tri30_y), .Y(tri30_c2p));
    sg13g2_IOPadTriOut30mA tri30_pad (.c2p(tri30_c2p), .c2p_en(en_high), .pad(pad_tri30));

    // io16_out: register, a22oi, xnor2, and2_2 into the bidirectional 16 mA pad, driver enabled
    wire io16o_q, io16o_y, io16o_x, io16o_c2p, io16o_p2c;
    sg13g2_dfrbpq_2 io16o_reg (.CLK(clk), .D(d_io16), .RESET_B(rst_n), .Q(io16o_q));
    sg13g2_a22oi_1 io16o_aoi (.A1(io16o_q), .A2(side_high), .B1(side_low), .B2(side_low), .Y(io16o_y));
    sg13g2_xnor2_1 io16o_xnor (.A(io16o_y), .B(side_low), .Y(io16o_x));
    sg13g2_and2_2 io16o_and (.A(io16o_x), .B(side_high), .X(io16o_c2p));
    sg13g2_IOPadInOut16mA io16o_pad (.c2p(io16o_c2p), .c2p_en(en_high), .p2c(io16o_p2c), .pad(pad_io16_out));

    // io4_in: the bidirectional 4 mA pad as an input, driver disabled, then or2, nand2, xor2 into a register
    wire io4i_p2c, io4i_x, io4i_y, io4i_d;
    sg13g2_IOPadInOut4mA io4i_pad (.c2p(c2p_low), .c2p_en(en_low), .p2c(io4i_p2c), .pad(pad_io4_in));
    sg13g2_or2_1 io4i_or (.A(io4i_p2c), .B(side_low), .X(io4i_x));
    sg13g2_nand2_1 io4i_nand (.A(io4i_x), .B(side_high), .Y(io4i_y));
    sg13g2_xor2_1 io4i_xor (.A(io4i_y), .B(side_low), .X(io4i_d));
    sg13g2_dfrbpq_1 io4i_reg (.CLK(clk), .D(io4i_d), .RESET_B(rst_n), .Q(q_io4_in));

endmodule

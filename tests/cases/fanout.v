// A register bench for whole timed paths on a written stdcell Liberty, with nets of 1, 4, 16 and 32 pins.
module fanout (
    input             clk,
    input             rst_n,
    input      [31:0] a,
    input      [31:0] b,
    input      [7:0]  c,
    input             sel,
    input             en,
    input      [2:0]  shift,
    output reg [31:0] picked,
    output reg [15:0] gated,
    output reg [31:0] blocked,
    output reg [8:0]  sum,
    output reg [7:0]  rotated,
    output reg [3:0]  spread,
    output reg        chained
);
    reg [31:0] a_q, b_q;
    reg [7:0]  c_q;
    reg        sel_q, en_q;
    reg [2:0]  shift_q;

    // INPUT REGISTERS
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a_q     <= 32'd0;
            b_q     <= 32'd0;
            c_q     <= 8'd0;
            sel_q   <= 1'b0;
            en_q    <= 1'b0;
            shift_q <= 3'd0;
        end else begin
            a_q     <= a;
            b_q     <= b;
            c_q     <= c;
            sel_q   <= sel;
            en_q    <= en;
            shift_q <= shift;
        end

    // NETS OF 32 AND 16 PINS
    // Placed as cells, so that abc keeps the fanout as drawn: a register on 32 mux selects, an
    // inverter on 16 gates and the strong buffer on 32.
    wire [31:0] picked_d, blocked_d;
    wire [15:0] gated_d;
    wire        en_n, en_strong;
    sg13g2_inv_1 en_inv (.A(en_q), .Y(en_n));
    sg13g2_buf_8 en_buf (.A(en_q), .X(en_strong));
    genvar i;
    generate
        for (i = 0; i < 32; i = i + 1) begin : wide
            sg13g2_mux2_1 pick (.A0(b_q[i]), .A1(a_q[i]), .S(sel_q), .X(picked_d[i]));
            sg13g2_nor2_1 block (.A(en_strong), .B(a_q[i]), .Y(blocked_d[i]));
        end
        for (i = 0; i < 16; i = i + 1) begin : half
            sg13g2_nand2_1 gate (.A(en_n), .B(b_q[i]), .Y(gated_d[i]));
        end
    endgenerate

    // A NET OF 4 PINS
    wire spread_net;
    wire [3:0] spread_d;
    sg13g2_nand2_1 spread_nand (.A(c_q[0]), .B(c_q[1]), .Y(spread_net));
    sg13g2_inv_1 spread_inv (.A(spread_net), .Y(spread_d[0]));
    sg13g2_nor2_1 spread_nor (.A(spread_net), .B(c_q[2]), .Y(spread_d[1]));
    sg13g2_a21oi_1 spread_aoi (.A1(spread_net), .A2(c_q[3]), .B1(c_q[4]), .Y(spread_d[2]));
    sg13g2_mux2_1 spread_mux (.A0(c_q[5]), .A1(c_q[6]), .S(spread_net), .X(spread_d[3]));

    // A CHAIN THROUGH EVERY CELL
    wire [12:1] link;
    generate
        for (i = 0; i < 2; i = i + 1) begin : chain
            sg13g2_inv_1 inv (.A(i == 0 ? c_q[7] : link[6*i]), .Y(link[6*i+1]));
            sg13g2_nand2_1 nand2 (.A(link[6*i+1]), .B(a_q[i]), .Y(link[6*i+2]));
            sg13g2_nor2_1 nor2 (.A(link[6*i+2]), .B(b_q[i]), .Y(link[6*i+3]));
            sg13g2_a21oi_1 aoi (.A1(link[6*i+3]), .A2(a_q[i+2]), .B1(b_q[i+2]), .Y(link[6*i+4]));
            sg13g2_mux2_1 mux (.A0(link[6*i+4]), .A1(c_q[i]), .S(sel), .X(link[6*i+5]));
            sg13g2_buf_8 buf8 (.A(link[6*i+5]), .X(link[6*i+6]));
        end
    endgenerate

    // AN ADDER AND A ROTATOR, MAPPED BY ABC
    wire [8:0] sum_d = a_q[7:0] + b_q[7:0] + c_q;
    wire [15:0] doubled = {c_q, c_q} >> shift_q;
    wire [7:0] rotated_d = doubled[7:0] ^ {8{sum_d[8]}};

    // OUTPUT REGISTERS
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            picked  <= 32'd0;
            gated   <= 16'd0;
            blocked <= 32'd0;
            sum     <= 9'd0;
            rotated <= 8'd0;
            spread  <= 4'd0;
            chained <= 1'b0;
        end else begin
            picked  <= picked_d;
            gated   <= gated_d;
            blocked <= blocked_d;
            sum     <= sum_d;
            rotated <= rotated_d;
            spread  <= spread_d;
            chained <= link[12];
        end
endmodule

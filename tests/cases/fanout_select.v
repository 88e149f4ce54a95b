// The select net of tests/cases/fanout.v alone: a register on the selects of 32 muxes, each into a register.
module select (
    input             clk,
    input             rst_n,
    input      [31:0] a,
    input      [31:0] b,
    input             sel,
    output reg [31:0] picked
);
    reg [31:0] a_q, b_q;
    reg        sel_q;
    wire [31:0] picked_d;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a_q   <= 32'd0;
            b_q   <= 32'd0;
            sel_q <= 1'b0;
        end else begin
            a_q   <= a;
            b_q   <= b;
            sel_q <= sel;
        end

    genvar i;
    generate
        for (i = 0; i < 32; i = i + 1) begin : wide
            sg13g2_mux2_1 pick (.A0(b_q[i]), .A1(a_q[i]), .S(sel_q), .X(picked_d[i]));
        end
    endgenerate

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            picked <= 32'd0;
        else
            picked <= picked_d;
endmodule

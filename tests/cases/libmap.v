// A small design that Yosys maps on a written stdcell Liberty alone: a register bank with an
// active-low asynchronous clear, a mux in front of it, an adder and a little random logic.
module libmap (
    input        clk,
    input        rst_n,
    input        load,
    input  [3:0] a,
    input  [3:0] b,
    output reg [3:0] q,
    output       y
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 4'b0000;
        else
            q <= load ? a : q + b;

    assign y = ~((q[0] & q[1]) | q[2]) ^ q[3];
endmodule

// Output, three-state and bidirectional pads on ports declared in the module body.
module loads_ports (c2p_a, c2p_b, en, pad_a, pad_b, pad_c, core_c);
    input c2p_a, c2p_b;
    input en;
    output pad_a;
    inout pad_b;
    input pad_c;
    output core_c;
    wire spare, p2c_b;

    sg13g2_IOPadTriOut16mA tri_pad (.c2p(c2p_a), .c2p_en(en), .pad(pad_a));
    sg13g2_IOPadInOut4mA bidir_pad (.c2p(c2p_b), .c2p_en(en), .p2c(p2c_b), .pad(pad_b));
    sg13g2_IOPadInOut4mA input_pad (.c2p(c2p_b), .c2p_en(en), .p2c(core_c), .pad(pad_c));
    /* sg13g2_IOPadOut4mA commented_pad (.c2p(c2p_a), .pad(pad_a)); */
    sg13g2_IOPadOut4mA inner_pad (.c2p(c2p_a), .pad(spare));
endmodule

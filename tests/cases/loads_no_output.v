// Pad inputs only: an input pad and a bidirectional pad on a module input.
module loads_no_output (pad_in, pad_io, en_low, c2p_low, q_in, q_io);
    input pad_in, pad_io, en_low, c2p_low;
    output q_in, q_io;

    sg13g2_IOPadIn in_pad (.pad(pad_in), .p2c(q_in));
    sg13g2_IOPadInOut30mA io_pad (.c2p(c2p_low), .c2p_en(en_low), .p2c(q_io), .pad(pad_io));
endmodule

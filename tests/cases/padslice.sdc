# Clock and side inputs
create_clock -name clk -period 20 [get_ports clk]
# write_path_spice does not take this transition. It ramps each clock edge of a register deck over
# the kit's least input transition of CLK (18.6 ps, 31 ps from rail to rail), and its times, printed to
# four significant digits, widen the launch edge at 22 ns to 40 ps, 24 ps between 20 and 80 percent.
set_clock_transition 0.024 [get_clocks clk]
set_case_analysis 1 [get_ports {rst_n a2_high en_high}]
set_case_analysis 0 [get_ports {b1_low sel_low en_low c2p_low}]

# Pad inputs
set_input_delay 0 -clock clk [get_ports {pad_in pad_io30_in d_out16 d_io30}]
set_input_transition 0.5 [get_ports {pad_in pad_io30_in}]
set_input_transition 0.05 [get_ports {d_out16 d_io30}]

# Pad outputs
set_output_delay 0 -clock clk [get_ports {pad_out16 pad_io30_out q_in q_io30_in}]
set_load 4 [get_ports {pad_out16 pad_io30_out}]

# Bidirectional pads
# The enable of both sg13g2_IOPadInOut30mA is held, and OpenSTA still gives the pad pin the slew of
# the three-state arcs (1.90 ns against a 1.20 ns max_transition); the driver of io30i_pad is off.
set_disable_timing -from c2p_en -to pad [get_cells {io30o_pad io30i_pad}]
set_disable_timing -from c2p -to pad [get_cells io30i_pad]

# The enables are held and their arcs cut, so the pads are timed from c2p alone
set_input_transition 0.1 [get_ports {c2p_a c2p_b}]
set_case_analysis 1 [get_ports en]
set_disable_timing -from c2p_en -to pad [get_cells {tri_pad bidir_pad input_pad}]
set_load 0.3 [get_ports {pad_a pad_b}]

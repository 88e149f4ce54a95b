# Core inputs, the enable among them, rise and fall at transitions far apart
set_input_transition -rise 0.05 [get_ports {c2p_a c2p_b en}]
set_input_transition -fall 0.4 [get_ports {c2p_a c2p_b en}]
set_load 0.3 [get_ports {pad_a pad_b}]

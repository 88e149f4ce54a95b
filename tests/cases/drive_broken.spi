* pad cells whose driver is a subcircuit that no netlist defines
.subckt sg13g2_IOPadOut16mA vss vdd iovss iovdd c2p pad
Xdriver iovss iovdd c2p pad sg13g2_MissingDriver
.ends sg13g2_IOPadOut16mA

.subckt sg13g2_IOPadInOut30mA vss vdd iovss iovdd p2c c2p c2p_en pad
Xdriver iovss iovdd c2p pad sg13g2_MissingDriver
.ends sg13g2_IOPadInOut30mA

* a pad cell with a port the drive check has no bias for, and one split over a continuation line
.subckt sg13g2_IOPadOut16mA vss vdd iovss iovdd c2p pad ie
.ends sg13g2_IOPadOut16mA

.subckt sg13g2_IOPadInOut30mA vss vdd iovss iovdd
+ p2c c2p c2p_en pad
.ends sg13g2_IOPadInOut30mA

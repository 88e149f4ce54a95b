* Pad input through a series resistor, and a pull-up held off through a resistor
.subckt stagemap_tied vdd vss iovdd iovss pad core
Xres pad padres sub! rppd l=2.0um w=1.0um
Xn_hvinv vss padres padres_n vss sg13_hv_nmos
+ l=0.45um w=2.65um
Xp_hvinv vdd padres padres_n vdd sg13_hv_pmos l=0.45um w=4.65um
Xroff iovdd off sub! rppd l=12.9um w=0.5um
Xp_off core off vdd vdd sg13_hv_pmos l=0.6um w=6.66um m=2
Xn_lvinv core padres_n vss vss sg13_lv_nmos l=130.00n w=2.75u
Xp_lvinv core padres_n vdd vdd sg13_lv_pmos l=130.00n w=4.75u
Xdiode iovss pad dantenna l=0.64um w=0.48um
.ends stagemap_tied

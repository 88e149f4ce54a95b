* Select path of tests/cases/fanout.v and tests/cases/fanout_select.v written by hand: a register on the selects of 32 muxes, one of which feeds a capturing register
* The kit's model sections and stdcell netlist take the places of @MODELS@ and @NETLIST@.
@MODELS@
.include @NETLIST@
.temp 25

vvdd vdd 0 1.2
vvss vss 0 0

* clock at 50 ps between 20 and 80 percent, 83.33 ps from rail to rail
vclk clk 0 pwl(0 0 1n 0 1.083333n 1.2)

* launch register, cleared at first, then released with its data high
vclear clear 0 pwl(0 0 0.2n 0 0.21n 1.2)
vdata data 0 1.2
xlaunch select select_n clk data clear vdd vss sg13g2_dfrbp_1

* the mux on the path: its output falls as the select rises
va0 high 0 1.2
va1 low 0 0
xpick0 picked0 high low select vdd vss sg13g2_mux2_1
vhold hold 0 0
xcapture captured captured_n hold picked0 vdd vdd vss sg13g2_dfrbp_1

* 31 more muxes on the select, whose outputs rise with it into a register's data pin (1.68246 fF,
* the largest capacitance that the kit's Liberty gives sg13g2_dfrbp_1 D at typ_1p20V_25C)
xpick1 picked1 low high select vdd vss sg13g2_mux2_1
cpicked1 picked1 0 1.68246f
xpick2 picked2 low high select vdd vss sg13g2_mux2_1
cpicked2 picked2 0 1.68246f
xpick3 picked3 low high select vdd vss sg13g2_mux2_1
cpicked3 picked3 0 1.68246f
xpick4 picked4 low high select vdd vss sg13g2_mux2_1
cpicked4 picked4 0 1.68246f
xpick5 picked5 low high select vdd vss sg13g2_mux2_1
cpicked5 picked5 0 1.68246f
xpick6 picked6 low high select vdd vss sg13g2_mux2_1
cpicked6 picked6 0 1.68246f
xpick7 picked7 low high select vdd vss sg13g2_mux2_1
cpicked7 picked7 0 1.68246f
xpick8 picked8 low high select vdd vss sg13g2_mux2_1
cpicked8 picked8 0 1.68246f
xpick9 picked9 low high select vdd vss sg13g2_mux2_1
cpicked9 picked9 0 1.68246f
xpick10 picked10 low high select vdd vss sg13g2_mux2_1
cpicked10 picked10 0 1.68246f
xpick11 picked11 low high select vdd vss sg13g2_mux2_1
cpicked11 picked11 0 1.68246f
xpick12 picked12 low high select vdd vss sg13g2_mux2_1
cpicked12 picked12 0 1.68246f
xpick13 picked13 low high select vdd vss sg13g2_mux2_1
cpicked13 picked13 0 1.68246f
xpick14 picked14 low high select vdd vss sg13g2_mux2_1
cpicked14 picked14 0 1.68246f
xpick15 picked15 low high select vdd vss sg13g2_mux2_1
cpicked15 picked15 0 1.68246f
xpick16 picked16 low high select vdd vss sg13g2_mux2_1
cpicked16 picked16 0 1.68246f
xpick17 picked17 low high select vdd vss sg13g2_mux2_1
cpicked17 picked17 0 1.68246f
xpick18 picked18 low high select vdd vss sg13g2_mux2_1
cpicked18 picked18 0 1.68246f
xpick19 picked19 low high select vdd vss sg13g2_mux2_1
cpicked19 picked19 0 1.68246f
xpick20 picked20 low high select vdd vss sg13g2_mux2_1
cpicked20 picked20 0 1.68246f
xpick21 picked21 low high select vdd vss sg13g2_mux2_1
cpicked21 picked21 0 1.68246f
xpick22 picked22 low high select vdd vss sg13g2_mux2_1
cpicked22 picked22 0 1.68246f
xpick23 picked23 low high select vdd vss sg13g2_mux2_1
cpicked23 picked23 0 1.68246f
xpick24 picked24 low high select vdd vss sg13g2_mux2_1
cpicked24 picked24 0 1.68246f
xpick25 picked25 low high select vdd vss sg13g2_mux2_1
cpicked25 picked25 0 1.68246f
xpick26 picked26 low high select vdd vss sg13g2_mux2_1
cpicked26 picked26 0 1.68246f
xpick27 picked27 low high select vdd vss sg13g2_mux2_1
cpicked27 picked27 0 1.68246f
xpick28 picked28 low high select vdd vss sg13g2_mux2_1
cpicked28 picked28 0 1.68246f
xpick29 picked29 low high select vdd vss sg13g2_mux2_1
cpicked29 picked29 0 1.68246f
xpick30 picked30 low high select vdd vss sg13g2_mux2_1
cpicked30 picked30 0 1.68246f
xpick31 picked31 low high select vdd vss sg13g2_mux2_1
cpicked31 picked31 0 1.68246f

.measure tran path trig v(clk) val=0.6 rise=1 targ v(picked0) val=0.6 fall=1
.tran 1p 3n 0 10p
.end

* Path from launch/Q ^ to capture/D v
.include "models.sp"
.include "emitted.sp_1.subckt"
.tran 1e-13 1.55e-08

.print tran v(clk) v(launch/CLK) v(launch/Q) v(pick0/S) v(pick0/X) v(capture/D)

**************
* Input source
**************

v1 clk 0 pwl(
+0.000e+00 0.000e+00
+4.916e-10 0.000e+00
+5.084e-10 1.200e+00
+2.992e-09 1.200e+00
+3.008e-09 0.000e+00
+5.492e-09 0.000e+00
+5.508e-09 1.200e+00
+7.992e-09 1.200e+00
+8.008e-09 0.000e+00
+1.550e-08 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 clk launch/CLK stage1
xstage2 launch/CLK launch/Q pick0/S stage2
xstage3 pick0/S pick0/X capture/D stage3

***************
* Stage subckts
***************

.subckt stage1 clk launch/CLK
* Net clk
* Net has no parasitics.
R1 clk capture/CLK 1.000e-04
R2 clk launch/CLK 1.000e-04
R3 clk spare/CLK 1.000e-04
.ends

.subckt stage2 launch/CLK launch/Q pick0/S
* Gate launch CLK -> Q
xlaunch launch/Q launch/Q_N launch/CLK launch/D launch/RESET_B launch/VDD launch/VSS sg13g2_dfrbp_1
v1 launch/D 0 1.200
v2 launch/RESET_B 0 0.000
v3 launch/VDD 0 1.200
v4 launch/VSS 0 0.000

* Load pins
xpick1 pick1/X pick1/A0 pick1/A1 pick1/S pick1/VDD pick1/VSS sg13g2_mux2_1
v5 pick1/A0 0 0.000
v6 pick1/A1 0 0.000
v7 pick1/VDD 0 1.200
v8 pick1/VSS 0 0.000

xgate gate/Y gate/A gate/B gate/VDD gate/VSS sg13g2_nand2_1
v9 gate/B 0 0.000
v10 gate/VDD 0 1.200
v11 gate/VSS 0 0.000

* Net q
* Net has no parasitics.
R1 launch/Q pick0/S 1.000e-04
R2 launch/Q pick1/S 1.000e-04
R3 launch/Q gate/A 1.000e-04
.ends

.subckt stage3 pick0/S pick0/X capture/D
* Gate pick0 S -> X
xpick0 pick0/X pick0/A0 pick0/A1 pick0/S pick0/VDD pick0/VSS sg13g2_mux2_1
v1 pick0/A0 0 0.000
v2 pick0/A1 0 1.200
v3 pick0/VDD 0 1.200
v4 pick0/VSS 0 0.000

* Load pins
* Net x0
* Net has no parasitics.
R1 pick0/X capture/D 1.000e-04
.ends

.end

* akaspike top level

.include akaspike_core.sp
.include ../build/logic/select_ctrl.sp

.subckt akaspike e0 e1 e2 e3 ref out_p out_n vtune0 vtune1 vtune2 vtune3
+ sel0 sel1 clk rst_n vdd vss vddd

Xcore e0 e1 e2 e3 ref out_p out_n vtune0 vtune1 vtune2 vtune3 en0 en1 en2 en3 park rst_ch
+ vdd vss vddd akaspike_core

Xlogic clk rst_n sel0 sel1 en0 en1 en2 en3 park rst_ch vddd vss select_ctrl

* wire loads from the logic to the level shifters
Xw_en0 en0 vss cparasitic c=20f
Xw_en1 en1 vss cparasitic c=20f
Xw_en2 en2 vss cparasitic c=20f
Xw_en3 en3 vss cparasitic c=20f
Xw_park park vss cparasitic c=20f
Xw_rst rst_ch vss cparasitic c=20f
.ends

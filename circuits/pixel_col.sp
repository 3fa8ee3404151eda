* pixel_col
* The leaf cells and core_col come from the sign-off netlist or an include of the bench.
.subckt pixel_col vdda vddd vss pd rst rst_n clk vbpc vcpc vdk vddk trim4 trim3 trim2 trim1 trim0
+ q0 q1 q2 q3 q4 q5 q6 q7 done
xcore pd rst rst rst vbpc vcpc vdk vddk trim4 trim3 trim2 trim1 trim0 done vdda vss core_col
xshift done stop vdda vddd vss level_shifter
xcount clk rst_n stop q0 q1 q2 q3 q4 q5 q6 q7 vddd vss counter

* wires outside the core, estimates
cw_done done vss 2f
cw_stop stop vss 1f
cw_clk clk vss 10f      ; clock line across the pixel
.ends pixel_col

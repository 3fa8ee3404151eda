* pixel
* The leaf cells come from the sign-off netlist or an include of the bench.

* comparator, trim mirror and latch, as the DC benches load them
.subckt comparator_core vin x1 vbp vcp out pdn done iref trim4 trim3 trim2 trim1 trim0 rst vdda vss
xcomp vin x1 vbp vcp pdn out vdda vss comparator
xbias iref trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda vss bias_mirror
xlatch out rst done pdn vdda vss stop_latch

* wires between the cells, estimates until the core is drawn
cw_x1 x1 vss 3f        ; 20 um from the cascode to the input drain
cw_vbp vbp vss 2f
cw_vcp vcp vss 2f
cw_out out vss 1f
cw_pdn pdn vss 2f      ; runs to both comparator and mirror
.ends comparator_core

* whole pixel, the counter view comes from the bench
.subckt pixel vdda vddd vss pd rst rst_n clk iref trim4 trim3 trim2 trim1 trim0
+ q0 q1 q2 q3 q4 q5 q6 q7 done
xreset pd rst vdda vss pd_reset
xcore pd x1 vbp vcp out pdn done iref trim4 trim3 trim2 trim1 trim0 rst vdda vss comparator_core
xshift done stop vdda vddd vss level_shifter
xcount clk rst_n stop q0 q1 q2 q3 q4 q5 q6 q7 vddd vss counter

* wires between the cells, estimates until the core is drawn
cw_pd pd vss 2f        ; reset source to comparator gate
cw_done done vss 2f
cw_stop stop vss 1f
cw_clk clk vss 10f      ; clock line across the pixel
.ends pixel

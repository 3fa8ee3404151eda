* counter through d_cosim
.subckt counter clk rst_n stop q0 q1 q2 q3 q4 q5 q6 q7 vddd vss

* Load the inputs like the gate netlist
cclk clk vss 5f
crst rst_n vss 41f
cstop stop vss 3f

* Sense the inputs at half the supply
rupper vddd half 1g
rlower half vss 1g
asense [%vd(clk half) %vd(rst_n half) %vd(stop half)] [dclk drst dstop] sense
.model sense adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p

* Run the RTL
* The library path must be absolute, since every bench runs in its own folder.
* signoff replaces $ROOT by the project root. A plain ngspice run needs a copy
* of this file with $ROOT replaced.
alogic [dclk drst dstop] [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] logic
.model logic d_cosim simulation="$ROOT/build/counter_cosim.so"

* Drive the outputs between the rails
adrive [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7] [l0 l1 l2 l3 l4 l5 l6 l7] drive
.model drive dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bq0 q0 0 v=v(vss)+v(vddd,vss)*v(l0)
bq1 q1 0 v=v(vss)+v(vddd,vss)*v(l1)
bq2 q2 0 v=v(vss)+v(vddd,vss)*v(l2)
bq3 q3 0 v=v(vss)+v(vddd,vss)*v(l3)
bq4 q4 0 v=v(vss)+v(vddd,vss)*v(l4)
bq5 q5 0 v=v(vss)+v(vddd,vss)*v(l5)
bq6 q6 0 v=v(vss)+v(vddd,vss)*v(l6)
bq7 q7 0 v=v(vss)+v(vddd,vss)*v(l7)
.ends counter

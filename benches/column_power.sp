* column_power: mean power of a mid-scale conversion on the column lines, with the column's share
.include ../circuits/pixel_col.sp
.include ../build/counter_gates.sp
.param id=7.9n
.param topen=6u
.options method=gear reltol=1e-4 trtol=1

* supplies ramp with rst high, the latch starts where it powers up
vdd vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* column_bias and the other 63 pixels' gates on their own source. The
* feed's 10 Ohm puts their 30 pF of gate and junction on a node, because on
* the source's own branch they stop the step at clock edges at ff_hot.
vcol colsrc 0 pwl(0 0 1u {vdd})
rcol colsrc vddcol 10

* bench reference from its own supply, a PMOS mirror sourcing 1 uA into
* iref, which the column's share counts
vbench vb 0 {vdd}
iin rd 0 1u
xr1 rd rd vb vb sg13_hv_pmos w=4u l=10u
xr2 irefs rd vb vb sg13_hv_pmos w=4u l=10u
viref irefs iref 0

* photodiode, 8 x 8 um junction and photocurrent
xd 0 pd dantenna w=8u l=8u
iph pd 0 {id}

* controls through 1 kOhm with 1 ns edges
* rst stays high for 5 us once the supplies are up, the first reset after
* power-up. Reset opens on the rising clock edge at topen and rst_n rises on
* the falling edge after it, so the opening edge is not counted. csmp, the
* column's sample, falls a clock period after rst, and rst_b closes the
* other pixels' hold switches while rst is high.
vclk ck 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk ck clk 1k
vrst rs 0 pwl(0 0 1u {vdd} {topen} {vdd} {topen+1n} 0)
rrst rs rst 1k
vcsmp cs 0 pwl(0 0 1u {vdd} {topen+100n} {vdd} {topen+101n} 0)
rcsmp cs csmp 1k
vrstb rbs 0 pwl(0 0 {topen} 0 {topen+1n} {vdd})
rrstb rbs rst_b 1k
vrstn rn 0 pwl(0 0 {topen+50n} 0 {topen+51n} {vddd})
rrstn rn rst_n 1k
vt4 s4 0 pwl(0 0 1u {vdd})
rt4 s4 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* column foot
xcolumn iref csmp vbpc vcpc vddcol 0 column_bias

* the other 63 pixels, 69 units of 0.6/4 um and 4 um2 of 1 um cascode gate
* each, behind hold switches of the pixel's size
xholdb vbpc rst_b heldb vddcol sg13_hv_pmos w=18.9u l=0.4u ng=63
xholdcp vcpc rst_b heldc vddcol sg13_hv_pmos w=18.9u l=0.4u ng=63
xholdcn vcpc rst heldc 0 sg13_hv_nmos w=18.9u l=0.45u ng=63
xloadb vddcol heldb vddcol vddcol sg13_hv_pmos w=2608.2u l=4u ng=4347
xloadc1 vddcol heldc vddcol vddcol sg13_hv_pmos w=189u l=1u ng=63
xloadc2 vddcol heldc vddcol vddcol sg13_hv_pmos w=63u l=1u ng=63

* line wire estimates, 4.5 mm at about 0.2 fF/um
cwb vbpc 0 1p
cwc vcpc 0 1p

xpix vdda vddd 0 pd rst rst_n clk vbpc vcpc vdda vdda trim4 trim3 trim2 trim1 trim0
+ q0 q1 q2 q3 q4 q5 q6 q7 done pixel_col

.control
set num_threads=1
save v(vdda) v(vddd) v(colsrc) i(vdd) i(vddd) i(vcol) i(viref) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* The gate netlist stops with a time step too small at random clock edges,
* whatever the largest step. A tight truncation error (trtol=1) runs through.
tran 1n 22u 0 2n

* pixel's mean power from reset opening to done
let half = v(vdda)[length(v(vdda))-1]/2
set halfv = "$&half"
meas tran tdone when v(done)=$halfv rise=1
let pa = -v(vdda)*i(vdd)
let pd = -v(vddd)*i(vddd)
let pc = -v(colsrc)*i(vcol) + v(colsrc)*i(viref)
meas tran analog_avg avg pa from=6u to=tdone
meas tran logic_avg avg pd from=6u to=tdone

* The column draws its full reference for the 1.7 us of csmp in a frame of
* 1.2 us of reset and 256 clock periods, and its step-down current for the
* rest. Each comes from its settled part of this run.
meas tran column_sample avg pc from=4.8u to=6u
meas tran column_hold avg pc from=7u to=tdone
let frame = 1.2u + 256*100n
let column_power_uw = (column_sample*1.7u + column_hold*(frame - 1.7u))/frame*1e6
let pixel_analog_power_uw = analog_avg*1e6
let pixel_logic_power_uw = logic_avg*1e6
let pixel_power_uw = pixel_analog_power_uw + pixel_logic_power_uw
let column_share_uw = column_power_uw/64
let column_sample_uw = column_sample*1e6
let column_hold_uw = column_hold*1e6
let conversion_power_uw = pixel_power_uw + column_share_uw

* code held at the end of the run
let hd = v(vddd)[length(v(vddd))-1]/2
let last = length(v(q0)) - 1
let low4 = (v(q0)[last] gt hd) + 2*(v(q1)[last] gt hd) + 4*(v(q2)[last] gt hd) + 8*(v(q3)[last] gt hd)
let high4 = (v(q4)[last] gt hd) + 2*(v(q5)[last] gt hd) + 4*(v(q6)[last] gt hd) + 8*(v(q7)[last] gt hd)
let power_code = low4 + 16*high4

echo "conversion_power_uw = $&conversion_power_uw"
echo "pixel_power_uw = $&pixel_power_uw"
echo "pixel_analog_power_uw = $&pixel_analog_power_uw"
echo "pixel_logic_power_uw = $&pixel_logic_power_uw"
echo "column_share_uw = $&column_share_uw"
echo "column_sample_uw = $&column_sample_uw"
echo "column_hold_uw = $&column_hold_uw"
echo "power_code = $&power_code"
.endc
.end

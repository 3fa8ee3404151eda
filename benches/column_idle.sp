* column_idle: current after the trip on the column lines, with the column's share, clock running
.include ../circuits/pixel_col.sp
.include ../build/counter_gates.sp
.param id=4.9n
.param topen=6u
.options method=gear reltol=1e-4 cshunt=1e-17

* supplies ramp with rst high, the latch starts where it powers up
vdd vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* column_bias on its own source. The other 63 pixels only load the lines
* with gate and junction, which carries no current once they are held, so
* they are left out here and the column's hold current is shared by 64.
vcol colsrc 0 pwl(0 0 1u {vdd})
rcol colsrc vddcol 10

* bench reference from its own supply, a PMOS mirror sourcing 1 uA into
* iref, which the column's share counts
vbench vb 0 {vdd}
iin rd 0 1u
xr1 rd rd vb vb sg13_hv_pmos w=4u l=10u
xr2 irefs rd vb vb sg13_hv_pmos w=4u l=10u
viref irefs iref 0

* photodiode, 8 x 8 um junction, photocurrent for a code near 250
xd 0 pd dantenna w=8u l=8u
iph pd 0 {id}

* controls through 1 kOhm with 1 ns edges
* rst stays high for 5 us once the supplies are up, the first reset after
* power-up. Reset opens on the rising clock edge at topen and rst_n rises on
* the falling edge after it, so the opening edge is not counted. csmp, the
* column's sample, falls a clock period after rst. The clock keeps running
* after the trip.
vclk ck 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk ck clk 1k
vrst rs 0 pwl(0 0 1u {vdd} {topen} {vdd} {topen+1n} 0)
rrst rs rst 1k
vcsmp cs 0 pwl(0 0 1u {vdd} {topen+100n} {vdd} {topen+101n} 0)
rcsmp cs csmp 1k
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

* line wire estimates, 4.5 mm at about 0.2 fF/um
cwb vbpc 0 1p
cwc vcpc 0 1p

xpix vdda vddd 0 pd rst rst_n clk vbpc vcpc vdda vdda trim4 trim3 trim2 trim1 trim0
+ q0 q1 q2 q3 q4 q5 q6 q7 done pixel_col

.control
set num_threads=1
save v(vdda) v(vddd) v(colsrc) i(vdd) i(vddd) i(vcol) i(viref) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* The gate netlist stops with a time step too small at random clock edges,
* and trtol=1 crawls here at ff_hot. A 2 ns largest step with cshunt runs
* the pixel's own idle deck.
tran 1n 36u 0 2n

* ten whole clock periods from the first rising edge 2 us after done
let half = v(vdda)[length(v(vdda))-1]/2
set halfv = "$&half"
meas tran tdone when v(done)=$halfv rise=1
let tstart = ceil((tdone + 2u)/100n)*100n
let tstop = tstart + 1u
set startv = "$&tstart"
set stopv = "$&tstop"
meas tran ia avg i(vdd) from=$startv to=$stopv
meas tran id avg i(vddd) from=$startv to=$stopv
meas tran ic avg i(vcol) from=$startv to=$stopv
meas tran ir avg i(viref) from=$startv to=$stopv
let pixel_vdda_ua = -ia*1e6
let pixel_vddd_ua = -id*1e6
let column_ua = -ic*1e6 + ir*1e6
let idle_current_ua = pixel_vdda_ua + pixel_vddd_ua + column_ua/64

* code held at the end of the run
let hd = v(vddd)[length(v(vddd))-1]/2
let last = length(v(q0)) - 1
let low4 = (v(q0)[last] gt hd) + 2*(v(q1)[last] gt hd) + 4*(v(q2)[last] gt hd) + 8*(v(q3)[last] gt hd)
let high4 = (v(q4)[last] gt hd) + 2*(v(q5)[last] gt hd) + 4*(v(q6)[last] gt hd) + 8*(v(q7)[last] gt hd)
let idle_code = low4 + 16*high4

echo "idle_current_ua = $&idle_current_ua"
echo "pixel_vdda_ua = $&pixel_vdda_ua"
echo "pixel_vddd_ua = $&pixel_vddd_ua"
echo "column_ua = $&column_ua"
echo "idle_code = $&idle_code"
.endc
.end

* column_bias_settle: line settling from vdda and the two line levels
.options method=gear reltol=1e-4

* supply
vdd vdda 0 {vdd}

* bench reference, a PMOS mirror sourcing 1 uA into iref
vbench vb 0 {vdd}
iin rp 0 1u
xrp1 rp rp vb vb sg13_hv_pmos w=2u l=4u
xrp2 iref rp vb vb sg13_hv_pmos w=2u l=4u

* csmp through 1 kOhm with 1 ns edges, high from 1 us to 14.1 us
vcsmp cs 0 pwl(0 0 1u 0 1.001u {vdd} 14.1u {vdd} 14.101u 0)
rcsmp cs csmp 1k

* the pixels' sample, opening with csmp and closing 100 ns before it
vsb sb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 14u 0 14.001u {vdd})
rsb sb sample_b 1k
vsa sa 0 pwl(0 0 1u 0 1.001u {vdd} 14u {vdd} 14.001u 0)
rsa sa sample 1k
* the dummy of the vcp switch turns on after the switch has let go
vsl sl 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 14.002u 0 14.003u {vdd})
rsl sl sample_late_b 1k

* 64 pixels' hold switches as trim_mirror's, a 0.6/0.4 um PMOS on vbpc and a
* 0.6/0.45 um NMOS on vcpc, each with its half-size dummy on the held side
xholdb held_b sample_b vbpc vdda sg13_hv_pmos w=38.4u l=0.4u ng=64
xdummyb held_b sample held_b vdda sg13_hv_pmos w=19.2u l=0.4u ng=64
xholdc held_c sample vcpc 0 sg13_hv_nmos w=38.4u l=0.45u ng=64
xdummyc held_c sample_late_b held_c 0 sg13_hv_nmos w=19.2u l=0.45u ng=64

* 64 pixels on vbpc, 69 units of 0.6/4 um each (61 trim_mirror, 8
* comparator load), held in inversion from vdda for the full gate load
xloadb vdda held_b vdda vdda sg13_hv_pmos w=2649.6u l=4u ng=4416

* 64 pixels on vcpc, the 3/1 um output cascode and the 1/1 um stage-2 cascode
xloadc1 vdda held_c vdda vdda sg13_hv_pmos w=192u l=1u ng=64
xloadc2 vdda held_c vdda vdda sg13_hv_pmos w=64u l=1u ng=64

* wire estimates, 4.5 mm of line at about 0.2 fF/um
cwb vbpc 0 1p
cwc vcpc 0 1p

xdut iref csmp vbpc vcpc vdda 0 column_bias

* Start the lines and the held gates at vdda, as after power-up. The
* keep-alive current alone would leave the lines near their 2 uA level
* after a pause, so this is the slower start.
.ic v(vbpc)={vdd} v(vcpc)={vdd} v(held_b)={vdd} v(held_c)={vdd}

.control
set num_threads=1
save v(vdda) v(csmp) v(vbpc) v(vcpc) i(vdd) i(vbench)

echo "column_bias_settle: transient to 24 us"
tran 2n 24u 0 2n

* levels over the last microsecond of each state, and the drift before it
let half = v(vdda)[0]/2
set halfv = "$&half"
meas tran tsmp when v(csmp)=$halfv rise=1
meas tran vbpc_sample avg v(vbpc) from=13u to=14u
meas tran vcpc_sample avg v(vcpc) from=13u to=14u
meas tran vbpc_early avg v(vbpc) from=10u to=11u
meas tran vbpc_hold avg v(vbpc) from=23u to=24u
meas tran vcpc_hold avg v(vcpc) from=23u to=24u
meas tran vbpc_hold_early avg v(vbpc) from=21u to=22u
meas tran vdda_sample avg i(vdd) from=13u to=14u
meas tran vdda_hold avg i(vdd) from=23u to=24u
meas tran bench_sample avg i(vbench) from=13u to=14u
meas tran bench_hold avg i(vbench) from=23u to=24u
let drift_mv = abs(vbpc_early - vbpc_sample)*1000
let hold_drift_mv = abs(vbpc_hold_early - vbpc_hold)*1000

* Without a flat tail there is no level to settle to.
if drift_mv gt 0.05
  echo "error: vbpc still moves $&drift_mv mV over the last 3 us of the sample"
  quit 1
end
if hold_drift_mv gt 0.05
  echo "error: vbpc still moves $&hold_drift_mv mV over the last 2 us of the hold"
  quit 1
end

* last point of the sample more than 0.5 mV from its level, either side
let window = time lt 14u
let outside = (abs(v(vbpc) - vbpc_sample) gt 0.5m)*window
let last = vecmax(outside*time)
let settle_us = (last - tsmp)*1e6
let outside_c = (abs(v(vcpc) - vcpc_sample) gt 0.5m)*window
let last_c = vecmax(outside_c*time)
let settle_vcpc_us = (last_c - tsmp)*1e6

* Line steps between the two states. The supply currents add the
* reference that the chip draws from vdda, which iin sets to 1 uA here.
let line_step_vbpc_mv = (vbpc_hold - vbpc_sample)*1000
let line_step_vcpc_mv = (vcpc_hold - vcpc_sample)*1000
let i_sample_ua = -(vdda_sample + bench_sample)*1e6 - 1
let i_hold_ua = -(vdda_hold + bench_hold)*1e6 - 1

echo "settle_us = $&settle_us"
echo "settle_vcpc_us = $&settle_vcpc_us"
echo "vbpc_sample_v = $&vbpc_sample"
echo "vcpc_sample_v = $&vcpc_sample"
echo "vbpc_hold_v = $&vbpc_hold"
echo "vcpc_hold_v = $&vcpc_hold"
echo "line_step_vbpc_mv = $&line_step_vbpc_mv"
echo "line_step_vcpc_mv = $&line_step_vcpc_mv"
echo "i_sample_ua = $&i_sample_ua"
echo "i_hold_ua = $&i_hold_ua"
echo "vbpc_drift_mv = $&drift_mv"
.endc
.end

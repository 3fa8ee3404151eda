* column_bias_settle: line settling after smp rises, 64-pixel column load from vdda
.options method=gear reltol=1e-4

* supply
vdd vdda 0 {vdd}

* bench reference, 32 copies of the pixel benches' 0.5 uA mirror
vbench vb 0 {vdd}
iin vb rd 16u
xr1 rd rd 0 0 sg13_hv_nmos w=128u l=10u ng=32
xr2 iref rd 0 0 sg13_hv_nmos w=128u l=10u ng=32

* smp through 1 kOhm with 1 ns edges, rising at 1 us
vsmp ss 0 pwl(0 0 1u 0 1.001u {vdd})
rsmp ss smp 1k

* 64 pixels on vbpc, 69 units of 0.6/4 um each (61 trim_mirror, 8
* comparator load), held in inversion from vdda for the full gate load
xloadb vdda vbpc vdda vdda sg13_hv_pmos w=2649.6u l=4u ng=4416

* 64 pixels on vcpc, the 3/1 um output cascode and the 1/1 um stage-2 cascode
xloadc1 vdda vcpc vdda vdda sg13_hv_pmos w=192u l=1u ng=64
xloadc2 vdda vcpc vdda vdda sg13_hv_pmos w=64u l=1u ng=64

* wire estimates, 4.5 mm of line at about 0.2 fF/um
cwb vbpc 0 1p
cwc vcpc 0 1p

xdut iref smp vbpc vcpc vdda 0 column_bias

* Start the lines and the held gates at vdda, where they leak to in a pause.
* With the reference off the diodes alone would leave vbpc some 0.2 V lower.
.ic v(vbpc)={vdd} v(vcpc)={vdd}

.control
set num_threads=1
save v(vdda) v(smp) v(vbpc) v(vcpc) i(vdd)

tran 2n 16u 0 2n

* final values over the last microsecond, and the drift before it
let half = v(vdda)[0]/2
set halfv = "$&half"
meas tran tsmp when v(smp)=$halfv rise=1
meas tran vbpc_final avg v(vbpc) from=15u to=16u
meas tran vcpc_final avg v(vcpc) from=15u to=16u
meas tran vbpc_early avg v(vbpc) from=12u to=13u
meas tran column_current avg i(vdd) from=15u to=16u
meas tran vbpc_start find v(vbpc) at=0.9u
let drift_mv = abs(vbpc_early - vbpc_final)*1000

* Without a flat tail there is no final value to settle to.
if drift_mv gt 0.05
  echo "error: vbpc still moves $&drift_mv mV over the last 3 us"
  quit 1
end

* last sample more than 0.5 mV from the final value, either side
let outside = abs(v(vbpc) - vbpc_final) gt 0.5m
let last = vecmax(outside*time)
let settle_us = (last - tsmp)*1e6
let outside_c = abs(v(vcpc) - vcpc_final) gt 0.5m
let last_c = vecmax(outside_c*time)
let settle_vcpc_us = (last_c - tsmp)*1e6
let vbpc_step_mv = (vbpc_start - vbpc_final)*1000
let column_current_ua = -column_current*1e6

echo "settle_us = $&settle_us"
echo "settle_vcpc_us = $&settle_vcpc_us"
echo "vbpc_final_v = $&vbpc_final"
echo "vcpc_final_v = $&vcpc_final"
echo "vbpc_step_mv = $&vbpc_step_mv"
echo "vbpc_drift_mv = $&drift_mv"
echo "column_current_ua = $&column_current_ua"
.endc
.end

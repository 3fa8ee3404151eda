* psr: trip-point shift with the 3.3 V supply
.include ../circuits/pixel.sp
.param dv=0
.param vlo={min(max(vdd-0.05, 3.0), 3.5)}
.options method=gear reltol=1e-4

* supply stepped by 100 mV inside 3.0 to 3.6 V, bench reference
vdd vdda 0 {vlo+dv}
iin vdda rd 0.5u
xr1 rd rd 0 0 sg13_hv_nmos w=4u l=10u
xr2 iref rd 0 0 sg13_hv_nmos w=4u l=10u

* input and controls through 1 kOhm, rst held high, trim code 16
vin vsrc 0 0.8
rin vsrc vin 1k
vrst rsrc 0 {vdd}
rrst rsrc rst 1k
vt4 s4 0 {vdd}
rt4 s4 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

xcore vin x1 vbp vcp out pdn done iref trim4 trim3 trim2 trim1 trim0 rst vdda 0 comparator_core

.control
set num_threads=1
setplot const
let trips = vector(2)
let supplies = vector(2)
let step = 0
while step < 2
  let delta = 0.1*step
  alterparam dv=$&delta
  reset
  op
  let half = v(vdda)/2
  let const.supplies[const.step] = v(vdda)
  set halfv = "$&half"

  * find the trip, then sweep finely across it
  dc vin 0.3 1.5 1m
  meas dc vtrip find v(vin) when v(out)=$halfv cross=1
  let lo = vtrip - 0.002
  let hi = vtrip + 0.002
  dc vin $&lo $&hi 10u
  meas dc vfine find v(vin) when v(out)=$halfv cross=1
  let const.trips[const.step] = vfine
  let const.step = const.step + 1
end

* report
setplot const
let shift = abs(trips[1] - trips[0])/(supplies[1] - supplies[0])*1000
let vtrip_mv = trips[0]*1000
echo "vtrip_mv = $&vtrip_mv"
echo "vtrip_shift_mv_per_v = $&shift"
.endc
.end

* dark_ref_startup: cathode settling after a supply ramp, cathode starting at vss
.options method=gear reltol=1e-4 abstol=1e-16

* dark_source device
.param source_w=2u source_l=6u

* supply ramp, 0 to vdd in 10 us, vddk from vdda through its line
vdd vdda 0 pwl(0 0 10u {vdd})
rline vdda vddk 100

* 64 pixels' dark sources, pd nodes ramped to vdda / 2 through 1 kOhm
vload load_src 0 pwl(0 0 10u {vdd/2})
rload load_src pd_load 1k
xload pd_load vdk vddk vddk sg13_hv_pmos w={64*source_w} l={source_l} ng=64

xdut vdk vddk vdda 0 dark_ref

.control
set num_threads=1
save v(vdda) v(xdut.cath) v(vdk)

* Run 60 ms. The slowest corner, ss_cold, settles on a 30 pA leakage into
* 10 pF once the supplying PMOS is off, so it needs milliseconds.
echo "dark_ref_startup: transient to 60 ms"
tran 1u 60m 0 20u

* final level, and its drift over the last 10 ms
meas tran final_v avg v(xdut.cath) from=55m to=60m
meas tran early_v avg v(xdut.cath) from=45m to=50m
let drift_mv = abs(final_v - early_v)*1000
if drift_mv gt 0.5
  echo "error: the cathode still moves $&drift_mv mV over the last 10 ms"
  quit 1
end

* last entry into the 5 mV band, which fails if the cathode never enters it
let inside = abs(v(xdut.cath) - final_v) lt 5m
meas tran settled_s when inside=0.5 rise=last
let startup_settle_us = settled_s*1e6

* The cathode must still be inside at the end.
let last_inside = inside[length(inside) - 1]
if last_inside lt 0.5
  echo "error: the cathode ends outside the 5 mV band"
  quit 1
end

let half_v = v(vdda)[length(time) - 1]/2
let final_error_mv = (final_v - half_v)*1000
let peak_v = vecmax(v(xdut.cath))
echo "final_error_mv = $&final_error_mv"
echo "peak_v = $&peak_v"
echo "startup_settle_us = $&startup_settle_us"
.endc
.end

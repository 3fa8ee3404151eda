* dark_ref_setpoint: cathode set point, supply current and a pixel's copy of the dark current
* The cathode's conductances are picosiemens, which the default pivot
* thresholds refuse: lower both and let the direct solution run long.
.options method=gear reltol=1e-4 abstol=1e-16 pivtol=1e-20 pivrel=1e-6 itl1=20000

* dark_source device
.param source_w=2u source_l=6u

* supplies, vddk from vdda through its line
vdd vdda 0 {vdd}
rline vdda vddk 100

* pd nodes of the column's pixels held at vdda / 2 through 1 kOhm, each
* from its own source so that its current can be read
vload load_src 0 {vdd/2}
rload load_src pd_load 1k
vcopy copy_src 0 {vdd/2}
rcopy copy_src pd_copy 1k
vpixel pixel_src 0 {vdd/2}
rpixel pixel_src pd_pixel 1k

* 63 pixels' dark sources as load, and one copy whose current is read
xload pd_load vdk vddk vddk sg13_hv_pmos w={63*source_w} l={source_l} ng=63
xcopy pd_copy vdk vddk vddk sg13_hv_pmos w={source_w} l={source_l}

* a pixel photodiode at the same voltage
xpixel 0 pd_pixel dantenna w=8u l=8u

xdut vdk vddk vdda 0 dark_ref

* The operating point can settle on a rail without a hint: start the cathode
* at vdda / 2 and vdk near its V_SG below vddk.
.nodeset v(xdut.cath)={vdd/2} v(vdk)={vdd-0.45}

.control
set num_threads=1
save all
op

* set point
let half_v = v(vdda)/2
let setpoint_error_mv = (v(xdut.cath) - half_v)*1000
let setpoint_error_abs_mv = abs(setpoint_error_mv)

* The bench supply also feeds the dark sources through vddk, whose currents
* come back through the pd sources.
let source_currents = i(vload) + i(vcopy)
let dark_ref_current_ua = (-i(vdd) - source_currents)*1e6

* copy against the pixel's leakage, both read in their 1 kOhm
let copy_pa = i(vcopy)*1e12
let leak_pa = -i(vpixel)*1e12
let copy_ratio = copy_pa/leak_pa

let cathode_v = v(xdut.cath)
let vdk_v = v(vdk)
let vddk_drop_mv = (v(vdda) - v(vddk))*1000
echo "cathode_v = $&cathode_v"
echo "vdk_v = $&vdk_v"
echo "vddk_drop_mv = $&vddk_drop_mv"
echo "setpoint_error_mv = $&setpoint_error_mv"
echo "setpoint_error_abs_mv = $&setpoint_error_abs_mv"
echo "dark_ref_current_ua = $&dark_ref_current_ua"
echo "copy_pa = $&copy_pa"
echo "leak_pa = $&leak_pa"
echo "copy_ratio = $&copy_ratio"
.endc
.end

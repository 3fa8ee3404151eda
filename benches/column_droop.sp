* column_droop: held vbp and vcp over a 25.5 us hold while converting, trim codes 0 and 31
.include ../circuits/core_col.sp

* The held nodes integrate picoamps for 25.5 us, and reltol=1e-4 lets a node
* near 2.6 V miss by about the row's 0.3 mV in a step, so tighten the tolerances.
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-8

* supplies
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
vhigh high 0 {vdd}

* bench reference from its own supply, a PMOS mirror sourcing 1 uA into iref
vbench vb 0 {vdd}
iin rd 0 1u
xr1 rd rd vb vb sg13_hv_pmos w=4u l=10u
xr2 iref rd vb vb sg13_hv_pmos w=4u l=10u

* smp and the latch's reset high for 2 us, then the hold, and csmp a clock
* period later, through 1 kOhm with 1 ns edges
vsmp ss 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rsmp ss smp 1k
rlatch ss rst_latch 1k
vcsmp cs 0 pwl(0 {vdd} 2.1u {vdd} 2.101u 0)
rcsmp cs csmp 1k

* reset devices off, pd held well above the trip through 1 kOhm
rrstpd 0 rst_pd 1k
vin vsrc 0 1.3
rin0 vsrc pd0 1k
rin31 vsrc pd31 1k

* trim code 0 on one pixel and 31 on the other
rt4_0 0 trim4_0 1k
rt3_0 0 trim3_0 1k
rt2_0 0 trim2_0 1k
rt1_0 0 trim1_0 1k
rt0_0 0 trim0_0 1k
rt4_31 high trim4_31 1k
rt3_31 high trim3_31 1k
rt2_31 high trim2_31 1k
rt1_31 high trim1_31 1k
rt0_31 high trim0_31 1k

* column_bias and the wires of a 64-pixel column's lines, 2.3 mm at about 0.16 fF/um
xbias iref csmp vbpc vcpc vdda 0 column_bias
cwb vbpc 0 0.36p
cwc vcpc 0 0.36p

* two pixels on the lines, each done loaded by its level shifter
xcode0 pd0 rst_pd rst_latch smp vbpc vcpc vdda vdda trim4_0 trim3_0 trim2_0 trim1_0 trim0_0 done0 vdda 0 core_col
xcode31 pd31 rst_pd rst_latch smp vbpc vcpc vdda vdda trim4_31 trim3_31 trim2_31 trim1_31 trim0_31 done31 vdda 0 core_col
xshift0 done0 stop0 vdda vddd 0 level_shifter
xshift31 done31 stop31 vdda vddd 0 level_shifter

.control
set num_threads=1
save v(xcode0.vbp) v(xcode31.vbp) v(xcode0.vcp) v(xcode31.vcp) v(done0) v(done31) v(vbpc) v(vcpc) v(vdda)
tran 10n 28u 0 100n

* from 0.2 us after smp falls, once csmp has fallen and the lines have
* stepped, for 25.5 us
let half = v(vdda)[0]/2
set halfv = "$&half"
meas tran vbp0_start find v(xcode0.vbp) at=2.2u
meas tran vbp0_end find v(xcode0.vbp) at=27.7u
meas tran vbp31_start find v(xcode31.vbp) at=2.2u
meas tran vbp31_end find v(xcode31.vbp) at=27.7u
meas tran vcp0_start find v(xcode0.vcp) at=2.2u
meas tran vcp0_end find v(xcode0.vcp) at=27.7u
meas tran vcp31_start find v(xcode31.vcp) at=2.2u
meas tran vcp31_end find v(xcode31.vcp) at=27.7u
meas tran sampled_vbpc find v(vbpc) at=1.99u
meas tran sampled_vcpc find v(vcpc) at=1.99u
meas tran held_vbpc find v(vbpc) at=2.2u

* Neither pixel may trip, or the hold is no conversion
let done_max = vecmax(v(done0)) + vecmax(v(done31))
if done_max gt $halfv
  echo "error: a pixel tripped during the hold"
  quit 1
end

* droop towards vdda is positive
let droop_code0_mv = (vbp0_end - vbp0_start)*1000
let droop_code31_mv = (vbp31_end - vbp31_start)*1000
let droop_mv = (abs(droop_code0_mv) + abs(droop_code31_mv) + abs(abs(droop_code0_mv) - abs(droop_code31_mv)))/2
let vcp_drift_code0_mv = (vcp0_end - vcp0_start)*1000
let vcp_drift_code31_mv = (vcp31_end - vcp31_start)*1000
let vcp_drift_mv = (abs(vcp_drift_code0_mv) + abs(vcp_drift_code31_mv) + abs(abs(vcp_drift_code0_mv) - abs(vcp_drift_code31_mv)))/2
let step_code0_mv = (vbp0_start - sampled_vbpc)*1000
let step_code31_mv = (vbp31_start - sampled_vbpc)*1000
let step_mv = (abs(step_code0_mv) + abs(step_code31_mv) + abs(abs(step_code0_mv) - abs(step_code31_mv)))/2
let vcp_step_code0_mv = (vcp0_start - sampled_vcpc)*1000
let line_step_mv = (held_vbpc - sampled_vbpc)*1000

echo "droop_mv = $&droop_mv"
echo "droop_code0_mv = $&droop_code0_mv"
echo "droop_code31_mv = $&droop_code31_mv"
echo "vcp_drift_mv = $&vcp_drift_mv"
echo "vcp_drift_code0_mv = $&vcp_drift_code0_mv"
echo "vcp_drift_code31_mv = $&vcp_drift_code31_mv"
echo "step_mv = $&step_mv"
echo "step_code0_mv = $&step_code0_mv"
echo "step_code31_mv = $&step_code31_mv"
echo "vcp_step_code0_mv = $&vcp_step_code0_mv"
echo "line_step_mv = $&line_step_mv"
.endc
.end

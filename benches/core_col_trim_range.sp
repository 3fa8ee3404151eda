* core_col_trim_range: trip point at trim codes 0 and 31 on the drawn core_col
.include ../circuits/core_col.sp
.options method=gear reltol=1e-4

* supplies and bench reference, an NMOS mirror with real compliance
vdd vdda 0 {vdd}
vbench vb 0 {vdd}
iin vb rd 0.5u
xr1 rd rd 0 0 sg13_hv_nmos w=4u l=10u
xr2 vcpc rd 0 0 sg13_hv_nmos w=4u l=10u

* line branch of kit devices for vbpc and vcpc
xref1 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u  ; 14 units on 0.5 uA, as bias_mirror's reference branch
xref2 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref3 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref4 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref5 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref6 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref7 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref8 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref9 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref10 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref11 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref12 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref13 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xref14 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u
xcd vcpc vcpc vbpc vdda sg13_hv_pmos w=1u l=1u

* input and controls through 1 kOhm, reset device off, latch held cleared,
* the pixel kept on the lines
vin vsrc 0 0.8
rin vsrc vin 1k
vrstpd rpsrc 0 0
rrstpd rpsrc rst_pd 1k
vrstlatch rlsrc 0 {vdd}
rrstlatch rlsrc rst_latch 1k
vsmp smpsrc 0 {vdd}
rsmp smpsrc smp 1k
vtrim trimsrc 0 0
rt4 trimsrc trim4 1k
rt3 trimsrc trim3 1k
rt2 trimsrc trim2 1k
rt1 trimsrc trim1 1k
rt0 trimsrc trim0 1k

* core_col with the latch as the comparator's load, and the dark source off
* with vdk and vddk on vdda
xcore vin rst_pd rst_latch smp vbpc vcpc vdda vdda trim4 trim3 trim2 trim1 trim0 done vdda 0 core_col

.control
set num_threads=1

* half supply, the trip threshold on out
op
let half = v(vdda)/2
let supply = v(vdda)
set halfv = "$&half"
set supplyv = "$&supply"

setplot const
let trips = vector(2)
let dones = vector(2)
let sources = vector(2)
let step = 0
while step < 2
  * all trim bits low, then all high
  let level = step*$supplyv
  alter vtrim dc = $&level

  * find the trip, then sweep finely across it
  dc vin 0.3 1.5 2m
  meas dc vtrip find v(vin) when v(xcore.out)=$halfv cross=1
  let lo = vtrip - 0.0015
  let hi = vtrip + 0.0015
  dc vin $&lo $&hi 10u

  * A failed meas keeps its old value, so count the crossings of the fine sweep first.
  let above = v(xcore.out) gt $halfv
  let points = length(above)
  let flips = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
  if abs(flips - 1) gt 0.5
    echo "error: step $&const.step, fine sweep crosses $halfv V $&flips times"
    quit 1
  end
  meas dc vfine find v(vin) when v(xcore.out)=$halfv cross=1
  meas dc isource find i(vin) when v(xcore.out)=$halfv cross=1
  let const.trips[const.step] = vfine
  let const.sources[const.step] = abs(isource)
  let const.dones[const.step] = vecmax(v(done))
  let const.step = const.step + 1
end

* report
setplot const
let vtrip_code0_mv = trips[0]*1000
let vtrip_code31_mv = trips[1]*1000
let range_mv = (trips[1] - trips[0])*1000
let done_max = vecmax(dones)
let source_max_na = vecmax(sources)*1e9
echo "trim_range_mv = $&range_mv"
echo "vtrip_code0_mv = $&vtrip_code0_mv"
echo "vtrip_code31_mv = $&vtrip_code31_mv"
echo "done_max = $&done_max"
echo "source_current_max_na = $&source_max_na"
.endc
.end

* trim_mirror_step: output current into x1 over all 32 trim codes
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

* controls through 1 kOhm, the pixel on the lines and power-down off
vsmp smpsrc 0 {vdd}
rsmp smpsrc smp 1k
vpdn pdnsrc 0 0
rpdn pdnsrc pdn 1k
vt4 s4 0 0
vt3 s3 0 0
vt2 s2 0 0
vt1 s1 0 0
vt0 s0 0 0
rt4 s4 trim4 1k
rt3 s3 trim3 1k
rt2 s2 trim2 1k
rt1 s1 trim1 1k
rt0 s0 trim0 1k

* the comparator's input device as load, its source current read by vload
vg gsrc 0 0.8
rg gsrc gate 1k
xload x1 gate lsrc 0 sg13_hv_nmos w=2u l=2u
vload lsrc 0 0

* mirror under test
xdut vbpc vcpc smp trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda 0 trim_mirror

.control
set num_threads=1

op
let half = v(vdda)/2
let supply = v(vdda)
set halfv = "$&half"
set supplyv = "$&supply"

setplot const
let currents = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let l4 = b4*$supplyv
  let l3 = b3*$supplyv
  let l2 = b2*$supplyv
  let l1 = b1*$supplyv
  let l0 = b0*$supplyv
  alter vt4 dc = $&l4
  alter vt3 dc = $&l3
  alter vt2 dc = $&l2
  alter vt1 dc = $&l1
  alter vt0 dc = $&l0

  * find the load gate level that puts x1 at mid-supply, then read the current there
  dc vg 0.3 1.5 5m
  meas dc vcoarse find v(gate) when v(x1)=$halfv cross=1
  let lo = vcoarse - 0.004
  let hi = vcoarse + 0.004
  dc vg $&lo $&hi 0.1m
  meas dc iout find i(vload) when v(x1)=$halfv cross=1
  let now_na = iout*1e9
  let now_code = const.code
  let const.currents[const.code] = now_na
  echo "iout_code{$&now_code}_na = $&now_na"
  let const.code = const.code + 1
end

* report
setplot const
let steps = currents[1,31] - currents[0,30]
let step_min_na = vecmin(steps)
let step_max_na = vecmax(steps)
let iout_min_na = vecmin(currents)
let iout_max_na = vecmax(currents)
echo "step_min_na = $&step_min_na"
echo "step_max_na = $&step_max_na"
echo "iout_min_na = $&iout_min_na"
echo "iout_max_na = $&iout_max_na"
.endc
.end

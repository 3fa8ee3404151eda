* trim_mirror_leak: current from the cell into the held vbp and vcp, trim codes 0 and 31
.options method=gear reltol=1e-4 abstol=1e-16

* supplies and bench reference, an NMOS mirror with real compliance
vdd vdda 0 {vdd}
vbench vb 0 {vdd}
iin vb rd 0.5u
xr1 rd rd 0 0 sg13_hv_nmos w=4u l=10u
xr2 vcpc rd 0 0 sg13_hv_nmos w=4u l=10u

* line branch of kit devices for vbpc and vcpc, at the column's unit density
xref1 vbpc vbpc vdda vdda sg13_hv_pmos w=0.6u l=4u  ; 14 units on 0.5 uA, 36 nA each as in column_bias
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

* held nodes from bench sources through 1 kOhm, set from the lines below
vheldb heldbsrc 0 {vdd-0.73}
rheldb heldbsrc vbp 1k
vheldc heldcsrc 0 {vdd/2}
rheldc heldcsrc vcp 1k

* controls through 1 kOhm, hold switches off and power-down off
vsmp smpsrc 0 0
rsmp smpsrc smp 1k
vpdn pdnsrc 0 0
rpdn pdnsrc pdn 1k
vtrim trimsrc 0 0
rt4 trimsrc trim4 1k
rt3 trimsrc trim3 1k
rt2 trimsrc trim2 1k
rt1 trimsrc trim1 1k
rt0 trimsrc trim0 1k
vx x1src 0 {vdd/2}
rx x1src x1 1k

* mirror under test
xdut vbpc vcpc smp trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda 0 trim_mirror

.control
set num_threads=1

* read the sampled levels, the lines at the column's full reference
op
let sampled_b = v(vbpc)
let sampled_c = v(vcpc)
let supply = v(vdda)
set sampled_vbp = "$&sampled_b"
set sampled_vcp = "$&sampled_c"
set supply_v = "$&supply"
echo "sampled_vbp_v = $sampled_vbp"
echo "sampled_vcp_v = $sampled_vcp"
alter vheldb dc = $sampled_vbp
alter vheldc dc = $sampled_vcp

* After the sample the column's reference steps down to an eighth, which
* lifts the lines by 0.1 to 0.4 V across the off hold switches.
alter iin dc = 62.5n

setplot const
let leak_b = vector(2)
let leak_c = vector(2)
let index = 0
foreach level 0 1
  let trim_level = $level*$supply_v
  alter vtrim dc = $&trim_level
  op

  * The held nodes must sit on their sources, or the point is not a hold
  let error_b = abs(v(vbp) - $sampled_vbp)
  let error_c = abs(v(vcp) - $sampled_vcp)
  if (error_b gt 1e-4) or (error_c gt 1e-4)
    echo "error: held nodes off their sources at trim level $level"
    quit 1
  end

  * current that the cell drives into each held node, read in its source
  let now_b = i(vheldb)*1e12
  let now_c = i(vheldc)*1e12
  let line_step_b = v(vbpc) - $sampled_vbp
  let line_step_c = v(vcpc) - $sampled_vcp
  echo "leak_vbp_code{$level}_pa = $&now_b"
  echo "leak_vcp_code{$level}_pa = $&now_c"
  echo "line_step_vbpc_v = $&line_step_b"
  echo "line_step_vcpc_v = $&line_step_c"
  let const.leak_b[const.index] = now_b
  let const.leak_c[const.index] = now_c
  let const.index = const.index + 1
  setplot const
end

* report the larger magnitude of the two codes
let leak_vbp_pa = vecmax(abs(leak_b))
let leak_vcp_pa = vecmax(abs(leak_c))
echo "leak_vbp_pa = $&leak_vbp_pa"
echo "leak_vcp_pa = $&leak_vcp_pa"
.endc
.end

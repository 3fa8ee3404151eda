* dark_source_current: dark source current over the photodiode swing, vdk from a copy fed by the bench photodiode
.options method=gear reltol=1e-4 abstol=1e-16 gmin=1e-15

* supplies
vdd vddk 0 {vdd}

* Set vdk as dark_ref does: a diode-connected copy of the source feeds a
* bench photodiode whose cathode a cascode holds near 1.6 V, so vdk
* follows the leakage at every corner. The bench devices carry no
* mismatch (mm_ok=0), because the spread row judges the cell alone.
xcopy vdk_ref vdk_ref vddk vddk sg13_hv_pmos w=2u l=6u mm_ok=0
xcas vdk_ref casg cath 0 sg13_hv_nmos w=2u l=2u mm_ok=0
vcas casg 0 2.25
xdref 0 cath dantenna w=8u l=8u

* vdk through 1 kOhm
rdk vdk_ref vdk 1k

* pd from a bench source through 1 kOhm, comparator input gate as the load
vpd pdsrc 0 1.65
rpd pdsrc pd 1k
xload 0 pd 0 0 sg13_hv_nmos w=2u l=2u

xdut pd vdk vddk dark_source

* a second cell with vdk at vddk, its pd from its own source at mid-swing
voff offsrc 0 1.65
roff offsrc pdoff 1k
xloadoff 0 pdoff 0 0 sg13_hv_nmos w=2u l=2u
xoff pdoff vddk vddk dark_source

.control
set num_threads=1

* read the set point at mid-swing
op
let vcath_v = v(cath)
let vdk_drop_v = v(vddk) - v(vdk)
let ioff_pa = i(voff)*1e12
print vcath_v vdk_drop_v ioff_pa

* sweep pd over the swing, a step past each end so both ends are inside
dc vpd 0.79 2.41 0.01
meas dc i_low find i(vpd) at=0.8
meas dc i_mid find i(vpd) at=1.65
meas dc i_high find i(vpd) at=2.4
let idark_pa = i_mid*1e12
let idark_low_pa = i_low*1e12
let idark_high_pa = i_high*1e12
let change_pct = 100*(i_low - i_high)/i_mid
print idark_pa idark_low_pa idark_high_pa change_pct
.endc
.end

* compensation_net: net dark current of a dark core_col with dark_ref on vdk, and the code it gives at code 232
.include ../circuits/core_col.sp

* The cathode's conductances are picosiemens beside the lines' 1 kOhm, and the
* default pivot thresholds refuse them, so the operating point falls into gmin
* stepping, where dark_ref has no solution. Lower both thresholds, and let
* the direct solution run long: some samples at ff_hot take 1900 iterations.
.options method=gear reltol=1e-4 abstol=1e-16 pivtol=1e-20 pivrel=1e-6 itl1=20000

* dark_source device
.param source_w=2u source_l=6u

* supplies, vddk from vdda through its line
vdd vdda 0 {vdd}
rline vdda vddk 100

* bench reference for the column lines, an NMOS mirror with real compliance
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

* controls through 1 kOhm: reset device off, latch held cleared, the pixels
* kept on the lines, trim code 16
vlow lowsrc 0 0
vhigh highsrc 0 {vdd}
rrstpd lowsrc rst_pd 1k
rrstlatch highsrc rst_latch 1k
rsmp highsrc smp 1k
rt4 highsrc trim4 1k
rt3 lowsrc trim3 1k
rt2 lowsrc trim2 1k
rt1 lowsrc trim1 1k
rt0 lowsrc trim0 1k

* Both pd nodes hang on one swept source through 1 kOhm each. A 0 V source
* in each branch reads that pixel's current on the bench side of its resistor.
vpd pdsrc 0 {vdd/2}
vnet pdsrc net_src 0
rnet net_src pd 1k
vleak pdsrc leak_src 0
rleak leak_src pd_leak 1k

* pixel under test, its dark source on vdk, and its photodiode in the dark
xpixel pd rst_pd rst_latch smp vbpc vcpc vdk vddk trim4 trim3 trim2 trim1 trim0 done vdda 0 core_col
xdiode 0 pd dantenna w=8u l=8u

* identical pixel with its dark source off (vdk at vddk), whose current is
* the leakage alone
xleak pd_leak rst_pd rst_latch smp vbpc vcpc vddk vddk trim4 trim3 trim2 trim1 trim0 done_leak vdda 0 core_col
xdiode_leak 0 pd_leak dantenna w=8u l=8u

* the column's other 63 dark sources at mid-swing as vdk's load
vload load_src 0 {vdd/2}
rload load_src pd_load 1k
xload pd_load vdk vddk vddk sg13_hv_pmos w={63*source_w} l={source_l} ng=63

* Read dark_ref's output with a copy that carries no mismatch (mm_ok=0),
* so that a sample's shift of the column splits from the pixel's own.
vcopy copy_src 0 {vdd/2}
rcopy copy_src pd_copy 1k
xcopy pd_copy vdk vddk vddk sg13_hv_pmos w={source_w} l={source_l} mm_ok=0

xdark vdk vddk vdda 0 dark_ref

* The operating point can settle on a rail without a hint: start the cathode
* at vdda / 2 and vdk near its V_SG below vddk.
.nodeset v(xdark.cath)={vdd/2} v(vdk)={vdd-0.45}

* start both pixels' logic at its rails, latch cleared and hold switches closed
.nodeset v(xpixel.out)={vdd} v(xpixel.x1)=0 v(xpixel.pdn)=0 v(xpixel.xlatch_flag)=0
+ v(xpixel.xlatch_flag_n)={vdd} v(xpixel.xbias_sample)={vdd} v(xpixel.xbias_sample_b)=0
+ v(xpixel.xbias_sample_late_b)=0 v(xpixel.xbias_pdn_b)={vdd} v(xpixel.xcomp_pdn_b)={vdd}
.nodeset v(xleak.out)={vdd} v(xleak.x1)=0 v(xleak.pdn)=0 v(xleak.xlatch_flag)=0
+ v(xleak.xlatch_flag_n)={vdd} v(xleak.xbias_sample)={vdd} v(xleak.xbias_sample_b)=0
+ v(xleak.xbias_sample_late_b)=0 v(xleak.xbias_pdn_b)={vdd} v(xleak.xcomp_pdn_b)={vdd}

.control
set num_threads=1
save v(vdda) v(vddk) v(vdk) v(xdark.cath) v(pdsrc) i(vnet) i(vleak) i(vcopy)

* operating point at vdda / 2
echo "compensation_net: operating point at vdda / 2"
op
let half_v = v(vdda)/2
let cathode_error_mv = (v(xdark.cath) - half_v)*1000
let vdk_drop_v = v(vddk) - v(vdk)
let net_pa = i(vnet)*1e12
let leak_pa = i(vleak)*1e12
let source_pa = leak_pa - net_pa
let copy_pa = i(vcopy)*1e12
let source_offset_pa = source_pa - copy_pa
if leak_pa le 0
  echo "error: the pixel with its source off draws $&leak_pa pA"
  quit 1
end

* A failed operating point goes on as a transient one and leaves the
* cathode far from its set point.
if abs(cathode_error_mv) gt 100
  echo "error: the cathode sits $&cathode_error_mv mV from vdda / 2"
  quit 1
end
let net_fraction_mid = net_pa/leak_pa

* Photocurrent of code 232 at ff_hot, from the conversion bench at ff_hot:
* V_PD0 2.77 V, Vtrip 0.687 V, C_D 65.1 fF, fclk 10 MHz.
* The code is that photocurrent's share of the whole discharge current.
let photo_na = (2.77 - 0.687)*65.1e-15*10e6/232*1e9
let code_232 = 232*photo_na/(photo_na + net_pa*1e-3)
echo "net_fraction_mid = $&net_fraction_mid"
echo "net_pa = $&net_pa"
echo "leak_pa = $&leak_pa"
echo "source_pa = $&source_pa"
echo "copy_pa = $&copy_pa"
echo "source_offset_pa = $&source_offset_pa"
echo "cathode_error_mv = $&cathode_error_mv"
echo "vdk_drop_v = $&vdk_drop_v"
echo "photo_na = $&photo_na"
echo "code_232 = $&code_232"

* sweep pd over the swing
echo "compensation_net: sweep of pd from 0.8 to 2.4 V"
dc vpd 0.8 2.4 0.01
let points = length(v(pdsrc))
let last_v = v(pdsrc)[points - 1]
if abs(last_v - 2.4) gt 1m
  echo "error: the sweep ends at $&last_v V"
  quit 1
end
let fraction = i(vnet)/i(vleak)
let net_fraction_min = vecmin(fraction)
let net_fraction_max = vecmax(fraction)
let net_fraction_low = fraction[0]
let net_fraction_high = fraction[points - 1]
let leak_low_pa = i(vleak)[0]*1e12
let leak_high_pa = i(vleak)[points - 1]*1e12

echo "net_fraction_min = $&net_fraction_min"
echo "net_fraction_max = $&net_fraction_max"
echo "net_fraction_low = $&net_fraction_low"
echo "net_fraction_high = $&net_fraction_high"
echo "leak_low_pa = $&leak_low_pa"
echo "leak_high_pa = $&leak_high_pa"
.endc
.end

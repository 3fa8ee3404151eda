* stop_latch and level_shifter block test

* Select the corner here: mos_tt, 3.3 V, 1.2 V, 27 C by default.
* Run from a folder that holds the kit's .spiceinit, with PDK_ROOT and PDK set.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.param vdd=3.3 vddd=1.2
.temp 27

.include sg13g2_stdcell.spice
.include ../../circuits/stop_latch.sp
.include ../../circuits/level_shifter.sp
.options method=gear reltol=1e-4

* supplies
vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}

* rst high for 200 ns, then again from 2.8 us while set_n is low
vrst rst_source 0 pwl(0 {vdd} 200n {vdd} 201n 0 2800n 0 2801n {vdd} 3000n {vdd} 3001n 0)
rrst rst_source rst 1k

* set_n falls in 100 ns like the comparator output and rises when the clamp acts
vset set_source 0 pwl(0 {vdd} 1200n {vdd} 1300n 0 1500n 0 1505n {vdd} 2500n {vdd} 2600n 0 2950n 0 2955n {vdd})
rset set_source set_n 1k
cset set_n 0 5f

* blocks under test
xlatch set_n rst done pdn vdda 0 stop_latch
xshifter done stop vdda vddd 0 level_shifter
cdone done 0 2f
cstop stop 0 1f

* comparator power-down gates as the pdn load
xpdload_n pdn_n pdn 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpdload_p pdn_n pdn vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xpdclamp 0 pdn 0 0 sg13_hv_nmos w=0.3u l=0.45u
cpdn pdn 0 3f

* clock gate input as the stop load
xgate gate stop vddd 0 sg13g2_inv_1

* second copy powered up by a 10 us vdda ramp, rst high, set_n held low
vramp vdda_ramp 0 pwl(0 0 10u {vdd})
vdigital_ramp vddd_ramp 0 {vddd}
vrst_ramp rst_ramp_source 0 pwl(0 0 10u {vdd} 10.5u {vdd} 10.501u 0)
rrst_ramp rst_ramp_source rst_ramp 1k
vset_ramp set_ramp_source 0 pwl(0 0 10.2u 0 10.205u {vdd})
rset_ramp set_ramp_source set_ramp 1k
xlatch_ramp set_ramp rst_ramp done_ramp pdn_ramp vdda_ramp 0 stop_latch
xshifter_ramp done_ramp stop_ramp vdda_ramp vddd_ramp 0 level_shifter
xgate_ramp gate_ramp stop_ramp vddd_ramp 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdda) v(vddd) v(rst) v(set_n) v(done) v(stop) v(pdn) i(vsupply) i(vdigital) v(done_ramp) v(stop_ramp) v(pdn_ramp)
echo "running the transient, 11 us"
tran 0.2n 11u

let vdd_level = v(vdda)[0]
let vddd_level = v(vddd)[0]
let half = vdd_level/2
let half_digital = vddd_level/2
echo "measuring"

* levels in each state
meas tran done_reset find v(done) at=190n > /dev/null
meas tran stop_reset find v(stop) at=190n > /dev/null
meas tran pdn_reset find v(pdn) at=190n > /dev/null
meas tran done_set find v(done) at=2400n > /dev/null
meas tran stop_set find v(stop) at=2400n > /dev/null
meas tran pdn_set find v(pdn) at=2400n > /dev/null

* set delays
meas tran t_set_n when v(set_n)=$&half fall=1 > /dev/null
meas tran t_done when v(done)=$&half rise=1 > /dev/null
meas tran t_stop when v(stop)=$&half_digital rise=1 > /dev/null
meas tran set_threshold find v(set_n) when v(done)=$&half rise=1 > /dev/null
let delay_set_ns = (t_done - t_set_n)*1e9
let delay_shift_ns = (t_stop - t_done)*1e9
let delay_set_n_to_stop_ns = (t_stop - t_set_n)*1e9

* clear delays
meas tran t_rst when v(rst)=$&half rise=1 > /dev/null
meas tran t_clear when v(done)=$&half fall=1 > /dev/null
meas tran t_stop_clear when v(stop)=$&half_digital fall=1 > /dev/null
let delay_clear_ns = (t_clear - t_rst)*1e9
let delay_clear_shift_ns = (t_stop_clear - t_clear)*1e9

* supply current while waiting and after the set
let idda = -i(vsupply)
let iddd = -i(vdigital)
meas tran idda_clear_na avg idda from=700n to=1100n > /dev/null
meas tran iddd_clear_na avg iddd from=700n to=1100n > /dev/null
meas tran idda_set_na avg idda from=1700n to=2400n > /dev/null
meas tran iddd_set_na avg iddd from=1700n to=2400n > /dev/null
let idda_clear_na = idda_clear_na*1e9
let iddd_clear_na = iddd_clear_na*1e9
let idda_set_na = idda_set_na*1e9
let iddd_set_na = iddd_set_na*1e9

* crowbar current while set_n falls
meas tran set_peak_ua max idda from=1150n to=1450n > /dev/null
meas tran set_charge_fc integ idda from=1150n to=1450n > /dev/null
let set_peak_ua = set_peak_ua*1e6
let set_charge_fc = set_charge_fc*1e15

* rst with set_n low
meas tran done_rst_set_n_low find v(done) at=2940n > /dev/null
meas tran set_n_at_check find v(set_n) at=2940n > /dev/null
meas tran done_after_rst find v(done) at=3500n > /dev/null
let cleared_with_set_n_low = (done_rst_set_n_low lt 0.1*vdd_level) and (set_n_at_check lt 0.1*vdd_level)

* supply ramp with rst high
meas tran done_ramp_end find v(done_ramp) at=10u > /dev/null
meas tran pdn_ramp_end find v(pdn_ramp) at=10u > /dev/null
meas tran stop_ramp_end find v(stop_ramp) at=10u > /dev/null
meas tran done_ramp_after_rst find v(done_ramp) at=11u > /dev/null
let cleared_after_ramp = (done_ramp_end lt 0.1*vdd_level) and (pdn_ramp_end lt 0.1*vdd_level) and (done_ramp_after_rst lt 0.1*vdd_level)

echo "done_reset = $&done_reset"
echo "stop_reset = $&stop_reset"
echo "pdn_reset = $&pdn_reset"
echo "done_set = $&done_set"
echo "stop_set = $&stop_set"
echo "pdn_set = $&pdn_set"
echo "set_threshold = $&set_threshold"
echo "delay_set_ns = $&delay_set_ns"
echo "delay_shift_ns = $&delay_shift_ns"
echo "delay_set_n_to_stop_ns = $&delay_set_n_to_stop_ns"
echo "delay_clear_ns = $&delay_clear_ns"
echo "delay_clear_shift_ns = $&delay_clear_shift_ns"
echo "idda_clear_na = $&idda_clear_na"
echo "iddd_clear_na = $&iddd_clear_na"
echo "idda_set_na = $&idda_set_na"
echo "iddd_set_na = $&iddd_set_na"
echo "set_peak_ua = $&set_peak_ua"
echo "set_charge_fc = $&set_charge_fc"
echo "done_rst_set_n_low = $&done_rst_set_n_low"
echo "done_after_rst = $&done_after_rst"
echo "cleared_with_set_n_low = $&cleared_with_set_n_low"
echo "done_ramp_end = $&done_ramp_end"
echo "pdn_ramp_end = $&pdn_ramp_end"
echo "stop_ramp_end = $&stop_ramp_end"
echo "done_ramp_after_rst = $&done_ramp_after_rst"
echo "cleared_after_ramp = $&cleared_after_ramp"
.endc
.end

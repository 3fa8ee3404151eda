* column_bias_edge: line disturbance as 64 hold switches turn off
.options method=gear reltol=1e-4

* supply
vdd vdda 0 {vdd}

* bench reference, a PMOS mirror sourcing 1 uA into iref
vbench vb 0 {vdd}
iin rp 0 1u
xrp1 rp rp vb vb sg13_hv_pmos w=2u l=4u
xrp2 iref rp vb vb sg13_hv_pmos w=2u l=4u

* csmp held high through 1 kOhm, lines at 17 uA
vcsmp cs 0 {vdd}
rcsmp cs csmp 1k

* the pixels' sample ending at 0.5 us, 1 ns edges through 1 kOhm
vsb sb 0 pwl(0 0 0.5u 0 0.501u {vdd})
rsb sb sample_b 1k
vsa sa 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rsa sa sample 1k
* the dummy of the vcp switch turns on after the switch has let go
vsl sl 0 pwl(0 0 0.502u 0 0.503u {vdd})
rsl sl sample_late_b 1k

* 64 pixels' hold switches as trim_mirror's, a 0.6/0.4 um PMOS on vbpc and a
* 0.6/0.45 um NMOS on vcpc, each with its half-size dummy on the held side
xholdb held_b sample_b vbpc vdda sg13_hv_pmos w=38.4u l=0.4u ng=64
xdummyb held_b sample held_b vdda sg13_hv_pmos w=19.2u l=0.4u ng=64
xholdc held_c sample vcpc 0 sg13_hv_nmos w=38.4u l=0.45u ng=64
xdummyc held_c sample_late_b held_c 0 sg13_hv_nmos w=19.2u l=0.45u ng=64

* 64 pixels' held gates, as in column_bias_settle
xloadb vdda held_b vdda vdda sg13_hv_pmos w=2649.6u l=4u ng=4416
xloadc1 vdda held_c vdda vdda sg13_hv_pmos w=192u l=1u ng=64
xloadc2 vdda held_c vdda vdda sg13_hv_pmos w=64u l=1u ng=64

* wire estimates, 4.5 mm of line at about 0.2 fF/um
cwb vbpc 0 1p
cwc vcpc 0 1p

xdut iref csmp vbpc vcpc vdda 0 column_bias

.control
set num_threads=1
save v(vdda) v(sample_b) v(vbpc) v(vcpc) v(held_b)

echo "column_bias_edge: transient to 0.8 us"
tran 0.1n 0.8u 0.3u 0.5n

* levels before the edge, taken from sample_b's crossing of vdda / 2
let half = v(vdda)[0]/2
set halfv = "$&half"
meas tran t_edge when v(sample_b)=$halfv rise=1
meas tran vbpc_before avg v(vbpc) from=0.4u to=0.5u
meas tran vcpc_before avg v(vcpc) from=0.4u to=0.5u
meas tran held_before avg v(held_b) from=0.4u to=0.5u
let t_after = t_edge + 20n
let t_held = t_edge + 50n
set t_after = "$&t_after"
set t_held = "$&t_held"
meas tran vbpc_after find v(vbpc) at=$t_after
meas tran vcpc_after find v(vcpc) at=$t_after
meas tran held_after find v(held_b) at=$t_held

* largest excursion either side after the edge
let edge = time gt 0.5u
let peak_vbpc_mv = vecmax(abs(v(vbpc) - vbpc_before)*edge)*1000
let peak_vcpc_mv = vecmax(abs(v(vcpc) - vcpc_before)*edge)*1000
let kick_vbpc_mv = abs(vbpc_after - vbpc_before)*1000
let kick_vcpc_mv = abs(vcpc_after - vcpc_before)*1000
let held_step_mv = (held_after - held_before)*1000

echo "peak_vbpc_mv = $&peak_vbpc_mv"
echo "peak_vcpc_mv = $&peak_vcpc_mv"
echo "kick_vbpc_mv = $&kick_vbpc_mv"
echo "kick_vcpc_mv = $&kick_vcpc_mv"
echo "held_step_mv = $&held_step_mv"
.endc
.end

* divider readout case
* Regenerate with "ngspice -b divider.sp > divider.log" in this folder.
v1 in 0 dc 0 pulse(0 2 10n 1n 1n 20n 50n)
r1 in out 1k
r2 out 0 3k
c1 out 0 1p
.control
set num_threads=1
dc v1 0 2 0.5
wrdata divider_dc.txt v(in) v(out) i(v1)
meas dc vout_mid find v(out) at=1
let ratio = v(out)[4] / v(in)[4]
echo "ratio = $&ratio"
tran 0.5n 40n
wrdata divider_tran.txt v(in) v(out)
set wr_singlescale
set wr_vecnames
wrdata divider_single.txt v(in) v(out)
meas tran vout_top max v(out)
.endc
.end

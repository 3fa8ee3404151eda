* pd_reset_level: photodiode node just after a 1200 ns soft reset

* supply
vdd vdda 0 {vdd}

* rst through 1 kOhm with 1 ns edges, high for 1200 ns
vrst rs 0 pulse(0 {vdd} 100n 1n 1n 1200n 10u)
rrst rs rst 1k

* photodiode, 8 x 8 um junction and a mid-scale photocurrent
xd 0 pd dantenna w=8u l=8u
iph pd 0 8n

* comparator input gate as the load
xload 0 pd 0 0 sg13_hv_nmos w=2u l=2u

xdut pd rst vdda 0 pd_reset

.control
set num_threads=1
save v(pd) v(rst)

* The node starts from the floor that the photocurrent pulls it to. A soft
* reset keeps part of the previous level, so this gives the lowest V_PD0.
tran 0.1n 1400n
meas tran vstart_v find v(pd) at=99n
meas tran vpd0_v find v(pd) when v(rst)=0.1 fall=1
.endc
.end

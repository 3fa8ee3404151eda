* level_shifter
.subckt level_shifter done stop vdda vddd vss

* Run the hv inverter from vddd so that done_n swings 0 to vddd. vdda is not used.
xmn1 done_n done vss vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum, gate sees the full vdda swing
xmp1 done_n done vddd vddd sg13_hv_pmos w=0.3u l=0.4u  ; minimum, body on vddd, pulls up in 1.5 ns at ss_cold from 1.08 V

* restore polarity
xinv stop done_n vddd vss sg13g2_inv_1
.ends level_shifter

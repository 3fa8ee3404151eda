* pd_reset
.subckt pd_reset pd rst vdda vss
xm1 vdda rst pd vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum hv size, adds 0.2 fF to pd, minimum length keeps V_PD0 high
.ends pd_reset

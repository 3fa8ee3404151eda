* pd_reset
.subckt pd_reset pd rst vdda vss
xm1 vdda rst pd vss sg13_hv_nmos w=1.2u l=0.45u  ; 4x the minimum area halves the Vth spread in V_PD0, short L keeps V_PD0 high
.ends pd_reset

* bias_mirror
.subckt bias_mirror iref trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda vss

* Every mirror device is made of 0.6/4 um unit fingers, so the ratios hold
* without narrow-width error. One ng device stands for its units here and
* draws one mismatch sample for their whole area.

* reference branch
xm1 vbp vbp vdda vdda sg13_hv_pmos w=8.4u l=4u ng=14    ; 14 units on 0.5 uA, long L for strong inversion
xm2 vcp vcp vbp vdda sg13_hv_pmos w=1u l=1u             ; cascode diode, output cascode density
xm3 iref pdn_b vcp vss sg13_hv_nmos w=0.6u l=0.45u      ; opens the branch in power-down

* base and trim units, 36 nA each
xm4 ncas vbp vdda vdda sg13_hv_pmos w=18u l=4u ng=30    ; base, input device at IC 4 on code 0
xm5 ncas g0 vdda vdda sg13_hv_pmos w=0.6u l=4u          ; bit 0
xm6 ncas g1 vdda vdda sg13_hv_pmos w=1.2u l=4u ng=2     ; bit 1
xm7 ncas g2 vdda vdda sg13_hv_pmos w=2.4u l=4u ng=4     ; bit 2
xm8 ncas g3 vdda vdda sg13_hv_pmos w=4.8u l=4u ng=8     ; bit 3
xm9 ncas g4 vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16    ; bit 4
cw_ncas ncas vss 5f                                      ; array drain bus

* output cascode onto x1
xm10 x1 vcp ncas vdda sg13_hv_pmos w=3u l=1u            ; keeps the array's drain capacitance off x1

* gate switches, a high trim bit puts its units on vbp
xm11 trim_b0 trim0 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm12 trim_b0 trim0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm13 g0 trim_b0 vbp vdda sg13_hv_pmos w=0.3u l=0.4u
xm14 g0 trim0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm15 trim_b1 trim1 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm16 trim_b1 trim1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm17 g1 trim_b1 vbp vdda sg13_hv_pmos w=0.3u l=0.4u
xm18 g1 trim1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm19 trim_b2 trim2 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm20 trim_b2 trim2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm21 g2 trim_b2 vbp vdda sg13_hv_pmos w=0.3u l=0.4u
xm22 g2 trim2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm23 trim_b3 trim3 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm24 trim_b3 trim3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm25 g3 trim_b3 vbp vdda sg13_hv_pmos w=0.3u l=0.4u
xm26 g3 trim3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm27 trim_b4 trim4 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm28 trim_b4 trim4 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm29 g4 trim_b4 vbp vdda sg13_hv_pmos w=0.3u l=0.4u
xm30 g4 trim4 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
cw_vbp vbp vss 5f                                        ; gate line across the array

* power-down, vbp to vdda
xm31 pdn_b pdn vss vss sg13_hv_nmos w=0.3u l=0.45u
xm32 pdn_b pdn vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xm33 vbp pdn_b vdda vdda sg13_hv_pmos w=0.3u l=0.4u     ; releases the mirror in power-down
.ends bias_mirror

* column_bias
.subckt column_bias iref smp vbpc vcpc vdda vss

* The reference runs at the pixel units' current density, 448 fingers of
* the 0.6/4 um unit on 16 uA (36 nA each), so vbpc lands where a pixel's own
* reference branch would put vbp. Each device is one row of the layout, and
* w is the total of its ng fingers, so every finger is 0.6 um wide like a unit.

* reference diode, 28 rows of 16 fingers
xref1 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16  ; unit density and narrow-width shift of the pixel's 0.6/4 um units
xref2 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref3 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref4 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref5 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref6 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref7 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref8 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref9 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref10 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref11 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref12 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref13 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref14 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref15 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref16 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref17 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref18 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref19 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref20 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref21 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref22 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref23 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref24 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref25 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref26 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref27 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16
xref28 vbpc vbpc vdda vdda sg13_hv_pmos w=9.6u l=4u ng=16

* cascode diode, one row of 32 fingers
xcas vcpc vcpc vbpc vdda sg13_hv_pmos w=32u l=1u ng=32  ; 32 times the pixel's 1/1 um device, so vcpc sits at the pixel cascodes' density

* series switch, the pixels hold their bias, so the reference flows only while smp is high
xsw iref smp vcpc vss sg13_hv_nmos w=2u l=0.45u  ; under 20 mV at 16 uA with smp at 3.0 V
.ends column_bias

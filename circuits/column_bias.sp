* column_bias
.subckt column_bias iref csmp vbpc vcpc vdda vss

* The reference runs at the pixel units' current density, 448 fingers of
* the 0.6/4 um unit on 17 uA (38 nA each), so vbpc lands where a pixel's own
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

* NMOS mirror of iref, 1 uA a unit of two 0.75/3 um fingers
xdiode iref iref vss vss sg13_hv_nmos w=1.5u l=3u ng=2  ; W/L of 0.25 at 0.5 uA a finger sits 0.2 V above threshold, and 3 um, the longest that fits 20 fingers under the reference rows, keeps the sample units within 5% as vcpc moves their drains from 0.9 to 2.0 V
xkeep vcpc iref vss vss sg13_hv_nmos w=3u l=3u ng=4  ; two units, 2 uA that holds the lines between samples
xsample switched iref vss vss sg13_hv_nmos w=22.5u l=3u ng=30  ; 15 units, 17 uA on the lines with the keep-alive units

* sample switch, csmp high from 100 ns before rst rises to 100 ns after it falls
xswitch vcpc csmp switched vss sg13_hv_nmos w=2u l=0.45u  ; under 20 mV at 15 uA with csmp at 3.0 V

* vcpc decoupling to vdda, two rows of 18 fingers held in inversion by vcpc.
* The 64 hold switches' charge lands on vcpc, and through the cascode on
* vbpc, when rst falls while the lines still carry 17 uA.
xdecap1 vdda vcpc vdda vdda sg13_hv_pmos w=144u l=4u ng=18  ; about 5 pF with its twin, which brings the vcpc kick from 9 to 15 mV down to 2 to 4 mV for about 1500 um2 of cell
xdecap2 vdda vcpc vdda vdda sg13_hv_pmos w=144u l=4u ng=18
.ends column_bias

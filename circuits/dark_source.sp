* dark_source
.subckt dark_source pd vdk vddk
xm1 pd vdk vddk vddk sg13_hv_pmos w=2u l=6u  ; 12 um2 of gate gives 1.3 mV of Vth sigma, about 3% of its weak-inversion current at 85 C, and 6 um keeps the well with its tap under 30 um2
.ends dark_source

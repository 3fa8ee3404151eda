* dark_ref
.subckt dark_ref vdk vddk vdda vss
xsense cath vdk pbias vddk vss dark_ref_sense
xamp cath vdk pbias vddk vdda vss dark_ref_amp
.ends dark_ref

* The sensing branch and the amplifier are subcircuits of their own so that
* the loop bench can open vdk between them.

.subckt dark_ref_sense cath vdk pbias vddk vss
xdiode vss cath dantenna w=8u l=8u  ; the pixel's own photodiode, shielded, so its leakage tracks the pixels'
xsupply drain vdk vddk vddk sg13_hv_pmos w=2.1u l=6u  ; dark_source's device made 5 % wider, so each pixel copies 0.95 of this current and stays under its leakage with mismatch

* Cap the charging current with a cascode. At start-up the supplying PMOS
* is fully on, and without a limit the cathode runs to the rail, from which
* only its leakage brings it back (seconds at ss_cold). In balance the
* cascode carries picoamps and leaves about 0.17 V (over 5 UT) across the
* supplying PMOS, which stays saturated like the pixels' copies. A weaker
* cascode settles faster but leaves the operating point unsolvable.
xcascode cath pbias drain vddk sg13_hv_pmos w=2u l=6u  ; about 35 nA at most, 3.5 mV/us on the cathode

xcath_cap vss cath vss vss sg13_hv_nmos w=46u l=46u  ; 10 pF, dominant pole, crossing 0.5 to 2.4 kHz
.ends dark_ref_sense

.subckt dark_ref_amp cath vdk pbias vddk vdda vss

* tap just below vdda / 2
* The tap sits 1.5% under vdda / 2 and the cathode 20 to 32 mV under, so
* the pixels' copy stays under their leakage (undercompensated) at every
* corner.
xtop vdda tap vss rhigh w=0.5u l=274u b=9  ; 8 MOhm a side, 0.2 uA at tt and 0.34 uA at ff_hot
xbottom tap vss vss rhigh w=0.5u l=266u b=9

* bias, a long PMOS held on from vss into an NMOS diode
xbias nbias vss vdda vdda sg13_hv_pmos w=0.3u l=600u  ; 50 nA, flat over the corners since mobility offsets the overdrive
xbias_diode nbias nbias vss vss sg13_hv_nmos w=1u l=4u
xtail tail nbias vss vss sg13_hv_nmos w=2u l=4u  ; twice the diode, 100 nA
xmirror pbias nbias vss vss sg13_hv_nmos w=1u l=4u
xbias_p pbias pbias vdda vdda sg13_hv_pmos w=2u l=4u  ; wide, so the follower's source stays saturated with 0.3 V across it

* differential stage
xin_cath minus cath tail vss sg13_hv_nmos w=4u l=2u  ; weak inversion for gain
xin_tap plus tap tail vss sg13_hv_nmos w=4u l=2u
xres_minus vdda minus_top vss rhigh w=0.5u l=170u b=9  ; 5 MOhm, rises at ss_cold as the follower and supply PMOS need more drop
xres_plus vdda plus_top vss rhigh w=0.5u l=170u b=9
xload_minus minus vss minus_top vdda sg13_hv_pmos w=0.3u l=250u  ; triode, the bias device's kind, with the resistor about 0.8 V at 50 nA
xload_plus plus vss plus_top vdda sg13_hv_pmos w=0.3u l=250u

* follower onto vdk, with a pull-up on the opposite output
* The pull-up is nearly off in balance and lets vdk slew up on microamps once
* the cathode passes the tap. With the current source alone the cathode runs
* far past the tap during start-up and then falls on its leakage alone.
xfollow vss plus vdk vdk sg13_hv_pmos w=20u l=1u  ; own n-well on vdk, weak inversion
xsource vdk pbias vdda vdda sg13_hv_pmos w=2u l=4u  ; 50 nA, keeps vdk's pole far above the crossing
xpullup vdk minus vdda vdda sg13_hv_pmos w=0.3u l=8u  ; sub-microamp when the cathode is far above the tap

* vdk decoupling to vddk
xdecap vdk vddk cap_cmim w=35u l=35u  ; 1.8 pF
.ends dark_ref_amp

* stop_latch
.subckt stop_latch set_n rst done pdn vdda vss

* set gate, flag = not(rst or (set_n and flag_n))
xmn1 flag rst vss vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum hv size, rst clears flag from any state
xmn2 flag set_n tail vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum, keeps the set_n load near 1 fF
xmn3 tail flag_n vss vss sg13_hv_nmos w=0.3u l=4u  ; weak keeper, sets the threshold near vdda/2 and limits crowbar on a slow set_n
xmp1 top rst vdda vdda sg13_hv_pmos w=0.3u l=0.4u  ; minimum, rst opens the pull-up so reset dominates
xmp2 flag set_n top vdda sg13_hv_pmos w=0.3u l=0.4u  ; minimum, set pull-up
xmp3 flag flag_n top vdda sg13_hv_pmos w=0.3u l=0.4u  ; minimum, holds flag once set

* second node
xmn4 flag_n flag vss vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum
xmp4 flag_n flag vdda vdda sg13_hv_pmos w=0.3u l=0.4u  ; minimum

* Drive done and pdn from flag_n only. flag creeps up while set_n ramps down, and the
* level shifter input switches near the NMOS threshold. pdn then rises only after
* flag_n has fallen, so the clamp on set_n releases a latch that has already regenerated.
xmn5 done flag_n vss vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum, load is the level shifter
xmp5 done flag_n vdda vdda sg13_hv_pmos w=0.3u l=0.4u  ; minimum
xmn6 pdn flag_n vss vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum, load is a few comparator gates
xmp6 pdn flag_n vdda vdda sg13_hv_pmos w=0.3u l=0.4u  ; minimum
.ends stop_latch

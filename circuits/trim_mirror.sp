* trim_mirror
.subckt trim_mirror vbpc vcpc smp trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda vss

* bias_mirror's 0.6/4 um units without the reference branch. Every unit gate
* sits on the held vbp whatever the code, so the held node carries only unit
* gates, the hold switch and its dummy, and its capacitance does not change
* with the code.

* base units, 36 nA each
xbase1 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u  ; 30 units, input device at IC 4 on code 0
xbase2 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase3 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase4 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase5 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase6 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase7 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase8 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase9 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase10 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase11 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase12 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase13 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase14 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase15 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase16 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase17 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase18 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase19 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase20 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase21 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase22 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase23 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase24 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase25 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase26 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase27 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase28 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase29 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xbase30 ncas vbp vdda vdda sg13_hv_pmos w=0.6u l=4u

* trim units, 2^k units into drain node dk
xtrim0_1 d0 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u  ; bit 0, 1 unit
xtrim1_1 d1 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u  ; bit 1, 2 units
xtrim1_2 d1 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim2_1 d2 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u  ; bit 2, 4 units
xtrim2_2 d2 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim2_3 d2 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim2_4 d2 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim3_1 d3 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u  ; bit 3, 8 units
xtrim3_2 d3 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim3_3 d3 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim3_4 d3 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim3_5 d3 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim3_6 d3 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim3_7 d3 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim3_8 d3 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_1 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u  ; bit 4, 16 units
xtrim4_2 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_3 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_4 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_5 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_6 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_7 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_8 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_9 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_10 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_11 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_12 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_13 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_14 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_15 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u
xtrim4_16 d4 vbp vdda vdda sg13_hv_pmos w=0.6u l=4u

* drain switches, a high trim bit joins its units to ncas
xsw0 ncas trim_b0 d0 vdda sg13_hv_pmos w=0.3u l=0.4u  ; minimum, drops under 10 mV at 16 units
xsw1 ncas trim_b1 d1 vdda sg13_hv_pmos w=0.3u l=0.4u
xsw2 ncas trim_b2 d2 vdda sg13_hv_pmos w=0.3u l=0.4u
xsw3 ncas trim_b3 d3 vdda sg13_hv_pmos w=0.3u l=0.4u
xsw4 ncas trim_b4 d4 vdda sg13_hv_pmos w=0.3u l=0.4u

* trim bit inverters, static levels
xinvn0 trim_b0 trim0 vss vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum hv sizes
xinvp0 trim_b0 trim0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xinvn1 trim_b1 trim1 vss vss sg13_hv_nmos w=0.3u l=0.45u
xinvp1 trim_b1 trim1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xinvn2 trim_b2 trim2 vss vss sg13_hv_nmos w=0.3u l=0.45u
xinvp2 trim_b2 trim2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xinvn3 trim_b3 trim3 vss vss sg13_hv_nmos w=0.3u l=0.45u
xinvp3 trim_b3 trim3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xinvn4 trim_b4 trim4 vss vss sg13_hv_nmos w=0.3u l=0.45u
xinvp4 trim_b4 trim4 vdda vdda sg13_hv_pmos w=0.3u l=0.4u

* output cascode onto x1
xcas x1 vcp ncas vdda sg13_hv_pmos w=3u l=1u  ; keeps the array's drain capacitance off x1

* sample = smp and not pdn
xpdnn pdn_b pdn vss vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum
xpdnp pdn_b pdn vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xnand1 sample_b smp nand vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum, static between frames
xnand2 nand pdn_b vss vss sg13_hv_nmos w=0.3u l=0.45u
xnand3 sample_b smp vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xnand4 sample_b pdn_b vdda vdda sg13_hv_pmos w=0.3u l=0.4u
xsmpn sample sample_b vss vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum
xsmpp sample sample_b vdda vdda sg13_hv_pmos w=0.3u l=0.4u

* Each hold switch turns off before its dummy turns on: holdb on sample_b,
* then its dummy and holdc on sample, then holdc's dummy on sample_late_b.
* A dummy that turned on earlier would draw its charge from the line.
xlaten sample_late_b sample vss vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum
xlatep sample_late_b sample vdda vdda sg13_hv_pmos w=0.3u l=0.4u

* hold switches from the column lines, each with a half-size dummy on the held side
xholdb vbp sample_b vbpc vdda sg13_hv_pmos w=0.6u l=0.4u  ; twice the minimum channel, so that a minimum dummy is half of it
xdummyb vbp sample vbp vdda sg13_hv_pmos w=0.3u l=0.4u
xlineb vbpc smp vbpc vdda sg13_hv_pmos w=0.3u l=0.4u  ; on the line, turns on with smp ahead of holdb turning off, so the line loses the charge that holdb then gives it
xholdc vcp sample vcpc vss sg13_hv_nmos w=0.6u l=0.45u  ; NMOS alone passes vcp (0.9 to 2.0 V) at every corner, twice the dummy
xdummyc vcp sample_late_b vcp vss sg13_hv_nmos w=0.3u l=0.45u  ; minimum, leaves a step of +4 to +15 mV on vcp

* Power-down pulls the held cascode gate up to pdn, which is at vdda only in
* power-down. With its source on pdn rather than vdda, the off device has its
* gate 1.6 V or more above both ends and leaks only through its junction
* (0.04 pA at ff_hot, against 23 pA from vdda). vbp is left alone.
xoff vcp pdn_b pdn vdda sg13_hv_pmos w=0.3u l=0.4u  ; minimum, charges about 30 fF
.ends trim_mirror

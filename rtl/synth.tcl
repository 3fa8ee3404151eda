# balpix counter synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read the kit cells and the RTL
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/counter.sv

# Map to the kit cells
synth -top counter -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Check that only kit cells are left
check -assert
select -assert-count 1 t:sg13g2_lgcp_1
select -assert-none {t:$*}
stat -liberty $liberty

write_json build/counter_gates.json

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl
file mkdir $out

# READ
read_slang rtl/wake.sv --top wake
hierarchy -check -top wake

# GENERIC SYNTHESIS
synth -top wake -flatten
opt -full

# MAP TO KIT CELLS
# Only the Q-only reset flop is allowed, to keep the transistor count down.
read_liberty -lib $liberty
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_* -dont_use sg13g2_sdf* -dont_use sg13g2_dl*
opt_merge
abc -liberty $liberty -dont_use sg13g2_buf_* -dont_use sg13g2_*_2 -dont_use sg13g2_*_4 -dont_use sg13g2_*_8 -dont_use sg13g2_*_16
opt_merge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# CHECK AND WRITE
check -assert
stat -liberty $liberty
write_json $out/wake.json

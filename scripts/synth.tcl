yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/medboost_ctrl.sv --top medboost_ctrl
hierarchy -check -top medboost_ctrl
synth -top medboost_ctrl -flatten

# kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_merge -share_all
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
tee -o build/synth/medboost_ctrl.stat stat -liberty $liberty

write_json build/synth/medboost_ctrl.json
write_verilog -noattr build/synth/medboost_ctrl.v

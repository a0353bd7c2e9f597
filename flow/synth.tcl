yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : "build/logic"}]

# read
read_liberty -lib $liberty
read_slang rtl/ledtrip_ctrl.sv
hierarchy -check -top ledtrip_ctrl

# generic synthesis
synth -top ledtrip_ctrl -flatten
select -assert-none {t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*}

# map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# checks
check -assert -noinit
select -assert-none {t:$*}
select -assert-none t:sg13g2_dl*
select -assert-count 1 t:sg13g2_lgcp_1

tee -o $out/ledtrip_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/ledtrip_ctrl.v
write_json $out/ledtrip_ctrl.json

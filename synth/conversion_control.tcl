# Yosys script: yosys -c synth/conversion_control.tcl, from the project root, with TMPDIR=/tmp for abc
yosys -import

set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set liberty $kit/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/conversion_control.sv --top conversion_control
hierarchy -check -top conversion_control
synth -flatten -top conversion_control

# map to the kit
# The flow routes this netlist as it stands (flow/config.mk), so it keeps clear of the platform's
# DONT_USE_CELLS just as the flow's own synthesis would.
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# The kit has no set flip-flop, so dfflibmap keeps the balanced-zero bits in inverted reset flip-flops.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -mapped
tee -o build/logic/synth_stat.txt stat -liberty $liberty

write_verilog -noattr build/logic/conversion_control.v
write_json build/logic/conversion_control.json

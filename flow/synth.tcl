# ----------------------------------------------------------------------------
# synth.tcl    Synthesis of tcxo_ctrl to sg13g2 cells
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  [lindex $argv 0]

read_slang rtl/tcxo_ctrl.sv --top tcxo_ctrl
synth -top tcxo_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr $output

yosys -import

set top kf_ctrl
set liberty $::env(LIBERTY)
set out $::env(OUT_DIR)

# elaborate
read_slang rtl/$top.sv
read_liberty -lib $liberty
hierarchy -check -top $top
synth -top $top -flatten

# map to the kit
# The sign flop presets to 1, and the kit has no plain preset flop, so it is
# taken from Q_N of a reset flop rather than through an output inverter.
dfflegalize -cell \$_DFF_PN0_ 01 -cell \$_DFF_PN1_ 01
techmap -map scripts/kf_ctrl_set_map.v t:\$_DFF_PN1_
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr $out/$top.v

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQUENCER_OUT)

# READ
# The kit cells that the RTL names come in as black boxes from the liberty.
read_liberty -lib $liberty
read_verilog -sv rtl/rebeq_sequencer.sv
hierarchy -check -top rebeq_sequencer

# SYNTHESIS
synth -top rebeq_sequencer -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
abc -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1
opt_clean -purge

# CONSTANTS AND FEEDTHROUGHS
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/rebeq_sequencer.v

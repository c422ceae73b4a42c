# Yosys script (yosys -c) that maps wake_seq to the kit's standard cells and keeps its clock gate.
#
# Usage, from the project root:
#   yosys -q -c scripts/synth_wake_seq.tcl
# Environment: PDK_ROOT (the kit), SEQ_BUILD (output folder, build/seq by default).

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(SEQ_BUILD)]} { set out $::env(SEQ_BUILD) } else { set out build/seq }

# The kit cells as black boxes, so that sg13g2_lgcp_1 resolves and stays as it is.
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/wake_seq.sv
hierarchy -check -top wake_seq

synth -top wake_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Constants come from the kit's tie cells; a net that drives two ports gets a buffer.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -noinit

# The clock gate must survive synthesis.
select -assert-count 1 t:sg13g2_lgcp_1
select -assert-none t:$*

tee -o $out/wake_seq_cells.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/wake_seq_cells.v
write_json $out/wake_seq_cells.json

# Sequencer synthesis for the transistor benches and the leakage sum
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Read the kit cells as black boxes and the RTL
yosys read_liberty -lib $lib
yosys read_slang rtl/ninta_seq.sv
yosys hierarchy -check -top ninta_seq

# Map to the fast library
yosys synth -top ninta_seq -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Write the netlist and the cell counts
yosys stat -liberty $lib
yosys tee -q -o build/seq/cells.json stat -json
yosys write_json build/seq/ninta_seq.json
yosys write_verilog -noattr build/seq/ninta_seq.v

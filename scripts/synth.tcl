# SAR logic to sg13g2_stdcell

set cells $::env(STDCELL)
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_slang rtl/sar_logic.sv
yosys read_liberty -lib $liberty

# Map to kit cells
yosys synth -top sar_logic -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys splitnets -ports

# Write the netlists
yosys tee -o build/synth/stat.txt stat -liberty $liberty
yosys write_verilog -noattr build/synth/sar_logic.v

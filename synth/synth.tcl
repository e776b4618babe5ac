# Run from the repository root: TMPDIR=/tmp yosys -c synth/synth.tcl

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic
file mkdir $out

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/sar_logic.sv
yosys hierarchy -check -top sar_logic

# MAP
yosys synth -top sar_logic -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys check -assert
yosys hierarchy -top sar_logic -purge_lib

# REPORT AND WRITE
yosys tee -o $out/sar_logic_stat.txt stat -liberty $liberty
yosys select sar_logic
yosys write_verilog -noattr -selected $out/sar_logic_netlist.v
yosys select -clear
yosys logger -nowarn {Ignoring boxed module}
yosys write_spice -big_endian -pos VDD -neg VSS $out/sar_logic_yosys.spice

# write_spice connects cell pins in the order of the Liberty-derived ports,
# which differs from the kit subcircuits, so keep that order for the rewrite.
yosys select =A:blackbox
yosys write_verilog -blackboxes -selected $out/sar_logic_cells.v
yosys select -clear

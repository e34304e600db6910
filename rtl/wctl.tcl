set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/rtl

yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/wctl.sv
yosys hierarchy -check -top wctl
yosys synth -top wctl -flatten

# kit cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr -noexpr build/rtl/wctl_mapped.v

# ----------------------------------------------------------------------------
# sar_cal_gates.tcl   SAR logic mapped to the kit's standard cells
# ----------------------------------------------------------------------------
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_slang rtl/sar_cal.sv
yosys synth -top sar_cal -flatten

# Cell mapping
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

yosys stat -liberty $lib
yosys write_json build/flow/sar_cal_gates.json

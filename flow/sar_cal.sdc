# ============================================================================
# sar_cal.sdc    Timing constraints of the SAR logic
# ============================================================================
current_design sar_cal

# ---- Clock -----------------------------------------------------------------
create_clock -name clk -period 4.0 [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drivers and loads -----------------------------------------------------
# Loads are the logic_if input pins of the slow Liberty plus 5 fF of wire.
# trim drives a buf_1, an or2_1 and a nand2_1, half a buf_2, cmp_clk the
# buf_4 ahead of the comparator. done, which leaves the macro, is given
# 20 fF.
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk rst_n override_en override[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports cmp]
set_load 0.012 [get_ports {trim[*]}]
set_load 0.008 [get_ports half]
set_load 0.009 [get_ports cmp_clk]
set_load 0.020 [get_ports done]

# ---- Comparator decision ---------------------------------------------------
# The comparator fires on the rising edge of cmp_clk and its decision is
# taken on the next falling edge of clk. Its input delay against the rising
# edge of clk is the sum below. The buffers are the logic_if ones, timed in
# the slow Liberty (sg13g2_stdcell_slow_1p08V_125C) at 0.2 ns input slew,
# the limit cmp_clk is held to. The gate budget is the routed path from clk
# to cmp_clk at the slow corner with the 5% derate (0.47 ns), rounded up.
#
#   clk to cmp_clk, the gate and its buffers    0.50 ns   budget, held below
#   sg13g2_buf_4 rising, 20 fF                  0.23 ns
#   comparator CLK to OUT settled               1.81 ns   cmp_decision row, slow_cold, worst of 30
#   sg13g2_buf_1 rising or falling, 3 fF        0.16 ns
#                                               -------
#                                               2.70 ns
#
# The comparator is slower with ss MOS at a warmer temperature: 1.97 ns at
# 27 C and 3.135 V (cmp_decision_warm row), and no decision within the
# 2 ns half-period at 85 C and 3.135 V. The figure above is the decision
# row's, so the slack that this file gives at the slow Liberty corner is an
# upper bound.
#
# The least delay counts the two buffers in the fast Liberty at 0.05 ns
# slew (0.075 and 0.049 ns) and takes the gate and the comparator as zero.
# OUT is held through the comparator's reset, so it only moves after a
# rising edge.
set cmp_clk_budget 0.50
set_max_delay $cmp_clk_budget -from [get_ports clk] -to [get_ports cmp_clk]
set_max_transition 0.2 [get_ports cmp_clk]
set_input_delay -max [expr {$cmp_clk_budget + 0.23 + 1.81 + 0.16}] -clock clk [get_ports cmp]
set_input_delay -min 0.12 -clock clk [get_ports cmp]

# ---- Trim code -------------------------------------------------------------
# The DAC is given 2 ns from a code step to the comparator's clock edge
# (dac_step row). That edge is taken at the gate budget and the buf_4's
# fastest slow-corner delay (0.15 ns at 0.05 ns slew) after clk rises, so
# the code launched on the falling edge must reach the pins within 0.65 ns.
# Where the routed gate path is faster than its budget, the true deadline
# is earlier by the difference.
set_output_delay -max [expr {2.0 - $cmp_clk_budget - 0.15}] -clock clk [get_ports {trim[*] half}]
set_output_delay -min 0.0 -clock clk [get_ports {trim[*] half}]

# ---- Other pins ------------------------------------------------------------
# override_en, override, rst_n and done connect outside the macro, where
# registers on clk are given a fifth of the period. override_en and override
# are taken as launched on the rising edge and done as read on it.
set_input_delay  -max 0.8 -clock clk [get_ports {override_en override[*]}]
set_input_delay  -min 0.0 -clock clk [get_ports {override_en override[*]}]
set_output_delay -max 0.8 -clock clk [get_ports done]
set_output_delay -min 0.0 -clock clk [get_ports done]

# rst_n is taken as launched on the falling edge. It also gates cmp_clk,
# and an enable of that gate may only move while clk is low.
set_input_delay -max 0.8 -clock clk -clock_fall [get_ports rst_n]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports rst_n]

# Asserting rst_n forces trim, half and done to their reset values at once,
# and releasing it changes none of them, so no register reads these paths.
set_false_path -from [get_ports rst_n] -to [all_outputs]

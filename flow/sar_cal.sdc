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
# trim drives a buf_1, an or2_1 and a nand2_1, half a buf_2. cmp_clk drives
# the comparator's inv_2 and 10 fF of wire, done, which leaves the macro,
# 20 fF. The strobes come from the comparator's output inverters, whose
# edges the comparator bench shows at about 0.16 ns into 70 fF.
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk rst_n override_en override[*]}]
set_input_transition 0.16 [get_ports {ready zero}]
set_load 0.012 [get_ports {trim[*]}]
set_load 0.008 [get_ports half]
set_load 0.015 [get_ports cmp_clk]
set_load 0.020 [get_ports done]

# ---- Comparator ------------------------------------------------------------
# cmp_clk is the comparator's clock. Its figures come from the comparator
# bench (30 mismatch samples) and count from the comparator's clock edge.
# The slow Liberty corner takes them at the comparator's slowest point (ss
# MOS, 85 C, 3.135 V) and keeps the strobe end at slow_cold as a second hold
# case, so that its strobe end spans both points. The fast Liberty corner
# takes them at fast_hot.
#
#                                          slowest  slow_cold  fast_hot
#   strobe at half VDDL, latest             1.38       -        0.83
#   strobe at half VDDL, earliest           1.32       -        0.80
#   strobe end after the falling edge       1.70      1.46      1.04   earliest
#                                           1.80      1.56      1.10   latest
#   latch reset released                    0.59       -        0.32   earliest
#
# The path from clk to cmp_clk is held within a window at each corner, so
# that the comparator's edge is bounded both ways. Without a corner, as in
# the flow's own sessions, the slow figures and the upper bound apply.
set corner slow
if {[info exists ::env(SAR_CORNER)]} {
  set corner $::env(SAR_CORNER)
}
array set comparator {
  slowest,late   1.38  slowest,early   1.32  slowest,end_early   1.70  slowest,end_late   1.80
  slowest,release   0.59
  slow_cold,end_early 1.46  slow_cold,end_late 1.56
  fast_hot,late  0.83  fast_hot,early  0.80  fast_hot,end_early  1.04  fast_hot,end_late  1.10
  fast_hot,release  0.32
}
array set logic {
  slow,gate_min 0.28  slow,gate_max 0.45  slow,gate_fall_min 0.25  slow,gates 0.5
  fast,gate_min 0.10  fast,gate_max 0.25  fast,gate_fall_min 0.08  fast,gates 0.2
}
array set points {
  slow {slowest slow_cold}
  fast {fast_hot}
}
foreach name {gate_min gate_max gate_fall_min gates} {
  set $name $logic($corner,$name)
}
foreach name {late early release} {
  set $name $comparator([lindex $points($corner) 0],$name)
}
set end_early [tcl::mathfunc::min {*}[lmap point $points($corner) {set comparator($point,end_early)}]]
set end_late  [tcl::mathfunc::max {*}[lmap point $points($corner) {set comparator($point,end_late)}]]

set_max_delay $gate_max -from [get_ports clk] -to [get_ports cmp_clk]
if {[info exists ::env(SAR_CORNER)]} {
  set_min_delay $gate_min -rise_from [get_ports clk] -rise_to [get_ports cmp_clk]
  set_min_delay $gate_fall_min -fall_from [get_ports clk] -fall_to [get_ports cmp_clk]
}
set_max_transition 0.2 [get_ports cmp_clk]

# ---- Trim code -------------------------------------------------------------
# These delays come ahead of the strobes' own, which add to them. The DAC
# and the comparator's filter are given 2 ns from a code step to the
# comparator's next decision (dac_step row). The comparator looks at its
# input once its latch reset is released, so the next code must reach the
# pins 2 ns before the earliest release a period on.
set_output_delay -max [expr {2.0 - $gate_min - $release}] -clock clk [get_ports {trim[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {trim[*]}]

# half drops at the falling edge after the sixth decision, when no
# comparator clock follows, and need only settle before DONE rises.
set_output_delay -max 0.0 -clock clk [get_ports half]
set_output_delay -min 0.0 -clock clk [get_ports half]

# ---- Decision strobes ------------------------------------------------------
# ready rises when the comparator decides and zero with it on a zero, and
# both fall when its latch resets. Each clocks six flops of the code on its
# rising edge and also moves the code directly, two gates from the trim
# pins. They are timed as clocks once the tree is built. Before that they
# are plain nets, so that the tree builder leaves the direct gates on the
# pins themselves.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set rise_early [expr {$gate_min + $early}]
  set rise_late  [expr {$gate_max + $late}]
  set fall_early [expr {2.0 + $gate_fall_min + $end_early}]
  set fall_late  [expr {2.0 + $gate_max + $end_late}]
  foreach strobe {zero ready} {
    create_clock -name $strobe -period 4.0 -waveform [list $rise_early $fall_early] [get_ports $strobe]
    set_clock_latency -source -rise -early 0.0 [get_clocks $strobe]
    set_clock_latency -source -rise -late [expr {$rise_late - $rise_early}] [get_clocks $strobe]
    set_clock_latency -source -fall -early 0.0 [get_clocks $strobe]
    set_clock_latency -source -fall -late [expr {$fall_late - $fall_early}] [get_clocks $strobe]
  }

  # A strobe's fall never moves the code. The flop that its rise clocked
  # holds the same value by then, which the checks against the strobe's own
  # falling edge below make sure of.
  set_false_path -fall_from [get_clocks {zero ready}] -to [get_ports {trim[*]}]

  # The direct gates reach the trim pins first, so the code does not wait
  # for the flops. Their paths are held to the strobe's fall instead of
  # the DAC's deadline.
  set_false_path -from [get_clocks {zero ready}] -through [all_registers -clock {zero ready} -output_pins] \
    -rise_to [get_clocks clk]
  set_output_delay -max 0.0 -clock zero -clock_fall -add_delay [get_ports {trim[*]}]
  set_output_delay -max 0.0 -clock ready -clock_fall -add_delay [get_ports {trim[*]}]
  set_false_path -setup -from [get_clocks {clk ready}] -fall_to [get_clocks zero]
  set_false_path -setup -from [get_clocks {clk zero}] -fall_to [get_clocks ready]

  # deciding is the direct gates' other input, and a move while a strobe is
  # high would pass a pulse to the trim pins. Its moves must reach the pins
  # later after the strobes fall than the two gates take, 0.5 ns at the slow
  # corner and 0.2 ns at the fast one. override moves the code on purpose
  # and is left out.
  set_output_delay -min [expr {-$gates}] -clock zero -clock_fall -add_delay [get_ports {trim[*]}]
  set_output_delay -min [expr {-$gates}] -clock ready -clock_fall -add_delay [get_ports {trim[*]}]
  set_false_path -hold -from [get_ports {override_en override[*]}] -fall_to [get_clocks {zero ready}]

  # idle clears the decision flops until the falling edge that releases
  # the search. The comparator first fires on the rising edge after it, so
  # the first strobe comes about a period after idle drops, and the release
  # is timed against that strobe rather than the one 20 ps after the edge.
  set_multicycle_path -setup 2 -fall_from [get_clocks clk] -to [get_clocks {zero ready}]
  set_multicycle_path -hold 1 -fall_from [get_clocks clk] -to [get_clocks {zero ready}]
}

# ---- Other pins ------------------------------------------------------------
# override_en, override and done connect outside the macro, where registers
# on clk are given a fifth of the period. override_en and override are taken
# as launched on the rising edge and done as read on it.
set_input_delay  -max 0.8 -clock clk [get_ports {override_en override[*]}]
set_input_delay  -min 0.0 -clock clk [get_ports {override_en override[*]}]
set_output_delay -max 0.8 -clock clk [get_ports done]
set_output_delay -min 0.0 -clock clk [get_ports done]

# ---- Reset -----------------------------------------------------------------
# rst_n is asynchronous. It clears the two synchronizer flops at once, and
# its release is timed from the second one, whose output releases the other
# flops, so no path from the port itself is timed.
set_false_path -from [get_ports rst_n]

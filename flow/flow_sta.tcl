# ============================================================================
# flow_sta.tcl    Timing of the routed SAR logic at one corner
# ============================================================================
# Run by flow_bench.sh in openroad, once for each corner, with one Liberty
# loaded, as sign-off does.
foreach name {SAR_CORNER SAR_LIBERTY SAR_ODB SAR_SPEF SAR_SDC SAR_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "flow_sta: $name is not set"
  }
}
set corner  $::env(SAR_CORNER)
set report  $::env(SAR_REPORT)
set derate_early 0.95
set derate_late  1.05

# Output of an OpenSTA command as a string. Unlike with_output_to_variable,
# an error in the command is raised again.
proc capture {body} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $body} message options]
  set text [sta::redirect_string_end]
  if {$failed} {
    return -options $options $message
  }
  return $text
}

# ---- Design ----------------------------------------------------------------
read_liberty $::env(SAR_LIBERTY)
read_db      $::env(SAR_ODB)
set ::clock_tree_built 1
read_sdc     $::env(SAR_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early $derate_early
set_timing_derate -late  $derate_late
read_spef    $::env(SAR_SPEF)

# ---- Read back -------------------------------------------------------------
set libraries [get_libs *]
set library [file rootname [file tail $::env(SAR_LIBERTY)]]
if {[llength $libraries] != 1 || [get_full_name [lindex $libraries 0]] ne $library} {
  error "flow_sta: expected only the library $library"
}

set clock [get_clocks clk]
if {[llength $clock] != 1 || abs([get_property $clock period] - 4.0) > 1e-6} {
  error "flow_sta: clk is not a 4 ns clock"
}
if {![get_property $clock is_propagated]} {
  error "flow_sta: clk is not propagated"
}

# The derates are read back from the constraints as OpenSTA holds them.
set applied [file rootname $report].sdc
write_sdc -digits 4 $applied
set stream [open $applied]
set constraints [read $stream]
close $stream
foreach {edge value} [list early $derate_early late $derate_late] {
  if {![regexp "set_timing_derate -$edge [format %.4f $value]\n" $constraints]} {
    error "flow_sta: $edge derate of $value not applied"
  }
}

# Every driver must carry extracted parasitics. The clock tree's dummy
# loads drive no net, so they are the only ones let through.
set text [capture {report_parasitic_annotation -report_unannotated}]
foreach line [split $text "\n"] {
  set pin [string trim $line]
  if {$pin eq "" || [string match "Found *" $pin]} {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $pin]]
  if {$net ne "" && $net ne "NULL"} {
    error "flow_sta: $pin drives [get_full_name $net] without parasitics"
  }
}

# Slews beyond Liberty's or the constraints' limits void the delays that
# the input delays count on.
set text [capture {report_check_types -max_slew -violators}]
if {[string trim $text] ne ""} {
  error "flow_sta: slew limits broken\n$text"
}

set text [capture {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
    -loops -generated_clocks
}]
if {[string trim $text] ne ""} {
  error "flow_sta: check_setup found\n$text"
}

# ---- Report ----------------------------------------------------------------
set stream [open $report w]
puts $stream "corner $corner"
puts $stream "library $library"
close $stream

report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} \
  -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} \
  -digits 3 >> $report

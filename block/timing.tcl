# ------------------------------------------------------------------------------
# timing.tcl   OpenSTA timing of the routed block at one corner
# ------------------------------------------------------------------------------

foreach name {ASTERPAD_CORNER ASTERPAD_LIBERTY ASTERPAD_RESULTS ASTERPAD_TIMING} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
set corner  $::env(ASTERPAD_CORNER)
set results $::env(ASTERPAD_RESULTS)
set out     $::env(ASTERPAD_TIMING)
foreach file [list $::env(ASTERPAD_LIBERTY) $results/6_final.v $results/6_final.sdc $results/6_final.spef] {
  if {![file readable $file]} {
    puts stderr "timing.tcl: $file is missing"
    exit 1
  }
}
file mkdir $out

# Design and routed parasitics
read_liberty $::env(ASTERPAD_LIBERTY)
read_verilog $results/6_final.v
link_design asterpad_block
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Report
set report $out/timing_$corner.rpt
set channel [open $report w]
puts $channel "OpenSTA timing of asterpad_block at $corner with the routed SPEF"
close $channel
report_parasitic_annotation -report_unannotated >> $report
report_checks -path_delay max -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -fields {slew cap fanout} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators >> $report
report_clock_skew -digits 4 >> $report
report_tns -digits 4 >> $report
report_wns -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# Worst port-to-port path from each start edge, for the second estimate
set worst [lindex [find_timing_paths -path_delay max -sort_by_slack -group_path_count 1 \
  -from [all_inputs -no_clocks] -to [all_outputs]] 0]
if {$worst eq ""} {
  puts stderr "timing.tcl: no timed path"
  exit 1
}
set start [get_full_name [get_property $worst startpoint]]
set end   [get_full_name [get_property $worst endpoint]]
report_checks -path_delay max -rise_from [get_ports $start] -to [get_ports $end] \
  -format json -digits 4 > $out/path_${corner}_rise.json
report_checks -path_delay max -fall_from [get_ports $start] -to [get_ports $end] \
  -format json -digits 4 > $out/path_${corner}_fall.json
puts "timing.tcl: $corner worst path $start to $end, report $report"

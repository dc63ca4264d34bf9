# ------------------------------------------------------------------------------
# summary.tcl   area, instances, routing and antennas of the routed block
# ------------------------------------------------------------------------------

package require json

foreach name {ASTERPAD_RESULTS ASTERPAD_LOGS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "summary.tcl: $name is not set"
    exit 1
  }
}
set odb             $::env(ASTERPAD_RESULTS)/6_final.odb
set metrics         $::env(ASTERPAD_LOGS)/5_2_route.json
set global_metrics  $::env(ASTERPAD_LOGS)/5_1_grt.json
set antenna_report  $::env(ASTERPAD_LOGS)/6_antenna_verbose.log
foreach file [list $odb $metrics $global_metrics] {
  if {![file readable $file]} {
    puts stderr "summary.tcl: $file is missing"
    exit 1
  }
}
read_db $odb
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]

# Outline
set die  [$block getDieArea]
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / $micron / $micron}]
puts [format "die          %8.3f x %8.3f um" [expr {[$die dx] / $micron}] [expr {[$die dy] / $micron}]]
puts [format "core         %8.3f x %8.3f um at (%.3f, %.3f), %.2f um2" \
  [expr {[$core dx] / $micron}] [expr {[$core dy] / $micron}] \
  [expr {[$core xMin] / $micron}] [expr {[$core yMin] / $micron}] $core_area]
puts [format "rows         %d" [llength [$block getRows]]]

# Instances by cell
set counts [dict create]
set kinds  [dict create]
set areas  [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  dict incr counts $name
  dict set kinds $name [$master getType]
  dict set areas $name [expr {[$master getWidth] * [$master getHeight] / $micron / $micron}]
}
set placed 0.0
set logic_count 0
puts [format "%-20s %-14s %6s %10s %10s" cell type count "um2 each" "um2"]
foreach name [lsort [dict keys $counts]] {
  set count [dict get $counts $name]
  set kind  [dict get $kinds $name]
  set area  [dict get $areas $name]
  puts [format "%-20s %-14s %6d %10.3f %10.3f" $name $kind $count $area [expr {$count * $area}]]
  if {$kind ne "CORE_SPACER"} {
    set placed [expr {$placed + $count * $area}]
  }
  if {$kind eq "CORE"} {
    incr logic_count $count
  }
}
puts [format "logic        %d instances" $logic_count]
puts [format "utilisation  %.1f %% (every instance but fill, over the core)" [expr {100.0 * $placed / $core_area}]]

# Detailed routing, from the flow's metrics
set channel [open $metrics]
set route [json::json2dict [read $channel]]
close $channel
foreach {label key} {
  "wirelength  " detailedroute__route__wirelength
  "vias        " detailedroute__route__vias
  "route drc   " detailedroute__route__drc_errors
} {
  if {![dict exists $route $key]} {
    puts stderr "summary.tcl: $metrics has no $key"
    exit 1
  }
  puts "$label [dict get $route $key]"
}

# Antennas of the final database
source [file join [file dirname [info script]] antenna.tcl]
file delete -force $antenna_report
check_antennas -verbose -report_file $antenna_report
if {[catch {antenna_result $antenna_report $global_metrics $metrics} message]} {
  puts stderr "summary.tcl: $message"
  exit 1
}

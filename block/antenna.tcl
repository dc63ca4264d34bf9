# ------------------------------------------------------------------------------
# antenna.tcl   antenna result of the routed block
# ------------------------------------------------------------------------------

package require json

# ------------------------------------------------------------------------------
# Flow metrics
# ------------------------------------------------------------------------------

# Violating nets and pins and inserted diodes of one routing step
proc antenna_step {label metrics prefix} {
  if {![file readable $metrics]} {
    error "$metrics is missing"
  }
  set channel [open $metrics]
  set values [json::json2dict [read $channel]]
  close $channel
  set found {}
  foreach key {antenna__violating__nets antenna__violating__pins antenna_diodes_count} {
    if {![dict exists $values $prefix$key]} {
      error "$metrics has no $prefix$key"
    }
    set value [dict get $values $prefix$key]
    if {![string is integer -strict $value] || $value < 0} {
      error "$metrics gives $prefix$key as $value"
    }
    lappend found $value
  }
  lassign $found nets pins diodes
  puts [format "antenna %-4s %d nets and %d pins violating, %d diodes inserted" $label $nets $pins $diodes]
  return [expr {$nets + $pins}]
}

# ------------------------------------------------------------------------------
# Verbose check report
# ------------------------------------------------------------------------------

# Every ratio of check_antennas -verbose is paired with the limit printed below
# it, and the pair nearest its limit is returned as {share ratio limit kind net
# pin layer}. A zero limit is a rule that the technology LEF does not set. A
# line of any other form fails, so a changed report is never read as clean.
proc antenna_worst {report} {
  if {![file readable $report]} {
    error "$report is missing"
  }
  set channel [open $report]
  set lines [split [read $channel] "\n"]
  close $channel

  set net ""
  set pin ""
  set layer ""
  set ratio ""
  set limited 0
  set nets 0
  set worst {}
  set number 0
  foreach line $lines {
    incr number
    set text [string trim $line]
    if {$text eq ""} {
      continue
    } elseif {[regexp {^Net: (\S+)$} $text -> net]} {
      incr nets
      set pin ""
      set layer ""
    } elseif {[regexp {^Pin: +(\S+) \(\S+\)$} $text -> pin] && $net ne ""} {
      set layer ""
    } elseif {[regexp {^Layer: (\S+)$} $text -> layer] && $pin ne ""} {
    } elseif {[regexp {^(?:Partial|Cumulative) area ratio: +([0-9]+\.[0-9]+)$} $text -> value]
              && $layer ne "" && $ratio eq ""} {
      set ratio $value
    } elseif {[regexp {^Required ratio: +([0-9]+\.[0-9]+) \((Gate area|Side area|Cumulative area|Cumulative side area)\)( \(VIOLATED\))?$} \
                 $text -> limit kind] && $ratio ne ""} {
      if {$limit > 0} {
        incr limited
        set share [expr {$ratio / $limit}]
        if {$worst eq {} || $share > [lindex $worst 0]} {
          set worst [list $share $ratio $limit [string tolower $kind] $net $pin $layer]
        }
      }
      set ratio ""
    } else {
      error "$report:$number: unparsed line \"$text\""
    }
  }
  if {$ratio ne ""} {
    error "$report: the last ratio has no limit"
  }
  if {$limited == 0} {
    error "$report: no ratio has a limit, so no gate area was seen"
  }
  lassign $worst share ratio limit kind net pin layer
  puts [format "antenna      %d nets checked, worst %.2f of %.2f (%.1f %% of the limit, %s) on %s at %s, pin %s" \
    $nets $ratio $limit [expr {100.0 * $share}] $kind $net $layer $pin]
  return $worst
}

# ------------------------------------------------------------------------------
# Whole result
# ------------------------------------------------------------------------------

# Fails on a violation that either routing step left, because the library has
# no diode and the flow's repair then inserts none.
proc antenna_result {report global_metrics route_metrics} {
  set violations [antenna_step grt $global_metrics globalroute__]
  incr violations [antenna_step drt $route_metrics detailedroute__]
  antenna_worst $report
  if {$violations > 0} {
    error "antenna violations remain after routing"
  }
}

# Run alone: tclsh antenna.tcl REPORT GLOBAL_ROUTE_JSON ROUTE_JSON
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  if {[llength $::argv] != 3} {
    puts stderr "usage: antenna.tcl REPORT GLOBAL_ROUTE_JSON ROUTE_JSON"
    exit 2
  }
  if {[catch {antenna_result {*}$::argv} message]} {
    puts stderr "antenna.tcl: $message"
    exit 1
  }
}

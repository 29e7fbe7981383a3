# figures of a flow run from its measurement files and the router's log and report
# usage: tclsh figures.tcl SLOW FAST TYPICAL ROUTE_LOG ROUTE_REPORT

proc fail { message } {
  puts stderr "figures: $message"
  exit 1
}

proc read_text { path } {
  if { ![file isfile $path] } {
    fail "$path is missing"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# name = value lines of one measurement; other lines are the tools' reports
proc read_figures { path names } {
  set figures [dict create]
  foreach line [split [read_text $path] "\n"] {
    if { [regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value] && $name in $names } {
      if { [dict exists $figures $name] } {
        fail "$path gives $name twice"
      }
      if { ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] } {
        fail "$path: $name is not a number: $value"
      }
      dict set figures $name $value
    }
  }
  foreach name $names {
    if { ![dict exists $figures $name] } {
      fail "$path has no $name line"
    }
  }
  return $figures
}

proc slack_ns { corner figures name } {
  set value [expr { [dict get $figures $name] * [dict get $figures time_unit_s] * 1e9 }]
  if { abs($value) >= 1e6 } {
    fail "$corner: $name of $value ns, no constrained path"
  }
  return $value
}

proc worst { a b } {
  return [expr { min($a, $b) }]
}

# violations after the detailed router's last iteration, which its report lists one by one
proc route_violations { log_path report_path } {
  set count ""
  foreach line [split [read_text $log_path] "\n"] {
    if { [regexp {Number of violations = (\d+)} $line -> value] } {
      set count $value
    }
  }
  if { $count == "" } {
    fail "$log_path has no violation count"
  }
  set listed [regexp -all -line {^\s*violation type:} [read_text $report_path]]
  if { $listed != $count } {
    fail "$report_path lists $listed violations, the log's last iteration $count"
  }
  return $count
}

if { $argc != 5 } {
  fail "usage: tclsh figures.tcl SLOW FAST TYPICAL ROUTE_LOG ROUTE_REPORT"
}
lassign $argv slow_path fast_path typical_path log_path report_path

set timing_names {time_unit_s setup_slack hold_slack registers unclocked_registers}
set slow [read_figures $slow_path $timing_names]
set fast [read_figures $fast_path $timing_names]
set typical [read_figures $typical_path {power_w area_um2 core_area_um2}]

foreach corner {slow fast} {
  set registers [dict get [set $corner] registers]
  if { $registers < 1 } {
    fail "$corner: no registers in the routed logic"
  }
}
if { [dict get $slow registers] != [dict get $fast registers] } {
  fail "the corners count [dict get $slow registers] and [dict get $fast registers] registers"
}

set setup [worst [slack_ns slow $slow setup_slack] [slack_ns fast $fast setup_slack]]
set hold [worst [slack_ns slow $slow hold_slack] [slack_ns fast $fast hold_slack]]
set unclocked [expr { max([dict get $slow unclocked_registers], [dict get $fast unclocked_registers]) }]
set violations [route_violations $log_path $report_path]
set power [expr { [dict get $typical power_w] * 1e3 }]
if { $power <= 0 } {
  fail "$typical_path: no power"
}

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "route_violations = $violations"
puts "unclocked_registers = $unclocked"
puts [format "power_mw = %.4f" $power]
puts [format "area_um2 = %.2f" [dict get $typical area_um2]]
puts [format "core_area_um2 = %.2f" [dict get $typical core_area_um2]]

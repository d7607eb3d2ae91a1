set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc tail {path} {
  set channel [open $path]
  set lines [split [string trimright [read $channel]] \n]
  close $channel
  return [join [lrange $lines end-30 end] \n]
}

# FOLDERS
if {$argc > 0} {
  set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set folder $env(SIGNOFF_DIR)
} else {
  set folder [file join $root build flow]
}
set folder [file normalize $folder]
set work [file join $folder orfs]
file delete -force $work
file mkdir $work

if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
  fail "FLOW_HOME does not point at an OpenROAD-flow-scripts flow folder"
}

# ENVIRONMENT
# Yosys's abc hangs with a long TMPDIR. KLayout and the OpenROAD GUI keep their settings
# under HOME, which is empty in CI, so they then go to the work folder.
set env(TMPDIR) /tmp
if {![info exists env(HOME)] || $env(HOME) eq "" || ![file writable $env(HOME)]} {
  set env(HOME) [file join $folder home]
  file mkdir $env(HOME)
}

# STOCK FLOW
set log [file join $folder flow.log]
if {[catch {
  exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
      WORK_HOME=$work NUM_CORES=1 finish >& $log
}]} {
  puts stderr [tail $log]
  fail "the stock flow failed, see $log"
}

set design [file join ihp-sg13g2 band_select base]
set results [file join $work results $design]
set metrics [file join $work logs $design 5_2_route.json]

# ROUTE VIOLATIONS
if {![file exists $metrics]} {
  fail "no detailed-route metrics in $metrics"
}
set channel [open $metrics]
set text [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> violations]} {
  fail "no DRC count in $metrics"
}

# SIGN-OFF TIMING
# Each corner is timed in its own session with its own Liberty, on the routed
# database and the flow's extracted parasitics.
set sta {
  read_liberty $::env(STA_LIB)
  read_db $::env(STA_RESULTS)/6_final.odb
  read_sdc $::env(STA_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(STA_RESULTS)/6_final.spef

  set report [open $::env(STA_REPORT) w]
  foreach clock {clk_ref count_clk} {
    foreach {check delay} {setup max hold min} {
      set paths [find_timing_paths -path_delay $delay -to [get_clocks $clock] -sort_by_slack]
      if {[llength $paths] > 0} {
        puts $report "worst $check $clock [get_property [lindex $paths 0] slack]"
      }
    }
  }
  close $report

  foreach delay {max min} {
    report_checks -path_delay $delay -group_path_count 2 -fields {slew cap fanout} -digits 3 \
      >> $::env(STA_REPORT)
  }
  report_check_types -violators >> $::env(STA_REPORT)
}
set script [file join $folder sta.tcl]
set channel [open $script w]
puts $channel $sta
close $channel

set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set env(STA_RESULTS) $results
set env(STA_SDC) [file join $root flow constraint.sdc]
set worst [dict create setup {} hold {}]
foreach {corner lib} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
  set env(STA_LIB) [file join $libraries $lib]
  set env(STA_REPORT) [file join $folder sta_$corner.rpt]
  file delete $env(STA_REPORT)
  set log [file join $folder sta_$corner.log]
  if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $log}]} {
    puts stderr [tail $log]
    fail "OpenSTA failed at the $corner corner, see $log"
  }
  set channel [open $env(STA_REPORT)]
  set text [read $channel]
  close $channel
  foreach clock {clk_ref count_clk} {
    foreach check {setup hold} {
      if {![regexp -line "^worst $check $clock (\\S+)\$" $text -> slack]
          || ![string is double -strict $slack]} {
        fail "no $check slack for $clock at the $corner corner in $env(STA_REPORT)"
      }
      puts "$check slack at $corner on $clock: $slack ns"
      if {[dict get $worst $check] eq "" || $slack < [dict get $worst $check]} {
        dict set worst $check $slack
      }
    }
  }
}

# FIGURES
puts "route_violations = $violations"
puts "setup_slack_ns = [format %.3f [dict get $worst setup]]"
puts "hold_slack_ns = [format %.3f [dict get $worst hold]]"

#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build check_synthesis]
set liberty $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set count_period [expr {1e3 / 340.0}]
file mkdir $work

# SYNTHESIS
set script [open [file join $work synth.ys] w]
puts $script "read_verilog -sv [file join $root rtl band_select.sv]
synth -top band_select -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr [file join $work band_select.v]"
close $script
exec yosys -q -l [file join $work yosys.log] -s [file join $work synth.ys] >@ stdout 2>@ stderr

# TIMING BEFORE PLACEMENT
# Ideal clocks and no wire load, so the routed flow will see less slack than this.
set script [open [file join $work sta.tcl] w]
puts $script "read_liberty $liberty
read_verilog [file join $work band_select.v]
link_design band_select
create_clock -name clk_ref -period 25.0 \[get_ports clk_ref\]
create_clock -name count_clk -period [format %.4f $count_period] \[get_ports count_clk\]
set_clock_groups -asynchronous -group clk_ref -group count_clk
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 1 -fields {slew capacitance fanout} -digits 3
report_worst_slack -max -digits 3
exit"
close $script
set sta_log [file join $work sta.log]
exec sta -no_init -no_splash -exit [file join $work sta.tcl] > $sta_log 2>@ stderr

# SUMMARY
# Yosys names each flop by a number, so the path ends are named by the nets on their Q pins.
set file [open [file join $work band_select.v]]
set netlist [read $file]
close $file
set q_net [dict create]
foreach {match instance net} [regexp -all -inline {(_\d+_) \(\s*\.CLK\([^)]*\),\s*\.D\([^)]*\),\s*\.Q\(\\?([^ )]+)\s*\)} $netlist] {
    dict set q_net $instance $net
}
set file [open $sta_log]
set report [read $file]
close $file
set found 0
foreach path [lrange [split [string map {Startpoint: \x01} $report] \x01] 1 end] {
    if {![regexp {^\s*(\S+)} $path -> start] || ![regexp {Endpoint: (\S+)} $path -> end]
        || ![regexp {Path Group: (\S+)} $path -> group] || ![regexp {(-?[0-9.]+)\s+slack} $path -> slack]} {
        puts stderr "check_synthesis: unreadable path in $sta_log"
        exit 1
    }
    set from [expr {[dict exists $q_net $start] ? [dict get $q_net $start] : $start}]
    set to [expr {[dict exists $q_net $end] ? [dict get $q_net $end] : $end}]
    puts "setup_slack_$group = $slack ns ($from to $to)"
    incr found
}
if {$found != 2} {
    puts stderr "check_synthesis: expected a path in each clock group in $sta_log, found $found"
    exit 1
}

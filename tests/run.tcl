#!/usr/bin/env tclsh
# Tests of the measurement scripts, closing with a line "N passed, N failed".

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas tune.tcl]
source [file join $root meas startup.tcl]
source [file join $root meas leeson.tcl]
source [file join $root meas headroom.tcl]
source [file join $root meas bandsel.tcl]
source [file join $root meas loop.tcl]
source [file join $root meas loop_gain.tcl]
source [file join $root meas model.tcl]
source [file join $root meas pair_budget.tcl]

set passed 0
set failed 0

proc check {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc near {got expected tolerance what} {
    if {abs($got - $expected) > $tolerance} {
        error "$what: got $got, expected $expected within $tolerance"
    }
}

proc fails {body pattern what} {
    if {![catch {uplevel 1 $body} message]} {
        error "$what: no error raised"
    }
    if {![string match $pattern $message]} {
        error "$what: wrong error '$message'"
    }
}

# Sine sampled on an uneven grid, as a transient writes it.
proc sine_table {frequency amplitude duration {phase 0.3}} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $duration} {
        lappend times $time
        lappend values [expr {$amplitude * sin(2.0 * 3.141592653589793 * $frequency * $time + $phase)}]
        set time [expr {$time + (1.5 + ($index % 3)) * 1e-12}]
        incr index
    }
    return [dict create time $times vout $values vtank $values vtune [lrepeat [llength $times] 0.65]]
}

proc point {vtune frequency {swing 0.8}} {
    return [dict create vtune $vtune frequency $frequency swing $swing drift_pct 0.0]
}

# Admittance of a parallel tank, tabulated as the loop_gain deck writes it:
# conductance g0 (f_ref/f)^2 less a constant negative conductance, and
# susceptance w C - 1/(w L).
proc tank_admittance {inductance capacitance loss reference negative} {
    set pi [expr {acos(-1.0)}]
    set frequencies {}
    set conductances {}
    set susceptances {}
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {3.5e9 + $step * 1e7}]
        set w [expr {2.0 * $pi * $frequency}]
        lappend frequencies $frequency
        lappend conductances [expr {$loss * ($reference / $frequency) ** 2 - $negative}]
        lappend susceptances [expr {$w * $capacitance - 1.0 / ($w * $inductance)}]
    }
    return [dict create frequency $frequencies g $conductances b $susceptances]
}

proc resonance_of {inductance capacitance} {
    return [expr {1.0 / (2.0 * acos(-1.0) * sqrt($inductance * $capacitance))}]
}

# Test files by name (loop_gain for tests/loop_gain_tests.tcl); all of them
# when none is given.
set groups {waveform tune startup leeson headroom bandsel loop loop_gain rule_check merge_fingers reduce_rc logic model pair_budget}
set chosen [expr {[llength $argv] ? $argv : $groups}]
foreach group $chosen {
    if {$group ni $groups} {
        puts "FAIL no test file named $group"
        incr failed
        continue
    }
    source [file join $root tests ${group}_tests.tcl]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

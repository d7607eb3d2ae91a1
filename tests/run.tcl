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

source [file join $root tests waveform_tests.tcl]
source [file join $root tests tune_tests.tcl]
source [file join $root tests startup_tests.tcl]
source [file join $root tests leeson_tests.tcl]
source [file join $root tests headroom_tests.tcl]
source [file join $root tests bandsel_tests.tcl]
source [file join $root tests loop_tests.tcl]
source [file join $root tests loop_gain_tests.tcl]
source [file join $root tests rule_check_tests.tcl]
source [file join $root tests merge_fingers_tests.tcl]
source [file join $root tests reduce_rc_tests.tcl]
source [file join $root tests logic_tests.tcl]
source [file join $root tests model_tests.tcl]
source [file join $root tests pair_budget_tests.tcl]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

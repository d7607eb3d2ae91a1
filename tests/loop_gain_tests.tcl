# LOOP GAIN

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

check loop_gain_known_tank {
    # On: 1.2 pF, resonance 5.03 GHz; off: 0.9 pF. Loss 3 mS at 4.9 GHz,
    # pairs 6 mS, so the gain is 6 mS over the loss at the on resonance.
    set on [tank_admittance 0.833e-9 1.2e-12 3e-3 4.9e9 6e-3]
    set off [tank_admittance 0.833e-9 0.9e-12 3e-3 4.9e9 0.0]
    set figures [loop_gain::figures $on $off]
    set f0 [resonance_of 0.833e-9 1.2e-12]
    set loss [expr {3e-3 * (4.9e9 / $f0) ** 2}]
    near [dict get $figures frequency] $f0 [expr {1e-4 * $f0}] "resonance"
    near [dict get $figures g_loss] $loss [expr {1e-3 * $loss}] "loss at the on resonance"
    near [dict get $figures gain] [expr {6e-3 / $loss}] 0.005 "gain"
}

check loop_gain_lossy_pairs {
    # Pairs that add loss rather than cancel it give a gain below zero.
    set on [tank_admittance 0.833e-9 1.2e-12 3e-3 4.9e9 -1e-3]
    set off [tank_admittance 0.833e-9 0.9e-12 3e-3 4.9e9 0.0]
    set figures [loop_gain::figures $on $off]
    if {[dict get $figures gain] >= 0.0} {error "gain [dict get $figures gain], expected below zero"}
}

check loop_gain_worst_point_either_order {
    foreach order {{0.4 2.1 0.9 1.7} {0.4 1.7 0.9 2.1}} {
        set points [dict create]
        foreach {vtune gain} $order {
            dict set points $vtune [dict create frequency 4.9e9 g_net [expr {3e-3 * (1.0 - $gain)}] g_loss 3e-3 gain $gain]
        }
        set figures [loop_gain::summary $points]
        near [dict get $figures loop_gain_min] 1.7 1e-9 "least of $order"
        near [dict get $figures g_pairs_0p4_ms] [expr {3.0 * [lindex $order 1]}] 1e-9 "pairs at 0.4 V"
    }
}

check loop_gain_no_resonance_fails {
    set on [tank_admittance 0.2e-9 1.2e-12 3e-3 4.9e9 6e-3]
    set off [tank_admittance 0.2e-9 0.9e-12 3e-3 4.9e9 0.0]
    fails {loop_gain::figures $on $off} "*never rises through zero*" "resonance above the sweep"
}

check loop_gain_two_resonances_fail {
    set table [tank_admittance 0.833e-9 1.2e-12 3e-3 4.9e9 6e-3]
    set susceptances [dict get $table b]
    lset susceptances 390 -1.0
    dict set table b $susceptances
    fails {loop_gain::figures $table $table} "*2 times*" "second rise"
}

check loop_gain_no_loss_fails {
    set on [tank_admittance 0.833e-9 1.2e-12 3e-3 4.9e9 6e-3]
    set off [tank_admittance 0.833e-9 0.9e-12 3e-3 4.9e9 1.0]
    fails {loop_gain::figures $on $off} "*not a loss*" "off tank with gain"
}

check loop_gain_garbled_table_fails {
    fails {loop_gain::figures [waveform::read_table [file join $root tests cases loop_gain_garbled.dat]] {}} "*where a number belongs*" "garbled"
}

check loop_gain_missing_table_fails {
    fails {waveform::read_table [file join $root tests cases no_such_loop_gain.dat]} "*cannot read*" "missing"
}

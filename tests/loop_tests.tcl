# LOOP

# Return ratio K/(s(1 + s/p)) on a log grid, 20 points a decade from 1 kHz to 10 GHz.
# Its crossover fc and margin 90 - atan(fc/p) degrees are exact, so K is chosen from fc.
proc integrator_loop {crossover pole {sign 1.0}} {
    set pi [expr {acos(-1.0)}]
    set gain [expr {2.0 * $pi * $crossover * sqrt(1.0 + ($crossover / $pole) ** 2)}]
    set frequencies {}
    set real_parts {}
    set imaginary_parts {}
    for {set step 0} {$step <= 140} {incr step} {
        set frequency [expr {1e3 * 10.0 ** ($step / 20.0)}]
        set w [expr {2.0 * $pi * $frequency}]
        # K / (j w (1 + j w/p)) = K / (-w^2/p + j w)
        set a [expr {-$w * $w / (2.0 * $pi * $pole)}]
        set b $w
        set scale [expr {$sign * $gain / ($a * $a + $b * $b)}]
        lappend frequencies $frequency
        lappend real_parts [expr {$scale * $a}]
        lappend imaginary_parts [expr {-$scale * $b}]
    }
    return [dict create frequency $frequencies t_re $real_parts t_im $imaginary_parts]
}

check loop_margin_60 {
    set pole 10e6
    set crossover [expr {$pole * tan(acos(-1.0) / 6.0)}]
    set figures [loop::figures [integrator_loop $crossover $pole]]
    near [dict get $figures phase_margin_deg] 60.0 0.2 "margin"
    near [dict get $figures crossover_mhz] [expr {$crossover / 1e6}] [expr {0.01 * $crossover / 1e6}] "crossover"
}

check loop_margin_45 {
    set figures [loop::figures [integrator_loop 40e6 40e6]]
    near [dict get $figures phase_margin_deg] 45.0 0.2 "margin"
    near [dict get $figures crossover_mhz] 40.0 0.4 "crossover"
}

check loop_margin_small {
    # fc ten times the pole: 90 - atan(10) = 5.71 degrees
    set figures [loop::figures [integrator_loop 100e6 10e6]]
    near [dict get $figures phase_margin_deg] 5.71 0.2 "margin"
}

check loop_positive_feedback_fails {
    fails {loop::figures [integrator_loop 10e6 10e6 -1.0]} "*not negative feedback*" "inverted loop"
}

check loop_never_crosses_fails {
    fails {loop::figures [integrator_loop 1e12 1e13]} "*stays above 1*" "gain above 1 everywhere"
}

check loop_low_gain_fails {
    fails {loop::figures [integrator_loop 100.0 1e6]} "*not above 1*" "gain below 1 from the start"
}

check loop_garbled_table_fails {
    fails {loop::figures [waveform::read_table [file join $root tests cases loop_garbled.dat]]} "*where a number belongs*" "garbled"
}

check loop_missing_table_fails {
    fails {loop::figures [waveform::read_table [file join $root tests cases no_such_loop.dat]]} "*cannot read*" "missing"
}

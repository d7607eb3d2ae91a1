# TUNE

check tune_range_known {
    set points [list [point 0.4 4.8e9] [point 0.45 4.82e9] [point 0.65 4.9e9] [point 0.85 4.98e9] [point 0.9 5.0e9]]
    set figures [tune::figures $points 1]
    near [dict get $figures range_pct] [expr {100.0 * 0.2 / 4.9}] 1e-9 "range 4.8 to 5.0 GHz"
    near [dict get $figures f_mid_ghz] 4.9 1e-12 "mid-control frequency"
}

proc slopes_points {slopes} {
    # points 0.40 to 0.90 V in 50 mV steps with the given slope (Hz/V) on each step
    set points [list [point 0.40 4.8e9]]
    set frequency 4.8e9
    set vtune 0.40
    foreach slope $slopes {
        set vtune [expr {$vtune + 0.05}]
        set frequency [expr {$frequency + 0.05 * $slope}]
        lappend points [point $vtune $frequency]
    }
    return $points
}

check tune_kvco_ratio_both_orders {
    # central 80% holds steps 2 to 9; the outer steps carry slopes that must not count
    set slopes {9e9 3e8 4e8 4e8 4e8 6e8 6e8 6e8 7.5e8 9e9}
    set forward [tune::figures [slopes_points $slopes] 1]
    set backward [tune::figures [slopes_points [lreverse $slopes]] 1]
    near [dict get $forward kvco_ratio] 2.5 1e-6 "largest 750 over smallest 300 MHz/V"
    near [dict get $backward kvco_ratio] 2.5 1e-6 "same slopes reversed"
}

check tune_points_in_any_order {
    set points [slopes_points {2e8 3e8 4e8 4e8 4e8 6e8 6e8 6e8 7.5e8 9e8}]
    set sorted [tune::figures $points 1]
    set shuffled [tune::figures [lreverse $points] 1]
    near [dict get $shuffled kvco_ratio] [dict get $sorted kvco_ratio] 1e-9 "order of points"
}

check tune_wrong_sign_counted {
    set rising [tune::figures [slopes_points {4e8 4e8 4e8 4e8 4e8 4e8 4e8 4e8 4e8 4e8}] 1]
    set falling [tune::figures [slopes_points {-4e8 -4e8 -4e8 -4e8 -4e8 -4e8 -4e8 -4e8 -4e8 -4e8}] 1]
    if {[dict get $rising kvco_wrong_sign] != 0} {error "rising curve flagged"}
    if {[dict get $falling kvco_wrong_sign] != 10} {error "falling curve: [dict get $falling kvco_wrong_sign] of 10 flagged"}
}

check tune_least_swing {
    set points [list [point 0.4 4.8e9 0.9] [point 0.45 4.82e9 0.8] [point 0.65 4.9e9 0.35] [point 0.85 4.98e9 0.8] [point 0.9 5.0e9 0.7]]
    near [dict get [tune::figures $points 1] swing_min_mvpp] 350.0 1e-9 "least swing"
    set points [list [point 0.4 4.8e9 0.35] [point 0.45 4.82e9 0.8] [point 0.65 4.9e9 0.9] [point 0.85 4.98e9 0.8] [point 0.9 5.0e9 0.7]]
    near [dict get [tune::figures $points 1] swing_min_mvpp] 350.0 1e-9 "least swing first"
}

check tune_step_on_sine {
    set table [sine_table 4.9e9 0.3 30e-9]
    set result [tune::step $table 5e-9 30e-9]
    near [dict get $result frequency] 4.9e9 [expr {4.9e9 * 2e-5}] "frequency"
    near [dict get $result swing] 0.6 0.003 "swing"
    near [dict get $result vtune] 0.65 1e-9 "vtune"
    if {[dict get $result drift_pct] > 0.002} {error "drift [dict get $result drift_pct] % on a steady sine"}
}

check tune_too_few_points {
    fails {tune::figures [list [point 0.4 4.8e9] [point 0.9 5.0e9]] 1} "*at least 3*" "two points"
}

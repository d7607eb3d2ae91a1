# LEESON

check leeson_known_answer {
    # 2FkT/P = 1.6576e-17, (4.9e9/(2*10*1e6))^2 + 1 = 60026
    set pn [leeson::phase_noise 2.0 1e-3 4.9e9 10 1e6 27]
    near $pn [expr {10.0 * log10(2.0 * 2.0 * 1.380649e-23 * 300.15 / 1e-3 * 60026.0)}] 1e-9 "formula"
    near $pn -120.02 0.01 "figure"
}

check leeson_fom_table {
    # current-reused 10 GHz VCO, Section III: -108.39 dBc/Hz at 1 MHz from 10.8 GHz, 2.64 mW, 15%
    set figure [leeson::fom -108.39 10.8e9 1e6 2.64]
    near $figure -184.8 0.1 "FoM"
    near [leeson::fom_t -184.8 15] -188.3 0.05 "FoM_T"
}

check leeson_rejects_zero_q {
    fails {leeson::phase_noise 2.0 1e-3 4.9e9 0 1e6 27} "*q must be a positive*" "zero Q"
}

check leeson_garbled_values {
    fails {leeson::read_values [file join $root tests cases leeson_garbled.txt]} "*unreadable line*" "garbled value"
}

check leeson_missing_value {
    set script [file join $root meas leeson.tcl]
    set values [file join $root tests cases leeson_missing_q.txt]
    if {![catch {exec [info nameofexecutable] $script $values} message]} {
        error "no error for a file without q"
    }
    if {![string match "*has no q*" $message]} {error "wrong error '$message'"}
}

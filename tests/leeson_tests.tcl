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
    set points [file join $root tests cases kvco_points.dat]
    foreach {case name} {leeson_missing_q.txt q leeson_missing_vn.txt vn_vtune} {
        set values [file join $root tests cases $case]
        if {![catch {exec [info nameofexecutable] $script $values $points} message]} {
            error "no error for a file without $name"
        }
        if {![string match "*has no $name*" $message]} {error "wrong error '$message'"}
    }
}

check leeson_not_oscillating {
    set script [file join $root meas leeson.tcl]
    set values [file join $root tests cases leeson_not_oscillating.txt]
    if {![catch {exec [info nameofexecutable] $script $values [file join $root tests cases no_such_file.dat]} message]} {
        error "no error for a tank that does not oscillate"
    }
    if {![string match "*1.26e-10 Vpp at mid-scale*not oscillating*" $message]} {error "wrong error '$message'"}
}

# FM TERM
check fm_known_answer {
    # 600 MHz/V x 29 nV/rtHz = 17.4 Hz/rtHz; 17.4^2 / (2 x 1e12) = 1.5138e-10
    set term [leeson::fm_noise 600e6 29e-9 1e6]
    near $term [expr {10.0 * log10(17.4 * 17.4 / 2e12)}] 1e-9 "formula"
    near $term -98.20 0.01 "figure"
}

check fm_rejects_bad_input {
    fails {leeson::fm_noise 600e6 0 1e6} "*noise must be a positive*" "zero noise"
    fails {leeson::fm_noise abc 29e-9 1e6} "*kvco must be a positive*" "garbled Kvco"
}

check power_sum_known_answer {
    near [leeson::power_sum -110 -110] -106.990 0.001 "equal terms"
    near [leeson::power_sum -120.0 -95.0] -94.986 0.001 "unequal terms"
    near [leeson::power_sum -114.5] -114.5 1e-9 "one term"
    fails {leeson::power_sum -110 x} "*not a number*" "garbled term"
}

check kvco_peak_steepest_step {
    # coarse secants 647, 849, 379, 91 MHz/V; four halvings of the second end on
    # 0.548438 to 0.55625 V at 932.8 MHz/V, against 933.3 at the curve's peak
    set peak [leeson::kvco_peak [waveform::read_table [file join $root tests cases kvco_points.dat]]]
    near [dict get $peak kvco] 932.830e6 1e3 "peak"
    near [dict get $peak vtune_low] 0.548438 1e-9 "lower end"
    near [dict get $peak vtune_high] 0.55625 1e-9 "upper end"
}

check kvco_peak_rejects_ringing {
    fails {leeson::kvco_peak [waveform::read_table [file join $root tests cases kvco_ringing.dat]]} \
        "*not oscillating*" "ringing point"
}

check kvco_peak_garbled {
    fails {waveform::read_table [file join $root tests cases kvco_garbled.dat]} "*where a number belongs*" "garbled frequency"
}

check kvco_peak_rejects_close_points {
    set columns [waveform::read_table [file join $root tests cases kvco_points.dat]]
    dict lappend columns vtune 0.552
    dict lappend columns frequency 4.7473e9
    dict lappend columns swing 1.1
    fails {leeson::kvco_peak $columns} "*closer than 5 mV*" "point 2 mV from another"
    dict set columns vtune {0.4}
    dict set columns frequency {4.64e9}
    dict set columns swing {1.1}
    fails {leeson::kvco_peak $columns} "*fewer than 2*" "one point"
}

check leeson_script_figures {
    set script [file join $root meas leeson.tcl]
    set output [exec [info nameofexecutable] $script \
        [file join $root tests cases leeson_values.txt] [file join $root tests cases kvco_points.dat]]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    # tank -120.02, FM at 932.8 MHz/V and 29 nV/rtHz -94.37, sum -94.35
    near [dict get $figures pn_tank_dbc] -120.02 0.01 "tank term"
    near [dict get $figures pn_fm_dbc] -94.37 0.01 "FM term"
    near [dict get $figures pn_1mhz_dbc] -94.35 0.01 "sum"
    near [dict get $figures kvco_peak_mhz_per_v] 932.8 0.1 "Kvco"
    near [dict get $figures vn_vtune_nv] 29.0 0.001 "noise"
    near [dict get $figures fomt_db] -154.91 0.01 "FoM_T from the sum"
}

# BANDSEL

# A search seen from the bench: code 8 at 4.8 GHz until the first window is
# read at 400 ns (count 614 over 16 x 8 ns), cal_done at 1000 ns, and a final
# frequency of 4.949 GHz, 1.0% above 4.9 GHz, from settled_s on (the bank is
# still moving between cal_done and then, at 5.1 GHz).
proc search_table {final_hz {first_count 614} {settled_s 1000e-9}} {
    set times {}
    set out {}
    set code {}
    set count {}
    set done {}
    set phase 0.0
    set previous 0.0
    for {set index 0} {$index <= 1100000} {incr index} {
        set time [expr {$index * 1e-12}]
        set frequency [expr {$time < 1000e-9 ? 4.8e9 : ($time < $settled_s ? 5.1e9 : $final_hz)}]
        set phase [expr {$phase + 2.0 * 3.141592653589793 * $frequency * ($time - $previous)}]
        set previous $time
        if {$index % 3 != 0} continue
        lappend times $time
        lappend out [expr {0.3 * sin($phase)}]
        lappend code [expr {$time < 1000e-9 ? 8.0 : 6.0}]
        lappend count [expr {$time < 400e-9 ? 0.0 : $first_count}]
        lappend done [expr {$time < 1000e-9 ? 0.0 : 1.0}]
    }
    return [dict create time $times vout $out code $code count $count done $done]
}

check bandsel_known_answer {
    set figures [bandsel::figures [search_table 4.949e9] 8e-9 16 4.9e9]
    near [dict get $figures freq_error_pct] 1.0 0.002 "final error"
    near [dict get $figures first_expected] 614.4 0.01 "4.8 GHz over 128 ns"
    near [dict get $figures count_error] 0.4 0.01 "count 614"
    if {[dict get $figures first_code] != 8 || [dict get $figures code_final] != 6} {error "codes [dict get $figures first_code] and [dict get $figures code_final]"}
}

check bandsel_error_below_target {
    set figures [bandsel::figures [search_table 4.851e9] 8e-9 16 4.9e9]
    near [dict get $figures freq_error_pct] 1.0 0.002 "error below the target"
}

check bandsel_double_count_caught {
    # a comparator that counts each cycle twice reads 1229
    set figures [bandsel::figures [search_table 4.9e9 1229] 8e-9 16 4.9e9]
    if {[dict get $figures count_error] < 600} {error "count error [dict get $figures count_error]"}
}

check bandsel_no_done {
    set table [search_table 4.9e9]
    dict set table done [lrepeat [llength [dict get $table time]] 0.0]
    fails {bandsel::figures $table 8e-9 16 4.9e9} "*cal_done never rose*" "no cal_done"
}

check bandsel_final_after_bank_settles {
    # the bank moves for 40 ns after cal_done; the final window must not see it
    set figures [bandsel::figures [search_table 4.949e9 614 1040e-9] 8e-9 16 4.9e9]
    near [dict get $figures freq_error_pct] 1.0 0.01 "settled final frequency"
}

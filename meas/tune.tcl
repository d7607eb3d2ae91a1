# Fine-tuning figures from one staircase transient at a fixed bank code.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval tune {}

# ONE STEP
# Frequency from the differential output over the settled part of the step,
# and each half of it on its own, so that a drifting step shows.
proc tune::step {columns from to} {
    set times [waveform::column $columns time]
    set out [waveform::column $columns vout]
    set tank [waveform::column $columns vtank]
    set control [waveform::column $columns vtune]

    set frequency [waveform::frequency $times $out $from $to 50]
    set middle [expr {($from + $to) / 2.0}]
    set first [waveform::frequency $times $out $from $middle 25]
    set second [waveform::frequency $times $out $middle $to 25]
    return [dict create \
        vtune [waveform::mean $times $control $from $to] \
        frequency $frequency \
        drift_pct [expr {100.0 * abs($second - $first) / $frequency}] \
        swing [waveform::peak_to_peak $times $tank $from $to]]
}

# FIGURES OVER THE STAIRCASE
# Points are sorted by measured vtune. Range spans all of them; Kvco is taken
# between neighbours whose vtune lies in the central 80% of the span, and any
# neighbour pair whose slope has the other sign than expected is counted.
proc tune::figures {points {sign 1}} {
    if {[llength $points] < 3} {
        error "tune: [llength $points] points, at least 3 needed"
    }
    set points [lsort -real -index 1 [lmap point $points {list $point [dict get $point vtune]}]]
    set points [lmap pair $points {lindex $pair 0}]

    set frequencies [lmap point $points {dict get $point frequency}]
    set highest [tcl::mathfunc::max {*}$frequencies]
    set lowest [tcl::mathfunc::min {*}$frequencies]
    set range_pct [expr {200.0 * ($highest - $lowest) / ($highest + $lowest)}]

    set first [dict get [lindex $points 0] vtune]
    set last [dict get [lindex $points end] vtune]
    set span [expr {$last - $first}]
    set central_from [expr {$first + 0.1 * $span - 0.002}]
    set central_to [expr {$last - 0.1 * $span + 0.002}]

    set slopes {}
    set wrong_sign 0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        set step_v [expr {[dict get $right vtune] - [dict get $left vtune]}]
        if {$step_v < 0.001} {
            error "tune: two points closer than 1 mV in vtune"
        }
        set slope [expr {([dict get $right frequency] - [dict get $left frequency]) / $step_v}]
        if {$slope * $sign <= 0.0} {
            incr wrong_sign
        }
        if {[dict get $left vtune] >= $central_from && [dict get $right vtune] <= $central_to} {
            lappend slopes [expr {abs($slope)}]
        }
    }
    if {[llength $slopes] < 2} {
        error "tune: fewer than two slopes inside the central 80%"
    }
    set kvco_max [tcl::mathfunc::max {*}$slopes]
    set kvco_min [tcl::mathfunc::min {*}$slopes]
    set kvco_ratio [expr {$kvco_min > 0.0 ? $kvco_max / $kvco_min : 1e9}]

    set swings [lmap point $points {dict get $point swing}]
    set drifts [lmap point $points {dict get $point drift_pct}]

    # mid-control point: nearest to the middle of the span
    set middle [expr {($first + $last) / 2.0}]
    set mid_point [lindex $points 0]
    foreach point $points {
        if {abs([dict get $point vtune] - $middle) < abs([dict get $mid_point vtune] - $middle)} {
            set mid_point $point
        }
    }

    return [dict create \
        range_pct $range_pct \
        kvco_ratio $kvco_ratio \
        kvco_min_mhz_per_v [expr {$kvco_min / 1e6}] \
        kvco_max_mhz_per_v [expr {$kvco_max / 1e6}] \
        kvco_wrong_sign $wrong_sign \
        swing_min_mvpp [expr {1000.0 * [tcl::mathfunc::min {*}$swings]}] \
        drift_max_pct [tcl::mathfunc::max {*}$drifts] \
        f_mid_ghz [expr {[dict get $mid_point frequency] / 1e9}] \
        f_low_ghz [expr {[dict get [lindex $points 0] frequency] / 1e9}] \
        f_high_ghz [expr {[dict get [lindex $points end] frequency] / 1e9}]]
}

# STAIRCASE
# count steps of length step_s from start_s; each is measured after settle_s.
proc tune::staircase {columns start_s step_s settle_s count} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$start_s + $index * $step_s + $settle_s}]
        set to [expr {$start_s + ($index + 1) * $step_s}]
        lappend points [step $columns $from $to]
    }
    return $points
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tune.tcl DATA START_S STEP_S SETTLE_S COUNT"
        exit 2
    }
    lassign $argv data start step settle count
    lassign [waveform::run_paths [list $data]] data
    set points [tune::staircase [waveform::read_table $data] $start $step $settle $count]
    foreach point $points {
        puts [format "point vtune %.4f V  f %.6f GHz  swing %.1f mVpp  drift %.4f %%" \
            [dict get $point vtune] [expr {[dict get $point frequency] / 1e9}] \
            [expr {1000.0 * [dict get $point swing]}] [dict get $point drift_pct]]
    }
    dict for {name value} [tune::figures $points 1] {
        puts [format "%s = %.6g" $name $value]
    }
}

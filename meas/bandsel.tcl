# Figures of the band search on transistors: the final frequency error, and a
# known-answer check of the first window's count.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval bandsel {}

# FIRST CHANGE OF A STEPPED SIGNAL
# The first time after `after` at which the signal moves more than half a unit
# from its value at `after`.
proc bandsel::first_change {times values after} {
    set start {}
    foreach time $times value $values {
        if {$time < $after} continue
        if {$start eq {}} {
            set start $value
            continue
        }
        if {abs($value - $start) > 0.5} {
            return $time
        }
    }
    return {}
}

proc bandsel::value_at {times values at} {
    foreach time $times value $values {
        if {$time >= $at} {
            return $value
        }
    }
    error "bandsel: no sample at [format %.4g $at] s"
}

# FIGURES
# The first window of a search runs at code 8 with a frequency that has been
# steady since mid_ready, so its count must equal that frequency times the
# window, within one count for the synchronizer. The final frequency is timed
# from 70 ns after cal_done: the bank takes its last code one reference cycle
# after cal_done and its MSB plate then settles for five time constants.
proc bandsel::figures {columns reference_s window_cycles target_hz {after_done_s 70e-9}} {
    set times [waveform::column $columns time]
    set out [waveform::column $columns vout]
    set count [waveform::column $columns count]
    set done [waveform::column $columns done]
    set code [waveform::column $columns code]

    set done_at {}
    foreach time $times value $done {
        if {$value > 0.5} {
            set done_at $time
            break
        }
    }
    if {$done_at eq {}} {
        error "bandsel: cal_done never rose"
    }
    set end [lindex $times end]
    set final [waveform::frequency $times $out [expr {$done_at + $after_done_s}] $end 50]

    set first_read [first_change $times $count 50e-9]
    if {$first_read eq {}} {
        error "bandsel: the window count never changed"
    }
    set window_s [expr {$window_cycles * $reference_s}]
    set first_count [value_at $times $count [expr {$first_read + 1e-9}]]
    # The bank pins carry some of the tank swing through the switch gates, so
    # the code is read as a mean over a few nanoseconds.
    set code_first [waveform::mean $times $code [expr {$first_read - 12e-9}] [expr {$first_read - 8e-9}]]
    set first_frequency [waveform::frequency $times $out [expr {$first_read - $window_s - 20e-9}] [expr {$first_read - 5e-9}] 50]
    set expected [expr {$first_frequency * $window_s}]

    return [dict create \
        freq_error_pct [expr {100.0 * abs($final - $target_hz) / $target_hz}] \
        f_final_ghz [expr {$final / 1e9}] \
        code_final [expr {round([waveform::mean $times $code [expr {$end - 4e-9}] $end])}] \
        done_ns [expr {$done_at * 1e9}] \
        first_code [expr {round($code_first)}] \
        first_count [expr {round($first_count)}] \
        first_expected $expected \
        count_error [expr {abs(round($first_count) - $expected)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: bandsel.tcl DATA REFERENCE_S WINDOW_CYCLES TARGET_HZ"
        exit 2
    }
    lassign $argv data reference window target
    lassign [waveform::run_paths [list $data]] data
    dict for {name value} [bandsel::figures [waveform::read_table $data] $reference $window $target] {
        puts [format "%s = %.6g" $name $value]
    }
}

# Start-up time from the enable edge to 90% of the final tank amplitude.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval startup {}

# PEAKS OF |v|
proc startup::peaks {times values} {
    set peaks {}
    set before {}
    set here {}
    set here_time {}
    foreach time $times value $values {
        set magnitude [expr {abs($value)}]
        if {$before ne {} && $here > $before && $here >= $magnitude} {
            lappend peaks $here_time $here
        }
        set before $here
        set here $magnitude
        set here_time $time
    }
    return $peaks
}

# EDGE OF A LOGIC SIGNAL
proc startup::rising_edge {times values} {
    set half [expr {[tcl::mathfunc::max {*}$values] / 2.0}]
    foreach time $times value $values {
        if {$value >= $half} {
            return $time
        }
    }
    error "startup: enable never rises"
}

# Returns settle time from the enable edge, the final amplitude and the tank
# amplitude a set time after the kick. The kick must have seeded growth: a
# tank still under the floor then means the run measured numerical residue.
proc startup::figures {columns kick_s {check_after_s 5e-9} {final_window_s 5e-9} {floor_v 0.01}} {
    set times [waveform::column $columns time]
    set tank [waveform::column $columns vtank]
    set enable [waveform::column $columns en]

    set edge [rising_edge $times $enable]
    set end [lindex $times end]
    set final [expr {[waveform::peak_to_peak $times $tank [expr {$end - $final_window_s}] $end] / 2.0}]
    if {$final < $floor_v} {
        error "startup: final amplitude [format %.3g $final] V, the tank never started"
    }

    set after_kick {}
    set settle {}
    foreach {time magnitude} [peaks $times $tank] {
        if {$after_kick eq {} && $time >= $kick_s + $check_after_s} {
            set after_kick $magnitude
        }
        if {$settle eq {} && $time >= $kick_s && $magnitude >= 0.9 * $final} {
            set settle [expr {$time - $edge}]
        }
    }
    if {$after_kick eq {} || $after_kick < $floor_v} {
        error "startup: tank at [format %.3g [expr {$after_kick eq {} ? 0 : $after_kick}]] V [format %.3g $check_after_s] s after the kick, under [format %.3g $floor_v] V"
    }
    if {$settle eq {}} {
        error "startup: the tank never reached 90% of its final amplitude"
    }
    return [dict create settle_ns [expr {$settle * 1e9}] final_mv [expr {$final * 1e3}] \
        after_kick_mv [expr {$after_kick * 1e3}] enable_ns [expr {$edge * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: startup.tcl DATA KICK_FILE"
        exit 2
    }
    lassign [waveform::run_paths [lrange $argv 0 1]] data kick_file
    set handle [open $kick_file r]
    set kick [string trim [read $handle]]
    close $handle
    if {![regexp {^kick_s\s*=\s*(\S+)$} $kick -> kick_s] || ![string is double -strict $kick_s]} {
        puts stderr "startup: unreadable kick time '$kick' in $kick_file"
        exit 1
    }
    dict for {name value} [startup::figures [waveform::read_table $data] $kick_s] {
        puts [format "%s = %.6g" $name $value]
    }
}

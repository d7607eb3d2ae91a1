# Small-signal start-up loop gain of the tank from its admittance with the pairs on and off.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval loop_gain {}

proc loop_gain::interpolate {frequencies values frequency} {
    set previous_f {}
    foreach f $frequencies value $values {
        if {$previous_f ne {} && $previous_f <= $frequency && $f >= $frequency} {
            return [expr {$previous_value + ($value - $previous_value) * ($frequency - $previous_f) / ($f - $previous_f)}]
        }
        set previous_f $f
        set previous_value $value
    }
    error "loop_gain: [format %.4g $frequency] Hz lies outside the swept range"
}

# RESONANCE
# The parallel resonance is where the susceptance rises through zero. A sweep
# with none, or with more than one, cannot say which is the tank's.
proc loop_gain::resonance {columns} {
    set frequencies [waveform::column $columns frequency]
    set conductances [waveform::column $columns g]
    set susceptances [waveform::column $columns b]
    set found {}
    set previous_f {}
    foreach f $frequencies g $conductances b $susceptances {
        if {$previous_f ne {} && $previous_b < 0.0 && $b >= 0.0} {
            set share [expr {-$previous_b / ($b - $previous_b)}]
            lappend found [expr {$previous_f + $share * ($f - $previous_f)}] \
                [expr {$previous_g + $share * ($g - $previous_g)}]
        }
        set previous_f $f
        set previous_g $g
        set previous_b $b
    }
    if {[llength $found] == 0} {
        error "loop_gain: the susceptance never rises through zero"
    }
    if {[llength $found] > 2} {
        error "loop_gain: the susceptance rises through zero [expr {[llength $found] / 2}] times"
    }
    return $found
}

# Loop gain 1 - G_net/G_loss: G_net with the pairs on at their resonance, and
# G_loss at the same frequency with the pairs off.
proc loop_gain::figures {on off} {
    lassign [resonance $on] frequency net
    set loss [interpolate [waveform::column $off frequency] [waveform::column $off g] $frequency]
    if {$loss <= 0.0} {
        error "loop_gain: the tank with the pairs off has a conductance of [format %.4g $loss] S, not a loss"
    }
    return [dict create frequency $frequency g_net $net g_loss $loss gain [expr {1.0 - $net / $loss}]]
}

# The worst of the control points; a point name is its vtune.
proc loop_gain::summary {points} {
    set figures [dict create]
    set least {}
    dict for {vtune point} $points {
        set name [string map {. p} $vtune]
        dict set figures loop_gain_$name [dict get $point gain]
        dict set figures f_res_${name}_ghz [expr {[dict get $point frequency] / 1e9}]
        dict set figures g_pairs_${name}_ms [expr {([dict get $point g_loss] - [dict get $point g_net]) * 1e3}]
        dict set figures g_loss_${name}_ms [expr {[dict get $point g_loss] * 1e3}]
        if {$least eq {} || [dict get $point gain] < $least} {
            set least [dict get $point gain]
        }
    }
    if {$least eq {}} {
        error "loop_gain: no control point"
    }
    dict set figures loop_gain_min $least
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: loop_gain.tcl VTUNE ..."
        exit 2
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set points [dict create]
    foreach vtune $argv {
        set on [waveform::read_table [file join $folder loop_gain_${vtune}_1.dat]]
        set off [waveform::read_table [file join $folder loop_gain_${vtune}_0.dat]]
        dict set points $vtune [loop_gain::figures $on $off]
    }
    dict for {name value} [loop_gain::summary $points] {
        puts [format "%s = %.6g" $name $value]
    }
}

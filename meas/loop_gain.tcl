# Small-signal start-up loop gain of the tank from its admittance with the pairs on and off.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval loop_gain {
    variable mode_band {3.5e9 7.5e9}   ;# Hz, where the mode count looks
}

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

# RESONANCES
# A parallel resonance is where the susceptance rises through zero. Returns a
# frequency and a conductance for each, lowest first.
proc loop_gain::crossings {columns} {
    set frequencies [waveform::column $columns frequency]
    set conductances [waveform::column $columns g]
    set susceptances [waveform::column $columns b]
    set found {}
    set previous_f {}
    foreach f $frequencies g $conductances b $susceptances {
        if {$previous_f ne {} && $previous_b < 0.0 && $b >= 0.0} {
            set share [expr {-$previous_b / ($b - $previous_b)}]
            lappend found [list [expr {$previous_f + $share * ($f - $previous_f)}] \
                [expr {$previous_g + $share * ($g - $previous_g)}]]
        }
        set previous_f $f
        set previous_g $g
        set previous_b $b
    }
    return $found
}

# The tank with the pairs off is passive and must resonate once in the sweep,
# or there is no telling which resonance is the tank's.
proc loop_gain::resonance {columns {what "the tank"}} {
    set found [crossings $columns]
    if {[llength $found] == 0} {
        error "loop_gain: the susceptance of $what never rises through zero"
    }
    if {[llength $found] > 1} {
        error "loop_gain: the susceptance of $what rises through zero [llength $found] times"
    }
    return [lindex $found 0]
}

# MAIN RESONANCE
# With the pairs on, the tank's own resonance is the crossing nearest to that
# of the passive tank, since the pairs add only a few percent of capacitance.
proc loop_gain::main_crossing {on off} {
    set found [crossings $on]
    if {[llength $found] == 0} {
        error "loop_gain: the susceptance with the pairs on never rises through zero"
    }
    lassign [resonance $off "the tank with the pairs off"] reference
    set main {}
    foreach crossing $found {
        set distance [expr {abs([lindex $crossing 0] - $reference)}]
        if {$main eq {} || $distance < $nearest} {
            set main $crossing
            set nearest $distance
        }
    }
    return $main
}

# MODE COUNT
# Resonances from 3.5 to 7.5 GHz with net negative conductance, each a mode
# that can grow. A sweep that stops short of either end could hide one, so
# it fails rather than count fewer.
proc loop_gain::band_crossings {columns} {
    variable mode_band
    lassign $mode_band low high
    set frequencies [waveform::column $columns frequency]
    set first [tcl::mathfunc::min {*}$frequencies]
    set last [tcl::mathfunc::max {*}$frequencies]
    if {$first > $low * (1.0 + 1e-9) || $last < $high * (1.0 - 1e-9)} {
        error [format "loop_gain: the sweep from %.4g to %.4g GHz does not cover the mode count's %.4g to %.4g GHz" \
            [expr {$first / 1e9}] [expr {$last / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    set found {}
    foreach crossing [crossings $columns] {
        set frequency [lindex $crossing 0]
        if {$frequency >= $low && $frequency <= $high} {
            lappend found $crossing
        }
    }
    return $found
}

proc loop_gain::mode_count {columns} {
    set count 0
    foreach crossing [band_crossings $columns] {
        if {[lindex $crossing 1] < 0.0} {
            incr count
        }
    }
    return $count
}

# Loop gain 1 - G_net/G_loss: G_net with the pairs on at the tank's resonance,
# and G_loss at the same frequency with the pairs off.
proc loop_gain::figures {on off} {
    lassign [main_crossing $on $off] frequency net
    set loss [interpolate [waveform::column $off frequency] [waveform::column $off g] $frequency]
    if {$loss <= 0.0} {
        error "loop_gain: the tank with the pairs off has a conductance of [format %.4g $loss] S, not a loss"
    }
    return [dict create frequency $frequency g_net $net g_loss $loss gain [expr {1.0 - $net / $loss}] \
        crossings [llength [band_crossings $on]] modes [mode_count $on]]
}

# The worst of the control points; a point name is its vtune. The mode count
# is the count furthest from one, so it reads 1 only if every point has one.
proc loop_gain::summary {points} {
    set figures [dict create]
    set least {}
    set modes {}
    dict for {vtune point} $points {
        set name [string map {. p} $vtune]
        dict set figures loop_gain_$name [dict get $point gain]
        dict set figures f_res_${name}_ghz [expr {[dict get $point frequency] / 1e9}]
        dict set figures g_pairs_${name}_ms [expr {([dict get $point g_loss] - [dict get $point g_net]) * 1e3}]
        dict set figures g_loss_${name}_ms [expr {[dict get $point g_loss] * 1e3}]
        dict set figures crossings_$name [dict get $point crossings]
        dict set figures mode_count_$name [dict get $point modes]
        if {$least eq {} || [dict get $point gain] < $least} {
            set least [dict get $point gain]
        }
        set distance [expr {abs([dict get $point modes] - 1)}]
        if {$modes eq {} || $distance > abs($modes - 1) || ($distance == abs($modes - 1) && [dict get $point modes] > $modes)} {
            set modes [dict get $point modes]
        }
    }
    if {$least eq {}} {
        error "loop_gain: no control point"
    }
    dict set figures loop_gain_min $least
    dict set figures mode_count $modes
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

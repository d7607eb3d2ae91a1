# Phase margin of a loop from its return ratio, tabulated against frequency.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval loop {}

# Phase in degrees, unwrapped point to point from the lowest frequency.
proc loop::phases {real_parts imaginary_parts} {
    set phases {}
    set previous {}
    foreach re $real_parts im $imaginary_parts {
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
        if {$previous ne {}} {
            while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# FIGURES
# The first fall of |T| through 1 is the crossover, interpolated on log
# frequency and log magnitude. The loop must start as negative feedback, with
# gain above 1 and a phase between -135 and +45 degrees at the lowest frequency
# (0 for a loop with finite gain there, -90 for an integrator).
proc loop::figures {columns} {
    set frequencies [waveform::column $columns frequency]
    set real_parts [waveform::column $columns t_re]
    set imaginary_parts [waveform::column $columns t_im]

    set magnitudes [lmap re $real_parts im $imaginary_parts {expr {hypot($re, $im)}}]
    set phases [phases $real_parts $imaginary_parts]
    if {[lindex $magnitudes 0] <= 1.0} {
        error "loop: gain [format %.3g [lindex $magnitudes 0]] at the lowest frequency, not above 1"
    }
    if {[lindex $phases 0] <= -135.0 || [lindex $phases 0] >= 45.0} {
        error "loop: phase [format %.1f [lindex $phases 0]] degrees at the lowest frequency, not negative feedback"
    }

    set index 0
    foreach magnitude [lrange $magnitudes 1 end] {
        incr index
        if {$magnitude <= 1.0} {
            set before [expr {$index - 1}]
            set x0 [expr {log([lindex $frequencies $before])}]
            set x1 [expr {log([lindex $frequencies $index])}]
            set y0 [expr {log([lindex $magnitudes $before])}]
            set y1 [expr {log($magnitude)}]
            set share [expr {$y0 / ($y0 - $y1)}]
            set crossover [expr {exp($x0 + $share * ($x1 - $x0))}]
            set phase [expr {[lindex $phases $before] + $share * ([lindex $phases $index] - [lindex $phases $before])}]
            return [dict create \
                phase_margin_deg [expr {180.0 + $phase}] \
                crossover_mhz [expr {$crossover / 1e6}] \
                low_gain_db [expr {20.0 * log10([lindex $magnitudes 0])}]]
        }
    }
    error "loop: the gain stays above 1 up to [format %.3g [lindex $frequencies end]] Hz"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: loop.tcl DATA"
        exit 2
    }
    lassign [waveform::run_paths [lindex $argv 0]] data
    dict for {name value} [loop::figures [waveform::read_table $data]] {
        puts [format "%s = %.6g" $name $value]
    }
}

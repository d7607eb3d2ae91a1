# Leeson estimate of phase noise, and the figures of merit built on it.

namespace eval leeson {
    variable boltzmann 1.380649e-23
}

# L = 10 log[(2FkT/Psig)(1 + (f0/(2 Q df))^2)]
# The square on the resonator term is kept on purpose, although the
# transformer-feedback paper prints its Eq. (11) without it.
proc leeson::phase_noise {noise_factor signal_w f0_hz q offset_hz temperature_c} {
    variable boltzmann
    foreach {name value} [list noise_factor $noise_factor signal_w $signal_w f0_hz $f0_hz q $q offset_hz $offset_hz] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "leeson: $name must be a positive number, not '$value'"
        }
    }
    set kelvin [expr {$temperature_c + 273.15}]
    set resonator [expr {1.0 + pow($f0_hz / (2.0 * $q * $offset_hz), 2)}]
    return [expr {10.0 * log10(2.0 * $noise_factor * $boltzmann * $kelvin / $signal_w * $resonator)}]
}

# FoM = L - 20 log(f0/df) + 10 log(P/1 mW)
proc leeson::fom {phase_noise_dbc f0_hz offset_hz power_mw} {
    return [expr {$phase_noise_dbc - 20.0 * log10($f0_hz / $offset_hz) + 10.0 * log10($power_mw)}]
}

# FoM_T = FoM - 20 log(FTR/10), FTR in percent
proc leeson::fom_t {fom_dbc tuning_range_pct} {
    if {$tuning_range_pct <= 0.0} {
        error "leeson: tuning range must be positive, not $tuning_range_pct"
    }
    return [expr {$fom_dbc - 20.0 * log10($tuning_range_pct / 10.0)}]
}

# Values written by the noise deck as "name = number" lines.
proc leeson::read_values {path} {
    if {![file readable $path]} {
        error "leeson: cannot read $path"
    }
    set handle [open $path r]
    set values [dict create]
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            close $handle
            error "leeson: unreadable line '$line' in $path"
        }
        dict set values $name $value
    }
    close $handle
    return $values
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: leeson.tcl VALUES"
        exit 2
    }
    set path [lindex $argv 0]
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    set values [leeson::read_values $path]
    if {![dict exists $values temperature_c] && [info exists env(SIGNOFF_TEMP)]} {
        dict set values temperature_c $env(SIGNOFF_TEMP)
    }
    foreach name {noise_factor signal_w f0_hz q temperature_c power_mw range_pct} {
        if {![dict exists $values $name]} {
            puts stderr "leeson: $path has no $name"
            exit 1
        }
    }
    dict with values {
        set pn [leeson::phase_noise $noise_factor $signal_w $f0_hz $q 1e6 $temperature_c]
        set figure [leeson::fom $pn $f0_hz 1e6 $power_mw]
        set figure_t [leeson::fom_t $figure $range_pct]
    }
    puts "estimate: Leeson from .noise and the loaded tank Q, not a periodic noise analysis"
    puts [format "pn_1mhz_dbc = %.2f" $pn]
    puts [format "fom_db = %.2f" $figure]
    puts [format "fomt_db = %.2f" $figure_t]
}

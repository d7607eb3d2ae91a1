# Leeson estimate of phase noise, the tuning path's FM term, and the figures of merit built on them.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval leeson {
    variable boltzmann 1.380649e-23
    variable least_swing_vpp 0.4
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

# FM TERM OF THE TUNING PATH
# L_FM = 10 log[(Kvco v_n)^2 / (2 df^2)], Kvco in Hz/V and v_n in V/rtHz
proc leeson::fm_noise {kvco_hz_per_v noise_v offset_hz} {
    foreach {name value} [list kvco $kvco_hz_per_v noise $noise_v offset_hz $offset_hz] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "leeson: $name must be a positive number, not '$value'"
        }
    }
    return [expr {10.0 * log10(pow($kvco_hz_per_v * $noise_v, 2) / (2.0 * pow($offset_hz, 2)))}]
}

# Terms in dBc/Hz added in power
proc leeson::power_sum {args} {
    if {[llength $args] == 0} {
        error "leeson: no terms to add"
    }
    set total 0.0
    foreach term $args {
        if {![string is double -strict $term]} {
            error "leeson: term '$term' is not a number"
        }
        set total [expr {$total + pow(10.0, $term / 10.0)}]
    }
    return [expr {10.0 * log10($total)}]
}

# LARGEST LOCAL KVCO
# The steepest secant between neighbouring points of a table with columns
# vtune, frequency and swing. The bench halves its steepest secant until the
# step is under 10 mV, so the steepest neighbours are its last step. Every point
# must swing at least the specification's least swing, since a tank that rings
# down still crosses zero, and no two points may lie closer than 5 mV, where a
# slope would read the measurement's own scatter. Returns the steepest magnitude
# in Hz/V and the two control voltages that bound it.
proc leeson::kvco_peak {columns} {
    variable least_swing_vpp
    set points {}
    foreach vtune [waveform::column $columns vtune] frequency [waveform::column $columns frequency] \
        swing [waveform::column $columns swing] {
        if {$swing < $least_swing_vpp} {
            error "leeson: the point at vtune [format %.4f $vtune] V swings [format %.3g $swing] Vpp, under $least_swing_vpp Vpp, so it is not oscillating"
        }
        if {$frequency <= 0.0} {
            error "leeson: the point at vtune [format %.4f $vtune] V has no frequency"
        }
        lappend points [list $vtune $frequency]
    }
    if {[llength $points] < 2} {
        error "leeson: [llength $points] points, fewer than 2"
    }

    set points [lsort -real -index 0 $points]
    set peak {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low v_low f_low
        lassign $high v_high f_high
        if {$v_high - $v_low < 0.005 - 1e-9} {
            error "leeson: points at vtune [format %.4f $v_low] and [format %.4f $v_high] V lie closer than 5 mV"
        }
        set kvco [expr {abs($f_high - $f_low) / ($v_high - $v_low)}]
        if {$peak eq {} || $kvco > [dict get $peak kvco]} {
            set peak [dict create kvco $kvco vtune_low $v_low vtune_high $v_high]
        }
    }
    return $peak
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
    if {[llength $argv] != 2} {
        puts stderr "usage: leeson.tcl VALUES POINTS"
        exit 2
    }
    set paths [waveform::run_paths $argv]
    lassign $paths values_path points_path
    set values [leeson::read_values $values_path]
    if {[dict exists $values mid_swing_vpp] && [dict get $values mid_swing_vpp] < $leeson::least_swing_vpp} {
        puts stderr [format "leeson: the tank swings %.3g Vpp at mid-scale, under %s Vpp, so it is not oscillating" \
            [dict get $values mid_swing_vpp] $leeson::least_swing_vpp]
        exit 1
    }
    if {![dict exists $values temperature_c] && [info exists env(SIGNOFF_TEMP)]} {
        dict set values temperature_c $env(SIGNOFF_TEMP)
    }
    foreach name {noise_factor signal_w f0_hz q temperature_c power_mw range_pct vn_vtune} {
        if {![dict exists $values $name]} {
            puts stderr "leeson: $values_path has no $name"
            exit 1
        }
    }
    set peak [leeson::kvco_peak [waveform::read_table $points_path]]
    dict with values {
        set tank [leeson::phase_noise $noise_factor $signal_w $f0_hz $q 1e6 $temperature_c]
        set fm [leeson::fm_noise [dict get $peak kvco] $vn_vtune 1e6]
        set pn [leeson::power_sum $tank $fm]
        set figure [leeson::fom $pn $f0_hz 1e6 $power_mw]
        set figure_t [leeson::fom_t $figure $range_pct]
    }
    puts "estimate: Leeson tank term from .noise and the loaded tank Q, plus the FM term of the tuning path, not a periodic noise analysis"
    puts [format "pn_tank_dbc = %.2f" $tank]
    puts [format "pn_fm_dbc = %.2f" $fm]
    puts [format "pn_1mhz_dbc = %.2f" $pn]
    puts [format "vn_vtune_nv = %.3f" [expr {[dict get $values vn_vtune] * 1e9}]]
    if {[dict exists $values vn_degeneration]} {
        puts [format "vn_degeneration_nv = %.3f" [expr {[dict get $values vn_degeneration] * 1e9}]]
    }
    puts [format "kvco_peak_mhz_per_v = %.1f" [expr {[dict get $peak kvco] / 1e6}]]
    puts [format "kvco_peak_from_v = %.4f" [dict get $peak vtune_low]]
    puts [format "kvco_peak_to_v = %.4f" [dict get $peak vtune_high]]
    puts [format "fom_db = %.2f" $figure]
    puts [format "fomt_db = %.2f" $figure_t]
}

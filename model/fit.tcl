# Parameters of the real-number model from simulations of the whole circuit at one corner.

source [file join [file dirname [file dirname [file normalize [info script]]]] meas waveform.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi 3.141592653589793

    # Small-signal runs give each bit's share of the bank. Transients give the
    # large-signal frequency at the fit codes and along the fine curve at code 8,
    # and at the check codes, which the fit does not use unless it lists them.
    variable ac_codes {0 1 2 4 8}
    variable fit_codes {0 8 15}
    variable check_codes {0 3 8 12 15}
    variable fine_levels {0.40 0.525 0.65 0.775 0.90}
    variable mid 0.65
    variable window_from 6e-9
    variable window_to 18e-9
}

# SPICE NUMBERS
proc fit::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "fit: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# PRIMARY INDUCTANCE, FROM THE TRANSFORMER MODEL
proc fit::primary_inductance {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Ldp\s+tank_p\s+\S+\s+(\S+)\s*$} $text -> value]} {
        error "fit: no primary Ldp on tank_p in $path"
    }
    return [spice_number $value]
}

# THE ANALOG TOP WITH ITS TANK NODES AS PORTS
# A copy of kaogmtank_vco under another name, so that a bench can drive and
# read the tank directly. The circuit inside is unchanged.
proc fit::probe_top {source target} {
    set handle [open $source r]
    set lines [split [read $handle] "\n"]
    close $handle
    set out {}
    set in_header 0
    set found 0
    foreach line $lines {
        if {[regexp {^\.subckt\s+kaogmtank_vco\s} $line]} {
            set line [regsub {kaogmtank_vco} $line kaogmtank_vco_probe]
            set in_header 1
            set found 1
        } elseif {$in_header && ![string match "+*" $line]} {
            lappend out "+ tank_p tank_n"
            set in_header 0
        }
        if {[regexp {^\.ends\s+kaogmtank_vco\s*$} $line]} {
            set line ".ends kaogmtank_vco_probe"
        }
        lappend out $line
    }
    if {!$found} {
        error "fit: no subcircuit kaogmtank_vco in $source"
    }
    set handle [open $target w]
    puts $handle [join $out "\n"]
    close $handle
}

# DECK FROM A TEMPLATE
# The template's title stays first; the corner's header, the configured cells
# and the schematic blocks follow it, then the template's body and the runs.
proc fit::write_deck {template target includes control} {
    set handle [open $template r]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    if {[lindex $lines end] ne ".end"} {
        error "fit: $template does not end with .end"
    }
    set deck [list [lindex $lines 0]]
    foreach path $includes {
        lappend deck ".include $path"
    }
    lappend deck {*}[lrange $lines 1 end-1] ".control" {*}$control ".endc" ".end"
    set handle [open $target w]
    puts $handle [join $deck "\n"]
    close $handle
}

proc fit::bank_lines {code vtune} {
    set lines [list "alterparam vtune_level = $vtune"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam bit$bit = [expr {($code >> $bit) & 1}]"
    }
    return [concat $lines reset]
}

proc fit::run_ngspice {deck} {
    set log "[file rootname $deck].log"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "fit: ngspice failed on $deck (see $log): $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|Timestep too small|doAnalyses:).*$} $text line]} {
        error "fit: ngspice reported '$line' in $log"
    }
    return $text
}

# A finite decimal number; Tcl's own test takes nan and inf as well.
proc fit::is_number {text} {
    return [regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?$} $text]
}

proc fit::echoed {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![is_number $value]} {
        error "fit: no figure $name in the ngspice output"
    }
    return $value
}

proc fit::capacitance {inductance frequency} {
    variable pi
    return [expr {1.0 / ($inductance * pow(2.0 * $pi * $frequency, 2))}]
}

proc fit::frequency {inductance capacitance} {
    variable pi
    return [expr {1.0 / (2.0 * $pi * sqrt($inductance * $capacitance))}]
}

# The capacitance that a bank code switches in, from each bit's share.
proc fit::bank_sum {bits code} {
    set sum 0.0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} {
            set sum [expr {$sum + [lindex $bits $bit]}]
        }
    }
    return $sum
}

# SMALL-SIGNAL RESONANCE
# A differential test current into the tank; the resonance is where the
# tank impedance turns from inductive to capacitive. The sweep reaches well
# past the band (3.9 to 6.5 GHz in 2.5 MHz steps), because a bank that lost
# capacitance puts code 0 above 5.5 GHz at fast_hot, and a fit that finds no
# resonance gives no figure at all.
proc fit::small_signal {dir includes} {
    variable root
    variable ac_codes
    variable mid
    set control {}
    foreach code $ac_codes {
        lappend control {*}[bank_lines $code $mid] \
            "op" \
            "ac lin 1041 3.9e9 6.5e9" \
            "let reactance = imag(v(tank_p) - v(tank_n))" \
            "meas ac resonance_$code when reactance=0 fall=1" \
            "echo \"resonance_$code = \$&resonance_$code\""
    }
    set deck [file join $dir model_ac.sp]
    write_deck [file join $root benches model tank_ac.sp] $deck $includes $control
    set text [run_ngspice $deck]

    set result [dict create]
    foreach code $ac_codes {
        dict set result $code [echoed $text resonance_$code]
    }
    return $result
}

# LARGE-SIGNAL RUNS
proc fit::transient_runs {with_checks} {
    variable fine_levels
    variable fit_codes
    variable check_codes
    variable mid
    set runs {}
    foreach level $fine_levels {
        lappend runs [list 8 $level]
    }
    set codes [expr {$with_checks ? [concat $fit_codes $check_codes] : $fit_codes}]
    foreach code [lsort -integer -unique $codes] {
        if {[lsearch -exact $runs [list $code $mid]] < 0} {
            lappend runs [list $code $mid]
        }
    }
    return $runs
}

proc fit::transients {dir includes runs} {
    variable root
    variable window_from
    variable window_to
    set control {"set wr_singlescale" "set wr_vecnames"}
    set index 0
    foreach run $runs {
        lassign $run code level
        lappend control {*}[bank_lines $code $level] "run" \
            "let vtank = v(tank_p) - v(tank_n)" \
            "wrdata [file join $dir model_tran_$index.dat] vtank"
        incr index
    }
    set deck [file join $dir model_tran.sp]
    write_deck [file join $root benches model tank_tran.sp] $deck $includes $control
    run_ngspice $deck

    set result [dict create]
    set index 0
    foreach run $runs {
        set columns [waveform::read_table [file join $dir model_tran_$index.dat]]
        set times [waveform::column $columns time]
        set values [waveform::column $columns vtank]
        dict set result $run [dict create \
            frequency [waveform::frequency $times $values $window_from $window_to] \
            swing [waveform::peak_to_peak $times $values $window_from $window_to]]
        incr index
    }
    return $result
}

# PARAMETERS
# The small-signal runs give how the bank's capacitance divides among its
# bits. The large-signal capacitance at the fit codes then sets the fixed part
# and one scale on the bits (least squares), since the pairs' capacitance
# under a full swing differs from their small-signal value and follows the
# swing, which falls as the code rises. The fine curve and the swing are the
# transients' own, at code 8.
proc fit::parameters {inductance small large} {
    variable mid
    variable fine_levels
    variable fit_codes
    set c_zero [capacitance $inductance [dict get $small 0]]
    set shares {}
    foreach code {1 2 4 8} {
        lappend shares [expr {[capacitance $inductance [dict get $small $code]] - $c_zero}]
    }

    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach code $fit_codes {
        set x [bank_sum $shares $code]
        set y [capacitance $inductance [dict get $large [list $code $mid] frequency]]
        incr count
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$count < 2 || $spread <= 0.0} {
        error "fit: the fit codes do not separate the bank from the fixed capacitance"
    }
    set scale [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
    set c_fixed [expr {($sum_y - $scale * $sum_x) / $count}]
    set bits {}
    foreach share $shares {
        lappend bits [expr {$scale * $share}]
    }

    set c_mid [capacitance $inductance [dict get $large [list 8 $mid] frequency]]
    set fine {}
    set swing {}
    foreach level $fine_levels {
        set run [dict get $large [list 8 $level]]
        lappend fine $level [expr {[capacitance $inductance [dict get $run frequency]] - $c_mid}]
        lappend swing $level [dict get $run swing]
    }
    return [dict create ld_h $inductance c_fixed_f $c_fixed c_bit_f $bits fine $fine swing $swing \
        bank_scale $scale]
}

proc fit::write_parameters {parameters path} {
    set handle [open $path w]
    puts $handle [format "ld_h %.6e" [dict get $parameters ld_h]]
    puts $handle [format "c_fixed_f %.6e" [dict get $parameters c_fixed_f]]
    foreach value [dict get $parameters c_bit_f] {
        puts $handle [format "c_bit_f %.6e" $value]
    }
    foreach {level value} [dict get $parameters fine] {
        puts $handle [format "fine_v %.4f" $level]
        puts $handle [format "fine_c %.6e" $value]
    }
    foreach {level value} [dict get $parameters swing] {
        puts $handle [format "amp_v %.4f" $level]
        puts $handle [format "amp_vpp %.6f" $value]
    }
    close $handle
}

# ALL OF IT AT THE CORNER IN THE ENVIRONMENT
# Returns the parameters and the transient runs, with the check codes' runs
# as well where asked.
proc fit::at_corner {dir {with_checks 1}} {
    global env
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            error "fit: $name is not set to a readable file"
        }
    }
    file mkdir $dir
    set probe [file join $dir kaogmtank_vco_probe.spice]
    probe_top [file join $root spice kaogmtank_vco.spice] $probe
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    foreach path {spice/transformer.spice build/xschem/v2i_pair.spice build/xschem/v2i_sink.spice
                  build/xschem/out_buffer.spice spice/v2i.spice} {
        set full [file join $root $path]
        if {![file readable $full]} {
            error "fit: cannot read $full (run make first)"
        }
        lappend includes $full
    }
    lappend includes $probe

    set inductance [primary_inductance [file join $root spice transformer.spice]]
    set small [small_signal $dir $includes]
    set large [transients $dir $includes [transient_runs $with_checks]]
    return [dict create parameters [parameters $inductance $small $large] small $small large $large]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: fit.tcl PARAMETER_FILE"
        exit 2
    }
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $fit::root build model]}]
    if {[catch {fit::at_corner $dir 0} result]} {
        puts stderr $result
        exit 1
    }
    fit::write_parameters [dict get $result parameters] [lindex $argv 0]
}

# MODEL FIT AND MODEL BENCH

proc resonance {inductance capacitance} {
    return [expr {1.0 / (2.0 * acos(-1.0) * sqrt($inductance * $capacitance))}]
}

# A tank whose large-signal capacitance is exactly c_fixed + scale * shares + fine,
# with small-signal shares of 40, 80, 160 and 320 fF over 1.40 pF.
proc known_tank {c_fixed scale} {
    set inductance 0.59e-9
    set shares {40e-15 80e-15 160e-15 320e-15}
    set small [dict create 0 [resonance $inductance 1.40e-12]]
    foreach code {1 2 4 8} bit {0 1 2 3} {
        dict set small $code [resonance $inductance [expr {1.40e-12 + [lindex $shares $bit]}]]
    }
    set fine {0.40 100e-15 0.525 60e-15 0.65 0.0 0.775 -30e-15 0.90 -70e-15}
    set large [dict create]
    foreach code {0 3 8 12 15} {
        set bank 0.0
        for {set bit 0} {$bit < 4} {incr bit} {
            if {($code >> $bit) & 1} {
                set bank [expr {$bank + $scale * [lindex $shares $bit]}]
            }
        }
        dict set large [list $code 0.65] [dict create frequency [resonance $inductance [expr {$c_fixed + $bank}]] swing 1.4]
    }
    foreach {level shift} $fine {
        set swing [expr {1.0 + $level / 2.0}]
        dict set large [list 8 $level] [dict create \
            frequency [resonance $inductance [expr {$c_fixed + $scale * 320e-15 + $shift}]] swing $swing]
    }
    return [dict create inductance $inductance small $small large $large shares $shares fine $fine]
}

check fit_known_tank {
    set tank [known_tank 1.46e-12 1.03]
    set parameters [fit::parameters [dict get $tank inductance] [dict get $tank small] [dict get $tank large]]
    near [dict get $parameters c_fixed_f] 1.46e-12 1e-18 "fixed capacitance"
    near [dict get $parameters bank_scale] 1.03 1e-6 "bank scale"
    foreach bit [dict get $parameters c_bit_f] share [dict get $tank shares] {
        near $bit [expr {1.03 * $share}] 1e-19 "bit capacitance"
    }
    foreach {level shift} [dict get $parameters fine] {expected_level expected_shift} [dict get $tank fine] {
        near $level $expected_level 1e-9 "fine level"
        near $shift $expected_shift 1e-19 "fine shift at $level V"
    }
    foreach {level swing} [dict get $parameters swing] {
        near $swing [expr {1.0 + $level / 2.0}] 1e-9 "swing at $level V"
    }
}

check fit_bank_scale_below_one {
    set tank [known_tank 1.50e-12 0.95]
    set parameters [fit::parameters [dict get $tank inductance] [dict get $tank small] [dict get $tank large]]
    near [dict get $parameters bank_scale] 0.95 1e-6 "bank scale"
    near [dict get $parameters c_fixed_f] 1.50e-12 1e-18 "fixed capacitance"
}

check fit_spice_numbers {
    near [fit::spice_number 0.59n] 0.59e-9 1e-21 "0.59n"
    near [fit::spice_number 10meg] 1e7 1e-6 "10meg"
    near [fit::spice_number 1.82] 1.82 1e-12 "no suffix"
    fails {fit::spice_number 0.59nH} "*not a SPICE number*" "unit letters"
}

check fit_primary_inductance {
    near [fit::primary_inductance [file join $root spice transformer.spice]] 0.59e-9 1e-21 "Ldp"
    fails {fit::primary_inductance [file join $root tests cases short_table.dat]} "*no primary*" "no Ldp"
}

check fit_probe_top {
    file mkdir [file join $root build tests]
    set target [file join $root build tests kaogmtank_vco_probe.spice]
    fit::probe_top [file join $root spice kaogmtank_vco.spice] $target
    set handle [open $target r]
    set text [read $handle]
    close $handle
    if {![regexp {\.subckt kaogmtank_vco_probe [^\n]*\n(\+[^\n]*\n)*\+ tank_p tank_n\n} $text]} {
        error "the tank ports do not close the probe's port list"
    }
    if {![regexp -line {^\.ends kaogmtank_vco_probe$} $text]} {
        error "no .ends of the probe"
    }
    fails {fit::probe_top [file join $root tests cases short_table.dat] $target} "*no subcircuit*" "no subcircuit"
}

check fit_echoed_figures {
    near [fit::echoed "x\nresonance_8 = 4.9E+09\n" resonance_8] 4.9e9 1.0 "figure"
    fails {fit::echoed "resonance_8 = nan\n" resonance_8} "*no figure*" "nan"
    fails {fit::echoed "resonance_0 = 4.9E+09\n" resonance_8} "*no figure*" "missing"
}

proc search_output {codes channels {done 1}} {
    set lines {}
    foreach {code frequency} $codes {
        lappend lines "code $code freq_hz $frequency amp_vpp 1.2"
    }
    foreach {channel code frequency} $channels {
        lappend lines "channel $channel target 1960 code $code freq_hz $frequency"
    }
    if {$done} {
        lappend lines "search_tb done" "search_tb.sv:99: \$finish called at 1 (1fs)"
    }
    return [join $lines "\n"]
}

proc sixteen_codes {args} {
    set codes {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code [expr {5.4e9 - $code * 5e7}]
    }
    foreach {code frequency} $args {
        lset codes [expr {2 * $code + 1}] $frequency
    }
    return $codes
}

check model_worst_code_first {
    set search [model::read_search [search_output [sixteen_codes 0 5.454e9 15 4.6046e9] {4.9e9 8 4.9e9}]]
    # code 0 is 1% off 5.4 GHz, code 15 0.1% off 4.6 GHz
    set figures [model::figures [dict create 0 5.4e9 8 5.0e9 15 4.6e9] $search]
    near [dict get $figures error_pct] 1.0 1e-6 "worst code"
    near [dict get $figures per_code 15] 0.1 1e-6 "code 15"
    near [dict get $figures per_code 8] 0.0 1e-9 "code 8"
}

check model_worst_code_last {
    set search [model::read_search [search_output [sixteen_codes 0 5.4054e9 15 4.646e9] {4.9e9 8 4.9e9}]]
    set figures [model::figures [dict create 0 5.4e9 8 5.0e9 15 4.6e9] $search]
    near [dict get $figures error_pct] 1.0 1e-6 "worst code"
    near [dict get $figures per_code 0] 0.1 1e-6 "code 0"
}

check model_search_worst_both_orders {
    set first [model::read_search [search_output [sixteen_codes] {4.8e9 10 4.824e9 4.9e9 8 4.9098e9}]]
    set last [model::read_search [search_output [sixteen_codes] {4.9e9 8 4.9098e9 4.8e9 10 4.824e9}]]
    near [dict get [model::figures [dict create 8 5.0e9] $first] search_error_pct] 0.5 1e-6 "worst first"
    near [dict get [model::figures [dict create 8 5.0e9] $last] search_error_pct] 0.5 1e-6 "worst last"
}

check model_search_output_garbled {
    set good [search_output [sixteen_codes] {4.9e9 8 4.9e9}]
    fails {model::read_search "$good\nVCD info: dumpfile opened"} "*unexpected line*" "stray line"
    fails {model::read_search [search_output [sixteen_codes] {4.9e9 8 4.9e9} 0]} "*did not finish*" "no done line"
    fails {model::read_search [string map {"code 15 freq_hz 4650000000.0" "code 15 freq_hz nan"} $good]} "*unexpected line*" "nan code line"
    fails {model::read_search [search_output [lrange [sixteen_codes] 0 29] {4.9e9 8 4.9e9}]} "*15 codes*" "a code missing"
    fails {model::read_search [search_output [sixteen_codes] {}]} "*no channel*" "no channel"
    fails {model::figures [dict create 16 5.0e9] [model::read_search $good]} "*no model frequency*" "unknown code"
}

# BAND LOCK ACROSS TEMPERATURE

source [file join $root meas band_lock.tcl]

check band_lock_reach_known {
    set parameters [band_lock::read_parameters [file join $root tests cases band_lock_params.txt]]
    lassign [band_lock::reach $parameters 8] low high
    near $low [resonance 0.59e-9 1.87e-12] 1.0 "code 8 at 0.4 V"
    near $high [resonance 0.59e-9 1.70e-12] 1.0 "code 8 at 0.9 V"
    lassign [band_lock::reach $parameters 0] low high
    near $high [resonance 0.59e-9 1.38e-12] 1.0 "code 0 at 0.9 V"
}

check band_lock_worst_both_orders {
    set parameters [band_lock::read_parameters [file join $root tests cases band_lock_params.txt]]
    lassign [band_lock::reach $parameters 8] low high
    set inside [expr {$low + 0.25 * ($high - $low)}]
    set outside [expr {$high * 1.01}]
    set expected [expr {100.0 * ($high - $outside) / $outside}]
    foreach choices [list [list $inside 8 $outside 8] [list $outside 8 $inside 8]] {
        near [dict get [band_lock::margins $choices $parameters] worst_pct] $expected 1e-9 "worst margin"
    }
    near [dict get [band_lock::margins [list $inside 8] $parameters] worst_pct] \
        [expr {100.0 * ($inside - $low) / $inside}] 1e-9 "margin inside"
}

check band_lock_garbled_fails {
    fails {band_lock::read_parameters [file join $root tests cases band_lock_garbled.txt]} "*unreadable line*" "garbled"
    fails {band_lock::read_parameters [file join $root tests cases no_such_file.txt]} "*cannot read*" "missing"
    fails {band_lock::read_choices [file join $root tests cases band_lock_params.txt]} "*no channel lines*" "no channels"
}

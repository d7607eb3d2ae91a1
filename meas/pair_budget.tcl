# Fine range by mechanism: the whole circuit with the pairs on the RF or the plain model, with and without the transformer's secondary.

source [file join [file dirname [file normalize [info script]]] loop_gain.tcl]

namespace eval pair_budget {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi 3.141592653589793
    variable levels {0.4 0.9}
    variable first_cycle 100
    variable last_cycle 150
    variable least_swing 0.4

    # name, pairs' model, transformer, direct sources. no_coupling, with the
    # secondary kept in the sources but uncoupled, is a check and takes no
    # part in the shares.
    variable variants {
        design             rf    drawn     split
        no_secondary       rf    shorted   split
        plain              plain drawn     split
        plain_no_secondary plain shorted   split
        no_coupling        rf    uncoupled split
        no_lead            rf    drawn     joined
    }

    # states of the small-signal runs: name, en, pairs' tail inputs free
    variable states {
        on        1 1
        pairs_off 1 0
        off       0 1
    }
}

proc pair_budget::read_text {path} {
    if {![file readable $path]} {
        error "pair_budget: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc pair_budget::write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# PAIRS ON THE PLAIN MODEL
# Every rfmode=1 in the extracted core (the four pair devices) becomes 0.
proc pair_budget::plain_pairs {text} {
    set count [regsub -all -nocase {(^|\s)rfmode\s*=\s*1(?=\s|$)} $text {\1rfmode=0} plain]
    if {$count == 0} {
        error "pair_budget: no device with rfmode=1 in the core netlist"
    }
    return [list $plain $count]
}

# TRANSFORMER WITHOUT ITS COUPLING
proc pair_budget::no_coupling {text} {
    set lines [split [string trimright $text] "\n"]
    set couplings [lsearch -all -nocase -regexp $lines {^K}]
    if {[llength $couplings] == 0} {
        error "pair_budget: no coupling in the transformer"
    }
    foreach index $couplings {
        lset lines $index "* removed: [lindex $lines $index]"
    }
    return [join $lines "\n"]
}

# TRANSFORMER WITHOUT ITS SECONDARY
# Each secondary coil becomes a short from its source to tail_feedback, and its
# series loss and its coupling go. M and Ld Ls - M^2 of Eq. (8) are then both
# zero; a coupling set to zero alone would leave Ls in the source and double
# Ld Ls - M^2 instead.
proc pair_budget::no_secondary {text} {
    set lines [split [string trimright $text] "\n"]
    foreach side {p n} {
        set coils [lsearch -all -nocase -regexp $lines "^L\\S*\\s+src_$side\\s+\\S+\\s"]
        if {[llength $coils] != 1} {
            error "pair_budget: [llength $coils] coils from src_$side in the transformer, not one"
        }
        set coil [lindex $coils 0]
        lassign [regexp -all -inline {\S+} [lindex $lines $coil]] name - inner
        set losses [lsearch -all -nocase -regexp $lines "^R\\S*\\s+$inner\\s+tail_feedback\\s"]
        if {[llength $losses] != 1} {
            error "pair_budget: no single series loss from $inner to tail_feedback in the transformer"
        }
        set couplings [lsearch -all -nocase -regexp $lines "^K\\S*\\s(.*\\s)?${name}(\\s|$)"]
        if {[llength $couplings] == 0} {
            error "pair_budget: no coupling of $name in the transformer"
        }
        foreach index [concat $losses $couplings] {
            lset lines $index "* removed: [lindex $lines $index]"
        }
        lset lines $coil "Vshort_$side src_$side tail_feedback 0"
    }
    return [join $lines "\n"]
}

# DIRECT SOURCES JOINED
# A 0 V source from direct_p to direct_n inside the core shorts the
# degeneration MIM pair, which takes the direct pair's lead away and leaves
# everything else as extracted.
proc pair_budget::join_sources {text} {
    set lines [split [string trimright $text] "\n"]
    set start [lsearch -nocase -regexp $lines {^\s*\.subckt\s+vco_core(\s|$)}]
    if {$start < 0} {
        error "pair_budget: no subcircuit vco_core in the core netlist"
    }
    set end [lsearch -start $start -nocase -regexp $lines {^\s*\.ends(\s|$)}]
    if {$end < 0} {
        error "pair_budget: the subcircuit vco_core has no .ends"
    }
    set words [regexp -all -inline {\S+} [string tolower [join [lrange $lines $start $end] " "]]]
    foreach net {direct_p direct_n} {
        if {$net ni $words} {
            error "pair_budget: no net $net in the subcircuit vco_core"
        }
    }
    return [join [linsert $lines $end "Vjoin_direct direct_p direct_n 0"] "\n"]
}

# FREQUENCY AND SWING OVER CYCLES 100 TO 150
# As the core bench: rising zero crossings counted from the start of the run.
proc pair_budget::cycles {times values} {
    variable first_cycle
    variable last_cycle
    set crossings [waveform::rising_crossings $times $values [lindex $times 0] [lindex $times end]]
    if {[llength $crossings] < $last_cycle} {
        error "[llength $crossings] rising crossings, fewer than $last_cycle"
    }
    set from [lindex $crossings [expr {$first_cycle - 1}]]
    set to [lindex $crossings [expr {$last_cycle - 1}]]
    return [dict create frequency [expr {($last_cycle - $first_cycle) / ($to - $from)}] \
        swing [waveform::peak_to_peak $times $values $from $to]]
}

# Signed, so that shares add up: positive when frequency rises with vtune.
proc pair_budget::range_pct {low high} {
    return [expr {200.0 * ($high - $low) / ($high + $low)}]
}

# PAIRS' CAPACITANCE PER SIDE
# The susceptance across the tank at its resonance with the pairs on, less the
# same with them off, over omega. A capacitance C on each side is C/2 across.
proc pair_budget::pair_capacitance {on off} {
    variable pi
    lassign [loop_gain::main_crossing $on $off] frequency
    set b_on [loop_gain::interpolate [waveform::column $on frequency] [waveform::column $on b] $frequency]
    set b_off [loop_gain::interpolate [waveform::column $off frequency] [waveform::column $off b] $frequency]
    return [expr {2.0 * ($b_on - $b_off) / (2.0 * $pi * $frequency)}]
}

# SHARES OF THE RANGE
# Taken in one order, so that they sum to the design's range: the capacitances
# alone (plain model, no secondary), then the delay (RF model, no secondary),
# then the transformer path. The other order is given as well. The direct
# pair's lead is in every variant but no_lead, so its share is taken with
# everything else in place and is not part of that sum.
proc pair_budget::shares {ranges} {
    set differences {
        share_capacitance_pct            plain_no_secondary {}
        share_delay_pct                  no_secondary       plain_no_secondary
        share_transformer_pct            design             no_secondary
        share_transformer_plain_pct      plain              plain_no_secondary
        share_delay_with_transformer_pct design             plain
        share_lead_pct                   design             no_lead
    }
    set result [dict create]
    foreach {name with without} $differences {
        if {![dict exists $ranges $with] || ($without ne {} && ![dict exists $ranges $without])} {
            continue
        }
        set share [dict get $ranges $with]
        if {$without ne {}} {
            set share [expr {$share - [dict get $ranges $without]}]
        }
        dict set result $name $share
    }
    return $result
}

# DECKS AND RUNS
proc pair_budget::write_deck {target includes control} {
    variable root
    set template [file join $root benches blocks pair_budget.sp]
    set lines [split [string trimright [read_text $template]] "\n"]
    if {[lindex $lines end] ne ".end"} {
        error "pair_budget: $template does not end with .end"
    }
    set deck [list [lindex $lines 0]]
    foreach path $includes {
        lappend deck ".include $path"
    }
    lappend deck {*}[lrange $lines 1 end-1] .control {*}$control .endc .end
    write_text $target [join $deck "\n"]
}

# Returns the CPU time of the run in seconds.
proc pair_budget::simulate {deck} {
    set log "[file rootname $deck].log"
    set timing "[file rootname $deck].time"
    if {[catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b $deck > $log 2>@1} message]} {
        error "pair_budget: ngspice failed on $deck (see $log): $message"
    }
    set text [read_text $log]
    if {[regexp -line {^.*(Error|error:|Timestep too small|doAnalyses:).*$} $text line]} {
        error "pair_budget: ngspice reported '$line' in $log"
    }
    lassign [read_text $timing] user system
    return [expr {$user + $system}]
}

proc pair_budget::small_signal {dir variant includes} {
    variable levels
    variable states
    set control {"set wr_singlescale" "set wr_vecnames"}
    foreach level $levels {
        foreach {state en free} $states {
            lappend control "alterparam vtune_level = $level" "alterparam en_on = $en" \
                "alterparam pairs_on = $free" reset "ac lin 1601 3.5g 7.5g" \
                "let y = 1 / (v(xdut.tank_p) - v(xdut.tank_n))" "let g = real(y)" "let b = imag(y)" \
                "wrdata [file join $dir ac_${variant}_${level}_$state.dat] g b"
        }
    }
    set deck [file join $dir ac_$variant.sp]
    write_deck $deck $includes $control
    set cpu [simulate $deck]

    set result [dict create cpu $cpu]
    foreach level $levels {
        foreach {state en free} $states {
            set table($state) [waveform::read_table [file join $dir ac_${variant}_${level}_$state.dat]]
        }
        set figures [loop_gain::figures $table(on) $table(off)]
        dict set result $level [dict create gain [dict get $figures gain] \
            frequency [dict get $figures frequency] \
            conductance [expr {[dict get $figures g_loss] - [dict get $figures g_net]}] \
            modes [dict get $figures modes] \
            capacitance [pair_capacitance $table(on) $table(pairs_off)]]
    }
    return $result
}

# A run that does not oscillate gives a message and its last 2 ns of swing in
# place of its figures.
proc pair_budget::read_run {path} {
    set columns [waveform::read_table $path]
    set times [waveform::column $columns time]
    set values [waveform::column $columns vtank]
    if {[catch {cycles $times $values} figures]} {
        set figures [dict create message $figures \
            swing [waveform::peak_to_peak $times $values [expr {[lindex $times end] - 2e-9}] [lindex $times end]]]
    }
    return $figures
}

proc pair_budget::transients {dir variant includes} {
    variable levels
    set control {"set wr_singlescale" "set wr_vecnames"}
    foreach level $levels {
        lappend control "alterparam vtune_level = $level" "alterparam en_on = 1" "alterparam pairs_on = 1" \
            reset "tran 1p 34n 0 2p" "let vtank = v(xdut.tank_p) - v(xdut.tank_n)" \
            "wrdata [file join $dir tran_${variant}_$level.dat] vtank"
    }
    set deck [file join $dir tran_$variant.sp]
    write_deck $deck $includes $control
    set cpu [simulate $deck]

    set result [dict create cpu $cpu]
    foreach level $levels {
        dict set result $level [read_run [file join $dir tran_${variant}_$level.dat]]
    }
    return $result
}

proc pair_budget::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ALL VARIANTS AT THE CORNER IN THE ENVIRONMENT
proc pair_budget::at_corner {dir} {
    global env
    variable root
    variable variants
    variable levels
    variable least_swing
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            error "pair_budget: $name is not set to a readable file"
        }
    }
    file mkdir $dir

    set common {}
    foreach path {build/xschem/v2i_pair.spice build/xschem/v2i_sink.spice build/xschem/out_buffer.spice
                  spice/v2i.spice spice/kaogmtank_vco.spice} {
        set full [file join $root $path]
        if {![file readable $full]} {
            error "pair_budget: cannot read $full (run make first)"
        }
        lappend common $full
    }
    set core_text [read_text $env(SIGNOFF_NETLIST)]
    lassign [plain_pairs $core_text] plain_text plain_count
    set netlist(rf,split) $env(SIGNOFF_NETLIST)
    set netlist(plain,split) [file join $dir vco_core_plain.spice]
    write_text $netlist(plain,split) $plain_text
    set netlist(rf,joined) [file join $dir vco_core_joined.spice]
    write_text $netlist(rf,joined) [join_sources $core_text]
    set transformer(drawn) [file join $root spice transformer.spice]
    set transformer(shorted) [file join $dir transformer_no_secondary.spice]
    write_text $transformer(shorted) [no_secondary [read_text $transformer(drawn)]]
    set transformer(uncoupled) [file join $dir transformer_no_coupling.spice]
    write_text $transformer(uncoupled) [no_coupling [read_text $transformer(drawn)]]
    set model_words(rf) "pairs on the RF model (rfmode=1, as extracted)"
    set model_words(plain) "pairs on the plain model (rfmode=0 on $plain_count devices)"
    set transformer_words(drawn) "transformer as drawn"
    set transformer_words(shorted) "secondary shorted (sources at tail_feedback, no coupling)"
    set transformer_words(uncoupled) "secondary kept in the sources, no coupling (k = 0)"
    set source_words(split) "direct sources split by the degeneration MIM"
    set source_words(joined) "direct sources joined by a 0 V source (no lead)"
    figure pair_devices $plain_count

    set ranges [dict create]
    set cpu_total 0.0
    foreach {variant model winding sources} $variants {
        set core $netlist($model,$sources)
        puts "variant $variant: $model_words($model), $transformer_words($winding), $source_words($sources); core netlist $core"
        set includes [concat [list $env(SIGNOFF_HEADER) $core $transformer($winding)] $common]
        set small [small_signal $dir $variant $includes]
        set large [transients $dir $variant $includes]
        set cpu [expr {[dict get $small cpu] + [dict get $large cpu]}]
        set cpu_total [expr {$cpu_total + $cpu}]

        set oscillates 1
        foreach level $levels {
            set name [string map {. p} $level]
            set point [dict get $small $level]
            figure loop_gain_${name}_$variant [dict get $point gain]
            figure g_pairs_${name}_ms_$variant [expr {1e3 * [dict get $point conductance]}]
            figure mode_count_${name}_$variant [dict get $point modes]
            figure c_pairs_${name}_ff_$variant [expr {1e15 * [dict get $point capacitance]}]
            figure f_res_${name}_ghz_$variant [expr {[dict get $point frequency] / 1e9}]
            set run [dict get $large $level]
            if {[dict exists $run message]} {
                puts "variant $variant at vtune $level V: [dict get $run message]"
                set oscillates 0
            } else {
                figure f_${name}_ghz_$variant [expr {[dict get $run frequency] / 1e9}]
            }
            figure swing_${name}_vpp_$variant [dict get $run swing]
            if {[dict get $run swing] < $least_swing} {
                set oscillates 0
            }
        }
        if {$oscillates} {
            set range [range_pct [dict get $large [lindex $levels 0] frequency] [dict get $large [lindex $levels end] frequency]]
            dict set ranges $variant $range
            figure range_pct_$variant $range
        } else {
            puts "variant $variant: the tank does not oscillate at $least_swing Vpp or more at both ends, so no range is given"
        }
        figure cpu_s_$variant $cpu
    }

    dict for {name share} [shares $ranges] {
        figure $name $share
    }
    figure cpu_s $cpu_total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $pair_budget::root build pair_budget]}]
    if {[catch {pair_budget::at_corner $dir} message]} {
        puts stderr $message
        exit 1
    }
}

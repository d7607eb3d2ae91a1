# PAIR BUDGET

# Differential tank voltage as the pair budget writes it: a sine of the first
# frequency up to the switch time, then of the second, with no phase step.
proc switching_sine {first second switch duration amplitude} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $duration} {
        if {$time < $switch} {
            set phase [expr {2.0 * $pi * $first * $time}]
        } else {
            set phase [expr {2.0 * $pi * ($first * $switch + $second * ($time - $switch))}]
        }
        lappend times $time
        lappend values [expr {$amplitude * sin($phase + 0.2)}]
        set time [expr {$time + (1.5 + ($index % 3)) * 1e-12}]
        incr index
    }
    return [dict create time $times vtank $values]
}

proc write_run {table} {
    set handle [file tempfile path pair_budget_run.dat]
    puts $handle " time vtank"
    foreach time [dict get $table time] value [dict get $table vtank] {
        puts $handle " $time $value"
    }
    close $handle
    return $path
}

check pair_budget_cycles_100_to_150 {
    # 4 GHz for the first 8 ns, then 5 GHz: cycles 100 to 150 lie in the second part.
    set table [switching_sine 4e9 5e9 8e-9 34e-9 0.5]
    set figures [pair_budget::cycles [dict get $table time] [dict get $table vtank]]
    near [dict get $figures frequency] 5e9 [expr {5e9 * 1e-4}] "frequency"
    near [dict get $figures swing] 1.0 0.005 "swing"
}

check pair_budget_too_few_cycles {
    set table [switching_sine 4e9 4e9 0 34e-9 0.5]
    fails {pair_budget::cycles [dict get $table time] [dict get $table vtank]} "*fewer than 150*" "136 cycles"
}

check pair_budget_run_file {
    set path [write_run [switching_sine 4.9e9 4.9e9 0 34e-9 0.3]]
    set figures [pair_budget::read_run $path]
    file delete $path
    near [dict get $figures frequency] 4.9e9 [expr {4.9e9 * 1e-4}] "frequency"
    near [dict get $figures swing] 0.6 0.005 "swing"
}

check pair_budget_run_without_cycles {
    set path [write_run [switching_sine 4.9e9 4.9e9 0 20e-9 0.01]]
    set figures [pair_budget::read_run $path]
    file delete $path
    if {![dict exists $figures message]} {error "no message for a run of 98 cycles"}
    near [dict get $figures swing] 0.02 0.001 "last swing"
}

check pair_budget_garbled_run_fails {
    fails {pair_budget::read_run [file join $root tests cases pair_budget_garbled.dat]} "*line 4 has 3 fields*" "garbled"
}

check pair_budget_missing_run_fails {
    fails {pair_budget::read_run [file join $root tests cases no_such_run.dat]} "*cannot read*" "missing"
}

check pair_budget_range_signed {
    near [pair_budget::range_pct 4.80e9 4.92e9] 2.46914 1e-4 "rising"
    near [pair_budget::range_pct 4.92e9 4.80e9] -2.46914 1e-4 "falling"
}

check pair_budget_capacitance_per_side {
    # 0.2 pF more across the tank with the pairs on is 0.4 pF on each side.
    set on [tank_admittance 0.833e-9 1.2e-12 3e-3 4.9e9 6e-3]
    set off [tank_admittance 0.833e-9 1.0e-12 3e-3 4.9e9 0.0]
    near [pair_budget::pair_capacitance $on $off] 0.4e-12 0.002e-12 "per side"
}

check pair_budget_capacitance_without_resonance_fails {
    set on [tank_admittance 0.2e-9 1.2e-12 3e-3 4.9e9 6e-3]
    fails {pair_budget::pair_capacitance $on $on} "*never rises through zero*" "no resonance"
}

check pair_budget_plain_pairs {
    set netlist [join {
        ".subckt core a b c"
        "X1 a b c c sg13_lv_pmos w=1e-05 ng=2 l=0.25u pre_layout=0 rfmode=1"
        "X2 c b a a sg13_lv_pmos w=1e-05 ng=2 l=0.25u rfmode=1 pre_layout=0"
        "X3 a a c c sg13_lv_nmos w=1e-05 ng=2 l=0.13u rfmode=10"
        ".ends core"} "\n"]
    lassign [pair_budget::plain_pairs $netlist] plain count
    if {$count != 2} {error "changed $count devices, not 2"}
    if {[regexp {rfmode=1(\s|$)} $plain]} {error "rfmode=1 left: $plain"}
    if {![string match "*rfmode=10*" $plain]} {error "rfmode=10 was changed"}
    if {[llength [split $plain "\n"]] != 5} {error "line count changed"}
}

check pair_budget_plain_pairs_none_fails {
    fails {pair_budget::plain_pairs "X1 a b c c sg13_lv_pmos w=1e-05 l=0.25u"} "*no device with rfmode=1*" "no RF device"
}

check pair_budget_no_secondary {
    set text [pair_budget::no_secondary [pair_budget::read_text [file join $root spice transformer.spice]]]
    foreach pattern {{^K} {^Ls} {^Rs}} {
        if {[regexp -line -nocase $pattern $text]} {error "a line matching $pattern is left"}
    }
    foreach line {"Vshort_p src_p tail_feedback 0" "Vshort_n src_n tail_feedback 0"} {
        if {[string first $line $text] < 0} {error "no '$line'"}
    }
    foreach pattern {{^Ldp tank_p} {^Rdp } {^Ldn tank_n} {^Rdn }} {
        if {![regexp -line $pattern $text]} {error "the primary lost $pattern"}
    }
}

check pair_budget_no_secondary_missing_fails {
    set text "Ldp tank_p ldp 0.59n\nRdp ldp 0 1.82\nKp Ldp Lsn 0.7"
    fails {pair_budget::no_secondary $text} "*0 coils from src_p*" "no secondary"
}

check pair_budget_no_coupling {
    set text [pair_budget::no_coupling [pair_budget::read_text [file join $root spice transformer.spice]]]
    if {[regexp -line -nocase {^K} $text]} {error "a coupling is left"}
    foreach pattern {{^Lsp src_p } {^Rsp } {^Lsn src_n } {^Rsn } {^Ldp tank_p } {^Ldn tank_n }} {
        if {![regexp -line $pattern $text]} {error "lost $pattern"}
    }
}

check pair_budget_no_coupling_missing_fails {
    fails {pair_budget::no_coupling "Ldp tank_p ldp 0.59n\nLsp src_p lsp 0.26n"} "*no coupling*" "no K"
}

check pair_budget_join_sources {
    set netlist [join {
        ".subckt gm_direct tank_p tank_n direct_p direct_n"
        "X1 tank_p tank_n direct_p direct_p sg13_lv_pmos w=1e-05 l=0.13u rfmode=1"
        ".ends"
        ".subckt vco_core tank_p tank_n vdd"
        "X1 tank_p tank_n DIRECT_P vdd sg13_lv_pmos w=1e-05 l=0.13u rfmode=1"
        "X2 tank_n tank_p direct_n vdd sg13_lv_pmos w=1e-05 l=0.13u rfmode=1"
        "C1 direct_p direct_n 1e-13"
        ".ends vco_core"} "\n"]
    set lines [split [pair_budget::join_sources $netlist] "\n"]
    if {[llength $lines] != 9} {error "[llength $lines] lines, not 9"}
    if {[lindex $lines 7] ne "Vjoin_direct direct_p direct_n 0"} {error "line 8 is '[lindex $lines 7]'"}
    if {[lindex $lines 8] ne ".ends vco_core"} {error "the core's .ends moved"}
    if {[lsearch $lines Vjoin*] != 7} {error "joined more than once"}
}

check pair_budget_join_sources_missing_fails {
    set core ".subckt vco_core tank_p tank_n vdd\nX1 tank_p tank_n tail_direct vdd sg13_lv_pmos\n.ends"
    fails {pair_budget::join_sources $core} "*no net direct_p in the subcircuit vco_core*" "one tail net"
    set leaf ".subckt gm_direct direct_p direct_n\n.ends\n.subckt vco_core a b\n.ends"
    fails {pair_budget::join_sources $leaf} "*no net direct_p*" "nets only in another subcircuit"
    fails {pair_budget::join_sources ".subckt core a b\n.ends"} "*no subcircuit vco_core*" "no core"
    fails {pair_budget::join_sources ".subckt vco_core direct_p direct_n"} "*has no .ends*" "cut short"
}

check pair_budget_shares_sum {
    set shares [pair_budget::shares {design 2.57 no_secondary 2.30 plain 0.10 plain_no_secondary 0.04 no_lead 1.90}]
    near [dict get $shares share_capacitance_pct] 0.04 1e-9 "capacitances"
    near [dict get $shares share_delay_pct] 2.26 1e-9 "delay"
    near [dict get $shares share_transformer_pct] 0.27 1e-9 "transformer"
    near [dict get $shares share_transformer_plain_pct] 0.06 1e-9 "transformer on the plain model"
    near [dict get $shares share_delay_with_transformer_pct] 2.47 1e-9 "delay with the transformer"
    near [dict get $shares share_lead_pct] 0.67 1e-9 "lead"
}

check pair_budget_shares_skip_missing {
    set shares [pair_budget::shares {design 2.57 plain 0.10 plain_no_secondary 0.04}]
    if {[dict exists $shares share_delay_pct] || [dict exists $shares share_transformer_pct] || [dict exists $shares share_lead_pct]} {
        error "a share of a variant with no range: $shares"
    }
    near [dict get $shares share_delay_with_transformer_pct] 2.47 1e-9 "delay with the transformer"
}

# LOOP GAIN

check loop_gain_known_tank {
    # On: 1.2 pF, resonance 5.03 GHz; off: 0.9 pF. Loss 3 mS at 4.9 GHz,
    # pairs 6 mS, so the gain is 6 mS over the loss at the on resonance.
    set on [tank_admittance 0.833e-9 1.2e-12 3e-3 4.9e9 6e-3]
    set off [tank_admittance 0.833e-9 0.9e-12 3e-3 4.9e9 0.0]
    set figures [loop_gain::figures $on $off]
    set f0 [resonance_of 0.833e-9 1.2e-12]
    set loss [expr {3e-3 * (4.9e9 / $f0) ** 2}]
    near [dict get $figures frequency] $f0 [expr {1e-4 * $f0}] "resonance"
    near [dict get $figures g_loss] $loss [expr {1e-3 * $loss}] "loss at the on resonance"
    near [dict get $figures gain] [expr {6e-3 / $loss}] 0.005 "gain"
}

check loop_gain_lossy_pairs {
    # Pairs that add loss rather than cancel it give a gain below zero.
    set on [tank_admittance 0.833e-9 1.2e-12 3e-3 4.9e9 -1e-3]
    set off [tank_admittance 0.833e-9 0.9e-12 3e-3 4.9e9 0.0]
    set figures [loop_gain::figures $on $off]
    if {[dict get $figures gain] >= 0.0} {error "gain [dict get $figures gain], expected below zero"}
}

check loop_gain_worst_point_either_order {
    foreach order {{0.4 2.1 0.9 1.7} {0.4 1.7 0.9 2.1}} {
        set points [dict create]
        foreach {vtune gain} $order {
            dict set points $vtune [dict create frequency 4.9e9 g_net [expr {3e-3 * (1.0 - $gain)}] g_loss 3e-3 gain $gain \
                crossings 1 modes 1]
        }
        set figures [loop_gain::summary $points]
        near [dict get $figures loop_gain_min] 1.7 1e-9 "least of $order"
        near [dict get $figures g_pairs_0p4_ms] [expr {3.0 * [lindex $order 1]}] 1e-9 "pairs at 0.4 V"
    }
}

check loop_gain_no_resonance_fails {
    set on [tank_admittance 0.2e-9 1.2e-12 3e-3 4.9e9 6e-3]
    set off [tank_admittance 0.2e-9 0.9e-12 3e-3 4.9e9 0.0]
    fails {loop_gain::figures $on $off} "*never rises through zero*" "resonance above the sweep"
}

check loop_gain_on_without_off_resonance_fails {
    set on [tank_admittance 0.833e-9 1.2e-12 3e-3 4.9e9 6e-3]
    set off [tank_admittance 0.2e-9 0.9e-12 3e-3 4.9e9 0.0]
    fails {loop_gain::figures $on $off} "*pairs off never rises through zero*" "passive tank above the sweep"
}

# MODE COUNT
# Hand-written tables on a 0.5 GHz grid. The passive tank resonates at 4.95 GHz
# with 3 mS of loss. With the pairs on, the tank's resonance lies at 4.8 GHz
# with -3 mS, and a second rising crossing, where there is one, at 6.75 GHz or
# at 3.75 GHz. The wide sweep runs from 3 to 8 GHz, with negative crossings at
# 3.25 and 7.75 GHz outside the counted band.
proc mode_case {name} {
    global root
    return [waveform::read_table [file join $root tests cases loop_gain_$name.dat]]
}

# Checks the figures of one case against the expected ones, by name, the
# frequency within 1 kHz and the rest within 1e-9.
proc expect_figures {name expected} {
    set figures [loop_gain::figures [mode_case $name] [mode_case off]]
    dict for {key value} $expected {
        near [dict get $figures $key] $value [expr {$key eq "frequency" ? 1e3 : 1e-9}] $key
    }
    return $figures
}

check loop_gain_one_mode {
    expect_figures one_mode {frequency 4.8e9 gain 2.0 crossings 1 modes 1}
}

check loop_gain_two_crossings_one_negative {
    expect_figures two_modes_one_negative {frequency 4.8e9 gain 2.0 crossings 2 modes 1}
}

check loop_gain_two_modes_both_negative {
    # The lower crossing (3.75 GHz, -5 mS) comes first but is not the tank's.
    expect_figures two_modes_both_negative {frequency 4.8e9 gain 2.0 modes 2}
}

check loop_gain_spurious_mode_alone {
    # The tank's resonance keeps +1 mS and only the second crossing (-2 mS)
    # is negative: one mode, but a loop gain under one.
    expect_figures spurious_mode [list frequency 4.8e9 gain [expr {1.0 - 1.0 / 3.0}] modes 1]
}

check loop_gain_pairs_off_no_mode {
    near [loop_gain::mode_count [mode_case off]] 0 0 "modes with the pairs off"
    near [llength [loop_gain::band_crossings [mode_case off]]] 1 0 "crossings with the pairs off"
}

check loop_gain_modes_outside_band_ignored {
    expect_figures wide_sweep {frequency 4.8e9 gain 2.0 crossings 1 modes 1}
    near [llength [loop_gain::crossings [mode_case wide_sweep]]] 3 0 "crossings in the whole sweep"
}

check loop_gain_sweep_short_of_band_fails {
    foreach {first last} {1 end  0 end-1} {
        set table [dict create]
        dict for {name values} [mode_case one_mode] {
            dict set table $name [lrange $values $first $last]
        }
        fails {loop_gain::mode_count $table} "*does not cover the mode count's 3.5 to 7.5 GHz*" "rows $first to $last"
    }
}

check loop_gain_passive_tank_twice_fails {
    fails {loop_gain::figures [mode_case one_mode] [mode_case two_modes_one_negative]} \
        "*pairs off rises through zero 2 times*" "passive tank with two resonances"
}

check loop_gain_mode_count_furthest_from_one {
    foreach {first second expected} {1 1 1  1 2 2  2 1 2  0 1 0  1 0 0  0 2 2  2 0 2  3 0 3} {
        set points [dict create]
        foreach vtune {0.4 0.9} modes [list $first $second] {
            dict set points $vtune [dict create frequency 4.9e9 g_net -3e-3 g_loss 3e-3 gain 2.0 \
                crossings $modes modes $modes]
        }
        set figures [loop_gain::summary $points]
        near [dict get $figures mode_count] $expected 0 "modes $first and $second"
        near [dict get $figures mode_count_0p9] $second 0 "modes at 0.9 V"
    }
}

# The whole script on a run folder: vtune 0.4 V with one mode, 0.9 V with two.
proc mode_folder {on_04 on_09} {
    global root
    close [file tempfile path]
    file delete $path
    set folder [file join [file dirname $path] loop_gain_modes_[pid]]
    file delete -force $folder
    file mkdir $folder
    foreach {vtune name} [list 0.4 $on_04 0.9 $on_09] {
        file copy [file join $root tests cases loop_gain_$name.dat] [file join $folder loop_gain_${vtune}_1.dat]
        file copy [file join $root tests cases loop_gain_off.dat] [file join $folder loop_gain_${vtune}_0.dat]
    }
    return $folder
}

proc run_loop_gain {folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $root meas loop_gain.tcl] 0.4 0.9 2>@1} output]
    unset env(SIGNOFF_DIR)
    file delete -force $folder
    return [list $status $output]
}

check loop_gain_script_prints_mode_count {
    lassign [run_loop_gain [mode_folder one_mode two_modes_both_negative]] status output
    if {$status} {error "script failed: $output"}
    foreach line {"mode_count = 2" "mode_count_0p4 = 1" "mode_count_0p9 = 2" "crossings_0p9 = 2" "loop_gain_min = 2" "f_res_0p9_ghz = 4.8"} {
        if {[string first $line $output] < 0} {error "no '$line' in: $output"}
    }
}

check loop_gain_script_garbled_run_fails {
    lassign [run_loop_gain [mode_folder one_mode garbled]] status output
    if {!$status} {error "no failure on a garbled table: $output"}
    if {![string match "*where a number belongs*" $output]} {error "wrong message: $output"}
    if {[string match "*mode_count*" $output]} {error "figures printed from a garbled run: $output"}
}

check loop_gain_no_loss_fails {
    set on [tank_admittance 0.833e-9 1.2e-12 3e-3 4.9e9 6e-3]
    set off [tank_admittance 0.833e-9 0.9e-12 3e-3 4.9e9 1.0]
    fails {loop_gain::figures $on $off} "*not a loss*" "off tank with gain"
}

check loop_gain_garbled_table_fails {
    fails {loop_gain::figures [waveform::read_table [file join $root tests cases loop_gain_garbled.dat]] {}} "*where a number belongs*" "garbled"
}

check loop_gain_missing_table_fails {
    fails {waveform::read_table [file join $root tests cases no_such_loop_gain.dat]} "*cannot read*" "missing"
}

# REDUCE RC

proc reduce_rc {input} {
    return [netlist_script reduce_rc $input]
}

proc resistance {text first second} {
    foreach line [split $text \n] {
        if {[regexp {^Rr\d+ (\S+) (\S+) (\S+)$} $line -> a b value]} {
            if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
                return $value
            }
        }
    }
    error "no resistor between $first and $second"
}

check reduce_rc_known_answer {
    lassign [reduce_rc [file join $root tests cases reduce_rc_case.spice]] printed text
    foreach {name value} {finger_groups 1 mos_devices 1 resistors_in 8 resistors_out 4 series_folded 1} {
        if {![regexp "$name = $value\n" "$printed\n"]} {error "expected $name = $value in '$printed'"}
    }
    # the fingers' own paths end up in parallel, and the bare node between two resistors is folded
    near [resistance $text a a__t0] 5.0 1e-9 "drain paths"
    near [resistance $text b__n1 b__t0] 1.0 1e-9 "source paths"
    near [resistance $text b__n1 b] 2.0 1e-9 "series pair"
    near [resistance $text g g__t0] 2.0 1e-9 "gate paths"
    if {![regexp {X0 a__t0 g__t0 b__t0 vdd sg13_lv_pmos w=8e-06 } $text]} {error "no merged device in '$text'"}
    if {[regexp {b__n2} $text]} {error "folded node still listed"}
}

check reduce_rc_missing_file_fails {
    fails {reduce_rc [file join $root tests cases no_such_netlist.spice]} "*No such file*" "missing netlist"
}

# MERGE FINGERS

# Runs a netlist script of layout/ on a case and returns what it printed and wrote.
proc netlist_script {script input} {
    global root
    set output [file join $root build tests $script.spice]
    file mkdir [file dirname $output]
    set printed [exec [rule_python] [file join $root layout $script.py] $input $output]
    set handle [open $output r]
    set text [read $handle]
    close $handle
    return [list $printed $text]
}

proc merge_fingers {input} {
    return [netlist_script merge_fingers $input]
}

check merge_fingers_known_answer {
    lassign [merge_fingers [file join $root tests cases merge_fingers_case.spice]] printed text
    if {$printed ne "mos_devices = 3"} {error "printed '$printed'"}
    # X0, X1 (drain and source swapped) and X2 are one device; X3 has another gate, X4 another length
    if {![regexp {X0 a g b vdd sg13_lv_pmos w=([^ ]+) ad=([^ ]+) as=([^ ]+) pd=([^ ]+) ps=([^ ]+) ng=3 } $text -> w ad as pd ps]} {
        error "no merged X0 in '$text'"
    }
    near $w 12e-6 1e-12 "width"
    near $ad 9e-12 1e-18 "drain area, X1's source counted on the drain"
    near $as 11e-12 1e-18 "source area"
    near $pd 12e-6 1e-12 "drain perimeter"
    near $ps 14e-6 1e-12 "source perimeter, X1's drain counted on the source"
    foreach name {X3 X4 Cw0} {
        if {![regexp "\n$name " $text]} {error "$name missing"}
    }
    if {[regexp "\nX1 |\nX2 " $text]} {error "merged fingers still listed"}
}

check merge_fingers_missing_file_fails {
    fails {merge_fingers [file join $root tests cases no_such_netlist.spice]} "*No such file*" "missing netlist"
}

check merge_fingers_device_without_length_fails {
    fails {merge_fingers [file join $root tests cases merge_fingers_no_length.spice]} "*device without*" "no length"
}

check merge_fingers_rf_known_answer {
    lassign [merge_fingers [file join $root tests cases merge_fingers_rf.spice]] printed text
    if {$printed ne "mos_devices = 2"} {error "printed '$printed'"}
    # X0, X1 (drain and source swapped) and X2 (two fingers) are RF; X3 and X4 are plain fingers on the same nets
    if {![regexp {\nX0 tank_p tank_n src tail sg13_lv_pmos w=([^ ]+) ad=([^ ]+) as=([^ ]+) pd=[^ ]+ ps=[^ ]+ ng=4 l=0.25u pre_layout=0 rfmode=1\n} $text -> w ad as]} {
        error "no merged RF device X0 with ng=4 and rfmode=1 in '$text'"
    }
    near $w 20e-6 1e-12 "RF width"
    near $ad 6e-12 1e-18 "RF drain area, X1's source counted on the drain"
    near $as 7e-12 1e-18 "RF source area"
    if {![regexp {\nX3 tank_p tank_n src tail sg13_lv_pmos w=([^ ]+) .* ng=2 l=0.25u pre_layout=0\n} $text -> w]} {
        error "no merged plain device X3 with ng=2 and without rfmode in '$text'"
    }
    near $w 10e-6 1e-12 "plain width"
    if {[regexp "\nX1 |\nX2 |\nX4 " $text]} {error "merged fingers still listed"}
}

# RULE CHECK

set rule_cases [file join $root build rule_cases]
set rule_names {
    lu_b_violations
    wide_space_metal1 wide_space_metal2 wide_space_metal3 wide_space_metal4 wide_space_metal5
    wide10_space_metal1 wide10_space_metal2 wide10_space_metal3 wide10_space_metal4 wide10_space_metal5
    wide_space_topmetal2
}

proc rule_python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set python $env(PYTHON_EXE)
    } else {
        set python /opt/eda/bin/python3
    }
    if {![file executable $python]} {error "no Python interpreter at $python"}
    return $python
}

# Runs the checker and returns its exit status, counts, other lines and message.
# KLayout prints its reader warnings on stdout, so a refused file may leave
# lines there that are not counts.
proc rule_check {gds args} {
    global root rule_cases
    set script [file join $root layout rule_check.py]
    set errors [file join $rule_cases stderr.txt]
    set status 0
    if {[catch {exec [rule_python] $script $gds {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "checker did not run: $output"}
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel

    set counts [dict create]
    set unparsed {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (\d+)$} $line -> name count]} {
            dict set counts $name $count
        } elseif {$line ne ""} {
            lappend unparsed $line
        }
    }
    return [dict create status $status counts $counts unparsed $unparsed message $message]
}

# Every count must be exactly as listed, and zero where not listed.
proc rule_case {case expected args} {
    global rule_cases rule_names
    set result [rule_check [file join $rule_cases $case.gds] {*}$args]
    set status [dict get $result status]
    if {$status > 1} {error "checker failed: [dict get $result message]"}
    if {[llength [dict get $result unparsed]] > 0} {error "unparsed line '[lindex [dict get $result unparsed] 0]'"}

    set counts [dict get $result counts]
    if {[lsort [dict keys $counts]] ne [lsort $rule_names]} {error "counts printed: [dict keys $counts]"}
    set total 0
    foreach name $rule_names {
        set want [expr {[dict exists $expected $name] ? [dict get $expected $name] : 0}]
        if {[dict get $counts $name] != $want} {error "$name = [dict get $counts $name], expected $want"}
        incr total $want
    }
    if {$status != ($total > 0)} {error "exit status $status with $total violations"}
}

proc rule_refused {path pattern args} {
    set result [rule_check $path {*}$args]
    if {[dict get $result status] != 2} {error "exit status [dict get $result status], expected 2"}
    if {[dict size [dict get $result counts]] > 0} {error "counts printed for a refused file"}
    if {![string match $pattern [dict get $result message]]} {error "wrong message '[dict get $result message]'"}
}

check rule_cases_written {
    file delete -force $rule_cases
    exec [rule_python] [file join $root tests cases rule_cases.py] $rule_cases
    if {![file exists [file join $rule_cases garbled.gds]]} {error "the generator stopped short"}
}

# LU.B
check rule_lu_b_tie_19um {rule_case lu_b_tie_19um {} rule_case}
check rule_lu_b_tie_20um {rule_case lu_b_tie_20um {} rule_case}
check rule_lu_b_tie_21um {rule_case lu_b_tie_21um {lu_b_violations 1} rule_case}
# The far corners are 18.4 and 21.2 um from the tie's corner, but within 20 um along x and y.
check rule_lu_b_diagonal_18p4um {rule_case lu_b_diagonal_18p4um {} rule_case}
check rule_lu_b_diagonal_21p2um {rule_case lu_b_diagonal_21p2um {lu_b_violations 1} rule_case}
check rule_lu_b_no_tie {rule_case lu_b_no_tie {lu_b_violations 2} rule_case}
check rule_lu_b_tie_in_nwell_not_counted {rule_case lu_b_tie_in_nwell {lu_b_violations 1} rule_case}
check rule_lu_b_nplus_in_nwell_ignored {rule_case lu_b_nplus_in_nwell {} rule_case}

# METAL1 AND METAL2 TO 5
check rule_metal1_wide_0p21 {rule_case metal1_wide_0p21 {wide_space_metal1 1} rule_case}
check rule_metal1_wide_0p23 {rule_case metal1_wide_0p23 {} rule_case}
check rule_metal1_width_0p30_not_wide {rule_case metal1_narrow_0p21 {} rule_case}
check rule_metal1_wide_beside_narrow {rule_case metal1_wide_narrow_0p21 {wide_space_metal1 1} rule_case}
check rule_metal2_wide_0p23_placed {rule_case metal2_wide_0p23 {wide_space_metal2 1} rule_case}
check rule_metal2_wide_0p23_sole_top {rule_case metal2_wide_0p23 {wide_space_metal2 1}}
check rule_metal2_wide_0p25 {rule_case metal2_wide_0p25 {} rule_case}
check rule_metal2_run_0p9 {rule_case metal2_run_0p9 {} rule_case}
check rule_metal2_run_1p0 {rule_case metal2_run_1p0 {} rule_case}
check rule_metal2_width_0p39_not_wide {rule_case metal2_narrow_0p21 {} rule_case}
check rule_metal3_to_5_wide_0p23 {
    rule_case metal345_wide_0p23 {wide_space_metal3 1 wide_space_metal4 1 wide_space_metal5 1} rule_case
}

# LINES WIDER THAN 10 UM
check rule_metal1_wide10_0p59 {rule_case metal1_wide10_0p59 {wide10_space_metal1 1} rule_case}
check rule_metal1_wide10_0p61 {rule_case metal1_wide10_0p61 {} rule_case}
check rule_metal1_wide10_run_5um {rule_case metal1_wide10_run_5um {} rule_case}
check rule_metal1_width_8um {rule_case metal1_width_8um_0p59 {} rule_case}
check rule_metal3_wide10_0p59 {rule_case metal3_wide10_0p59 {wide10_space_metal3 1} rule_case}

# TOPMETAL2
check rule_topmetal2_4p9 {rule_case topmetal2_4p9 {wide_space_topmetal2 1} rule_case}
check rule_topmetal2_5p1 {rule_case topmetal2_5p1 {} rule_case}
check rule_topmetal2_inside_ind {rule_case topmetal2_4p9_in_ind {} rule_case}

# REFUSED INPUTS
check rule_missing_gds {rule_refused [file join $rule_cases missing.gds] "*no such file*" rule_case}
check rule_garbled_gds {rule_refused [file join $rule_cases garbled.gds] "*cannot read*" rule_case}
check rule_no_such_top_cell {rule_refused [file join $rule_cases metal2_wide_0p23.gds] "*has no cell no_such_cell*" no_such_cell}
check rule_empty_cell {rule_refused [file join $rule_cases empty_cell.gds] "*holds no shapes*" rule_case}
check rule_no_checked_layers {rule_refused [file join $rule_cases no_checked_layers.gds] "*has no shapes on*" rule_case}

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# BENCH OUTPUT
# A bench prints FAIL lines and one line with its figure. Any other line is an
# error, and so is a figure that disagrees with the number of FAIL lines.
proc logic::parse {text figure} {
    set value {}
    set fail_lines 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^FAIL \S+: \S} $line]} {
            incr fail_lines
        } elseif {[regexp "^$figure = (\[0-9\]+)\$" $line -> number]} {
            if {$value ne {}} {
                error "logic: $figure printed twice"
            }
            set value [scan $number %d]
        } else {
            error "logic: unparsed line '$line'"
        }
    }
    if {$value eq {}} {
        error "logic: no line '$figure = N'"
    }
    if {$value != $fail_lines} {
        error "logic: $figure = $value against $fail_lines FAIL lines"
    }
    return $value
}

# COMPILE AND RUN
proc logic::simulate {work name sources plusargs} {
    variable root
    set image [file join $work $name.vvp]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        error "logic: $name does not compile: $message"
    }
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        error "logic: $name did not finish: $output"
    }
    return $output
}

proc logic::figures {params work} {
    if {![file readable $params]} {
        error "logic: cannot read the model parameters $params"
    }
    # The model reads the path with %s into 256 characters.
    set params [file normalize $params]
    if {[string length $params] > 255 || [regexp {\s} $params]} {
        error "logic: the model cannot take the path $params"
    }
    file mkdir $work
    set bench [simulate $work band_select_tb \
        {rtl/band_select.sv model/vco_model.sv tests/logic/band_select_tb.sv} [list +vco_params=$params]]
    set reset [simulate $work reset_tb {rtl/band_select.sv tests/logic/reset_tb.sv} {}]
    return [dict create failures [parse $bench failures] unknown_outputs [parse $reset unknown_outputs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: logic.tcl \[PARAMS\]"
        exit 2
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $logic::root build logic]
    }
    # Without a parameter file the model is fitted here, from the simulations
    # of the corner that the environment names.
    if {[catch {
        if {[llength $argv] == 1} {
            set params [lindex $argv 0]
        } else {
            source [file join $logic::root model fit.tcl]
            set params [file join $work vco_params.txt]
            fit::write_parameters [dict get [fit::at_corner $work 0] parameters] $params
        }
        logic::figures $params $work
    } figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

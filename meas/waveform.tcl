# Reading ngspice wrdata tables and timing their zero crossings.

namespace eval waveform {}

# READ A TABLE
# A wrdata file written with wr_singlescale and wr_vecnames: one header line of
# names, then rows of numbers. Returns a dict of column name -> list.
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "waveform: $path line [expr {$row + 1}] has [llength $values] fields, not [llength $names]"
        }
        foreach name $names value $values {
            # Tcl reads nan and inf as doubles, and neither belongs in a table.
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "waveform: $path line [expr {$row + 1}] has '$value' where a number belongs"
            }
            dict lappend columns $name $value
        }
        incr row
    }
    return $columns
}

# A relative path given to a measurement script names a file in the bench's
# run folder when signoff runs it.
proc waveform::run_paths {paths} {
    global env
    lmap path $paths {
        expr {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative" ? [file join $env(SIGNOFF_DIR) $path] : $path}
    }
}

proc waveform::column {columns name} {
    if {![dict exists $columns $name]} {
        error "waveform: no column '$name' (have [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# RISING ZERO CROSSINGS
# Times at which the signal crosses zero going up, found by linear
# interpolation between the two samples either side, inside [from, to].
proc waveform::rising_crossings {times values from to} {
    set crossings {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time >= $from && $previous_time <= $to} {
            if {$previous_value < 0.0 && $value >= 0.0} {
                set crossing [expr {$previous_time + ($time - $previous_time) * (-$previous_value) / ($value - $previous_value)}]
                if {$crossing >= $from && $crossing <= $to} {
                    lappend crossings $crossing
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

# FREQUENCY OVER WHOLE CYCLES
# Cycles between the first and last rising crossing in the window. Fails
# below the least number of cycles, since fewer would not resolve a trim step.
proc waveform::frequency {times values from to {least_cycles 50}} {
    set crossings [rising_crossings $times $values $from $to]
    set cycles [expr {[llength $crossings] - 1}]
    if {$cycles < $least_cycles} {
        error "waveform: $cycles cycles between [format %.3g $from] and [format %.3g $to] s, fewer than $least_cycles"
    }
    return [expr {$cycles / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# PEAK TO PEAK
proc waveform::peak_to_peak {times values from to} {
    set highest {}
    set lowest {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$highest eq {} || $value > $highest} {set highest $value}
        if {$lowest eq {} || $value < $lowest} {set lowest $value}
    }
    if {$highest eq {}} {
        error "waveform: no samples between [format %.3g $from] and [format %.3g $to] s"
    }
    return [expr {$highest - $lowest}]
}

proc waveform::mean {times values from to} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set sum [expr {$sum + $value}]
        incr count
    }
    if {$count == 0} {
        error "waveform: no samples between [format %.3g $from] and [format %.3g $to] s"
    }
    return [expr {$sum / $count}]
}

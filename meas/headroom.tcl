# Saturation margins of the bias devices and peak voltages of the pairs and bank switches.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval headroom {
    variable least_current_a 1e-6
    variable aim_v 0.05
    variable rating_v 1.6
}

# READ
# Rows of whitespace-separated fields, the first a name and the rest numbers;
# lines starting with * are headers.
proc headroom::read_rows {path fields} {
    if {![file readable $path]} {
        error "headroom: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $fields} {
            error "headroom: $path line $number has [llength $values] fields, not $fields"
        }
        foreach value [lrange $values 1 end] {
            if {![string is double -strict $value]} {
                error "headroom: $path line $number has '$value' where a number belongs"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "headroom: $path holds no rows"
    }
    return $rows
}

# n.xdut.xcore.xtail.xm14.nsg13_lv_pmos -> tail_source/M14
proc headroom::device_name {path} {
    set blocks {xcore.xtail tail_source xv2i.xpair v2i_pair xv2i.xsink v2i_sink xbuffer out_buffer}
    if {![regexp {^n\.xdut\.(.+)\.x(m\w+)\.nsg13_lv_[np]mos$} $path -> block device]} {
        error "headroom: '$path' is not a device of the macro"
    }
    if {![dict exists $blocks $block]} {
        error "headroom: '$path' lies in no known block"
    }
    return "[dict get $blocks $block]/[string toupper $device]"
}

# MARGINS
# Rows of headroom.txt: path, vtune, mean margin, least margin, mean Vdsat and
# mean drain current. A device under 1 uA is off and is left out of the least.
# So is a tail-source mirror unit whose cascode is off (a trim unit whose bit
# is clear): in oscillation it still passes a few uA of its cascode's leakage.
# The mirror unit's cascode is the next device: M1 to M20 in odd-even pairs,
# and the direct mirror's n half, M34 to M41, in even-odd pairs.
# Returns every row as a dict, and the least of those that count.
proc headroom::margins {rows} {
    variable least_current_a
    set entries {}
    set off_devices {}
    foreach row $rows {
        lassign $row path vtune margin instant vdsat current
        set device [device_name $path]
        set off [expr {abs($current) < $least_current_a}]
        if {$off} {
            lappend off_devices "$device $vtune"
        }
        lappend entries [dict create device $device vtune $vtune margin $margin \
            instant $instant vdsat $vdsat current [expr {abs($current)}] off $off]
    }

    set least {}
    set counted {}
    foreach entry $entries {
        if {[regexp {^tail_source/M(\d+)$} [dict get $entry device] -> number]
            && [headroom::has_cascode $number]
            && "tail_source/M[expr {$number + 1}] [dict get $entry vtune]" in $off_devices} {
            dict set entry off 1
        }
        if {![dict get $entry off]
            && ($least eq {} || [dict get $entry margin] < [dict get $least margin])} {
            set least $entry
        }
        lappend counted $entry
    }
    if {$least eq {}} {
        error "headroom: every device is off"
    }
    return [list $counted $least]
}

# Tail-source mirror units, each with its cascode numbered one above it.
proc headroom::has_cascode {number} {
    expr {($number % 2 == 1 && $number < 20) || ($number % 2 == 0 && $number >= 34 && $number <= 40)}
}

# PEAK VOLTAGES
# Rows of peaks.txt: name, vtune, peak. Only the pairs and the bank switches
# are held to the rating here.
proc headroom::rating_peak {rows} {
    set peak {}
    foreach row $rows {
        lassign $row name vtune value
        if {![regexp {^(feedback_m|direct_m|switch_bit)} $name]} continue
        if {$peak eq {} || $value > [dict get $peak value]} {
            set peak [dict create name $name vtune $vtune value $value]
        }
    }
    if {$peak eq {}} {
        error "headroom: no pair or bank-switch voltage"
    }
    return $peak
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: headroom.tcl MARGINS PEAKS"
        exit 2
    }
    set paths [waveform::run_paths $argv]
    lassign $paths margin_path peak_path
    lassign [headroom::margins [headroom::read_rows $margin_path 6]] entries least
    set peak [headroom::rating_peak [headroom::read_rows $peak_path 3]]

    # TABLE
    puts [format "%-18s %6s %10s %10s %10s %10s" device vtune margin_mv least_mv vdsat_mv ids_ua]
    set under 0
    foreach entry $entries {
        dict with entry {
            if {$off} {
                puts [format "%-18s %6.3f %10s" $device $vtune off]
                continue
            }
            set flag [expr {$margin < $headroom::aim_v ? "  under 50 mV" : ""}]
            if {$margin < $headroom::aim_v} {incr under}
            puts [format "%-18s %6.3f %10.1f %10.1f %10.1f %10.1f%s" $device $vtune \
                [expr {$margin * 1e3}] [expr {$instant * 1e3}] [expr {$vdsat * 1e3}] [expr {$current * 1e6}] $flag]
        }
    }

    # FIGURES
    set instant_least [lindex [lsort -real [lmap entry $entries {
        if {[dict get $entry off]} continue
        dict get $entry instant
    }]] 0]
    puts [format "headroom_min_mv = %.1f" [expr {[dict get $least margin] * 1e3}]]
    puts [format "headroom_min_at: %s, vtune %.2f V" [dict get $least device] [dict get $least vtune]]
    puts [format "headroom_instant_min_mv = %.1f" [expr {$instant_least * 1e3}]]
    puts "headroom_under_50mv = $under"
    puts [format "rating_peak_v = %.3f" [dict get $peak value]]
    puts [format "rating_peak_at: %s, vtune %.2f V, against %.1f V in the model cards" \
        [dict get $peak name] [dict get $peak vtune] $headroom::rating_v]
    puts [format "rating_margin_mv = %.0f" [expr {($headroom::rating_v - [dict get $peak value]) * 1e3}]]
}

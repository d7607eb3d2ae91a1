# Whether a band chosen at one temperature still reaches its channel at the other, from two model runs.

source [file join [file dirname [file dirname [file normalize [info script]]]] model fit.tcl]

namespace eval band_lock {}

proc band_lock::read_parameters {path} {
    if {![file readable $path]} {
        error "band_lock: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set parameters [dict create c_bit_f {} fine {}]
    set level {}
    foreach line $lines {
        if {![regexp {^(\w+) (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "band_lock: unreadable line '$line' in $path"
        }
        switch -- $name {
            ld_h - c_fixed_f {dict set parameters $name $value}
            c_bit_f {dict lappend parameters c_bit_f $value}
            fine_v {set level $value}
            fine_c {dict lappend parameters fine $level $value}
            amp_v - amp_vpp {}
            default {error "band_lock: unknown parameter $name in $path"}
        }
    }
    foreach name {ld_h c_fixed_f} {
        if {![dict exists $parameters $name]} {
            error "band_lock: no $name in $path"
        }
    }
    if {[llength [dict get $parameters c_bit_f]] != 4 || [llength [dict get $parameters fine]] < 4} {
        error "band_lock: $path lacks the bits or the fine curve"
    }
    return $parameters
}

# The model's frequency at a code, at the ends of the fine curve's table.
proc band_lock::reach {parameters code} {
    set bank [fit::bank_sum [dict get $parameters c_bit_f] $code]
    set fine [dict get $parameters fine]
    set frequencies {}
    foreach shift [list [lindex $fine 1] [lindex $fine end]] {
        lappend frequencies [fit::frequency [dict get $parameters ld_h] \
            [expr {[dict get $parameters c_fixed_f] + $bank + $shift}]]
    }
    return [lsort -real $frequencies]
}

# The chosen codes, from a model run's channel lines.
proc band_lock::read_choices {path} {
    if {![file readable $path]} {
        error "band_lock: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set choices {}
    foreach {-> channel code} [regexp -all -inline -line {^channel (\S+) MHz\s+code\s+(\d+)} $text] {
        lappend choices [expr {$channel * 1e6}] $code
    }
    if {[llength $choices] == 0} {
        error "band_lock: no channel lines in $path"
    }
    return $choices
}

# Least margin over the channels: how far inside the other temperature's reach
# each channel stays, in % of the channel; negative where it falls outside.
proc band_lock::margins {choices parameters} {
    set rows {}
    set worst {}
    foreach {channel code} $choices {
        lassign [reach $parameters $code] low high
        set margin [expr {100.0 * min($channel - $low, $high - $channel) / $channel}]
        lappend rows [list $channel $code $low $high $margin]
        if {$worst eq {} || $margin < $worst} {
            set worst $margin
        }
    }
    return [dict create rows $rows worst_pct $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: band_lock.tcl CHOSEN_RUN_DIR OTHER_RUN_DIR"
        exit 2
    }
    lassign $argv chosen other
    if {[catch {
        set result [band_lock::margins [band_lock::read_choices [file join $chosen command.log]] \
            [band_lock::read_parameters [file join $other vco_params.txt]]]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach row [dict get $result rows] {
        lassign $row channel code low high margin
        puts [format "channel %.1f MHz  code %2d  reach %.4f to %.4f GHz  margin %.2f %%" \
            [expr {$channel / 1e6}] $code [expr {$low / 1e9}] [expr {$high / 1e9}] $margin]
    }
    puts [format "worst_margin_pct = %.4g" [dict get $result worst_pct]]
}

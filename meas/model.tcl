# The model bench: the fit at this corner, the model against the transistor runs, and the band search on the model.

source [file join [file dirname [file dirname [file normalize [info script]]]] model fit.tcl]
source [file join [file dirname [file normalize [info script]]] logic.tcl]

namespace eval model {
    variable channels 18
    variable first_hz 4.800e9
    variable last_hz 4.967e9
}

# SEARCH BENCH OUTPUT
# Every line must be one the bench prints; anything else is an error.
proc model::read_search {text} {
    set codes [dict create]
    set channels {}
    set done 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^code (\d+) freq_hz (\S+) amp_vpp (\S+)$} $line -> code frequency swing]
                && [fit::is_number $frequency]} {
            dict set codes $code $frequency
        } elseif {[regexp {^channel (\S+) target (\d+) code (\d+) freq_hz (\S+)$} $line -> channel target code frequency]
                && [fit::is_number $channel] && [fit::is_number $frequency]} {
            lappend channels [dict create channel $channel target $target code $code frequency $frequency]
        } elseif {$line eq "search_tb done"} {
            set done 1
        } elseif {[regexp {\$finish called} $line]} {
        } else {
            error "model: unexpected line from the search bench: '$line'"
        }
    }
    if {!$done} {
        error "model: the search bench did not finish"
    }
    if {[dict size $codes] != 16} {
        error "model: the search bench gave [dict size $codes] codes, not 16"
    }
    if {[llength $channels] == 0} {
        error "model: the search bench gave no channel"
    }
    return [dict create codes $codes channels $channels]
}

# FIGURES
# transistor: code -> large-signal frequency at mid-control. The model error is
# the worst over those codes, and the search error the worst over the channels.
proc model::figures {transistor search} {
    set codes [dict get $search codes]
    set per_code [dict create]
    set worst 0.0
    dict for {code measured} $transistor {
        if {![dict exists $codes $code]} {
            error "model: no model frequency for code $code"
        }
        set error [expr {100.0 * abs([dict get $codes $code] - $measured) / $measured}]
        dict set per_code $code $error
        if {$error > $worst} {
            set worst $error
        }
    }
    set search_worst 0.0
    foreach channel [dict get $search channels] {
        set error [expr {100.0 * abs([dict get $channel frequency] - [dict get $channel channel]) / [dict get $channel channel]}]
        if {$error > $search_worst} {
            set search_worst $error
        }
    }
    return [dict create per_code $per_code error_pct $worst search_error_pct $search_worst]
}

proc model::search {dir parameters} {
    variable channels
    variable first_hz
    variable last_hz
    set text [logic::simulate $dir search_tb {model/vco_model.sv rtl/band_select.sv model/search_tb.sv} \
        [list +vco_params=$parameters +channels=$channels +first_hz=$first_hz +last_hz=$last_hz]]
    return [read_search $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $fit::root build model]}]
    if {[catch {
        set fitted [fit::at_corner $dir 1]
        set parameters [file join $dir vco_params.txt]
        fit::write_parameters [dict get $fitted parameters] $parameters
        set transistor [dict create]
        foreach code $fit::check_codes {
            dict set transistor $code [dict get $fitted large [list $code $fit::mid] frequency]
        }
        set search [model::search $dir $parameters]
        set figures [model::figures $transistor $search]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach code $fit::check_codes {
        set used [expr {[lsearch -exact $fit::fit_codes $code] >= 0 ? "fit" : "check only"}]
        puts [format "code %2d  transistor %.5f GHz  model %.5f GHz  (%s)" $code \
            [expr {[dict get $transistor $code] / 1e9}] [expr {[dict get $search codes $code] / 1e9}] $used]
    }
    foreach level $fit::fine_levels {
        set run [dict get $fitted large [list 8 $level]]
        puts [format "fine %.3f V  transistor %.5f GHz  swing %.1f mVpp" $level \
            [expr {[dict get $run frequency] / 1e9}] [expr {1000.0 * [dict get $run swing]}]]
    }
    dict for {code frequency} [dict get $search codes] {
        puts [format "model code %2d  %.5f GHz" $code [expr {$frequency / 1e9}]]
    }
    foreach channel [dict get $search channels] {
        puts [format "channel %.1f MHz  code %2d  model %.5f GHz" [expr {[dict get $channel channel] / 1e6}] \
            [dict get $channel code] [expr {[dict get $channel frequency] / 1e9}]]
    }
    puts [format "bank_scale = %.5g" [dict get $fitted parameters bank_scale]]
    dict for {code error} [dict get $figures per_code] {
        puts [format "error_pct_code%d = %.4g" $code $error]
    }
    puts [format "error_pct = %.4g" [dict get $figures error_pct]]
    puts [format "search_error_pct = %.4g" [dict get $figures search_error_pct]]
}

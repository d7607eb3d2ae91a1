# HEADROOM

check headroom_least_device {
    # the off trim unit (cascode at 3 nA, mirror at 4 uA of leakage) at -250 mV
    # is left out; the cascode at 33 mV is the least
    lassign [headroom::margins [headroom::read_rows [file join $root tests cases headroom_margins.txt] 6]] entries least
    if {[dict get $least device] ne "tail_source/M14"} {error "least at [dict get $least device]"}
    near [dict get $least margin] 0.033 1e-12 "least margin"
    near [dict get $least vtune] 0.9 1e-12 "its vtune"
    set off [lmap entry $entries {expr {[dict get $entry off] ? [dict get $entry device] : [continue]}}]
    if {$off ne "tail_source/M5 tail_source/M6"} {error "off devices '$off'"}
}

check headroom_direct_halves {
    # the n half pairs even mirror units with odd cascodes: M36's cascode M37 is
    # off, so M36 at -240 mV is left out; M35, a cascode, at 71 mV is counted
    # and the n half's M40 at 64 mV is the least, in either row order
    foreach name {headroom_halves.txt headroom_halves_reversed.txt} {
        lassign [headroom::margins [headroom::read_rows [file join $root tests cases $name] 6]] entries least
        if {[dict get $least device] ne "tail_source/M40"} {error "$name: least at [dict get $least device]"}
        near [dict get $least margin] 0.064 1e-12 "$name: least margin"
        set off [lsort [lmap entry $entries {expr {[dict get $entry off] ? [dict get $entry device] : [continue]}}]]
        if {$off ne "tail_source/M36 tail_source/M37"} {error "$name: off devices '$off'"}
    }
    foreach {number expected} {1 1 19 1 20 0 21 0 33 0 34 1 35 0 40 1 41 0 42 0} {
        if {[headroom::has_cascode $number] != $expected} {error "has_cascode $number"}
    }
}

check headroom_device_names {
    if {[headroom::device_name n.xdut.xv2i.xsink.xm19.nsg13_lv_nmos] ne "v2i_sink/M19"} {error "sink name"}
    if {[headroom::device_name n.xdut.xbuffer.xmtail.nsg13_lv_pmos] ne "out_buffer/MTAIL"} {error "buffer name"}
    fails {headroom::device_name n.xdut.xcore.xbank.xms0.nsg13_lv_nmos} "*no known block*" "bank switch"
}

check headroom_garbled_fails {
    fails {headroom::read_rows [file join $root tests cases headroom_garbled.txt] 6} "*where a number belongs*" "garbled margin"
    fails {headroom::read_rows [file join $root tests cases headroom_margins.txt] 3} "*6 fields, not 3*" "wrong table"
    fails {headroom::read_rows [file join $root tests cases no_such_file.txt] 6} "*cannot read*" "missing file"
}

check headroom_rating_peak {
    # the buffer's 1.45 V is not a pair or switch voltage
    set peak [headroom::rating_peak [headroom::read_rows [file join $root tests cases headroom_peaks.txt] 3]]
    if {[dict get $peak name] ne "direct_m1_vds"} {error "peak at [dict get $peak name]"}
    near [dict get $peak value] 1.34 1e-12 "peak"
}

check headroom_script_figures {
    set output [exec [info nameofexecutable] [file join $root meas headroom.tcl] \
        [file join $root tests cases headroom_margins.txt] [file join $root tests cases headroom_peaks.txt]]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    near [dict get $figures headroom_min_mv] 33.0 0.01 "least margin"
    near [dict get $figures headroom_instant_min_mv] -20.0 0.01 "least instant margin"
    near [dict get $figures headroom_under_50mv] 1 0 "count under 50 mV"
    near [dict get $figures rating_margin_mv] 260 0.5 "rating margin"
    if {![string match "*headroom_min_at: tail_source/M14, vtune 0.90 V*" $output]} {error "least device not named"}
}

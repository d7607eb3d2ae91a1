# WAVEFORM

check waveform_frequency_known {
    set table [sine_table 4.9e9 0.3 20e-9]
    set frequency [waveform::frequency [dict get $table time] [dict get $table vout] 1e-9 19e-9]
    near $frequency 4.9e9 [expr {4.9e9 * 2e-5}] "4.9 GHz sine"
}

check waveform_counts_rising_crossings_only {
    # one rising crossing at 1.25 s and one falling at 3.75 s
    set crossings [waveform::rising_crossings {0 1 1.5 3.5 4 5} {-1 -0.5 0.5 0.5 -0.5 -1} 0 5]
    if {[llength $crossings] != 1} {error "got [llength $crossings] crossings"}
    near [lindex $crossings 0] 1.25 1e-12 "rising crossing"
}

check waveform_frequency_too_few_cycles {
    set table [sine_table 4.9e9 0.3 12e-9]
    fails {waveform::frequency [dict get $table time] [dict get $table vout] 1e-9 10e-9 50} "*fewer than 50*" "45 cycles"
}

check waveform_peak_to_peak {
    set table [sine_table 4.9e9 0.25 5e-9]
    near [waveform::peak_to_peak [dict get $table time] [dict get $table vtank] 0 5e-9] 0.5 0.002 "0.25 V sine"
}

check waveform_missing_file {
    fails {waveform::read_table [file join $root tests cases no_such_file.dat]} "*cannot read*" "missing file"
}

check waveform_garbled_file {
    fails {waveform::read_table [file join $root tests cases garbled_table.dat]} "*line 4*" "garbled line"
}

check waveform_empty_file {
    fails {waveform::read_table [file join $root tests cases short_table.dat]} "*no data*" "one row"
}

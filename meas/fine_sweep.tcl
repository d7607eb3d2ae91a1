# Kvco figures of the 10 mV sweep: the tune bench's figures over every point.

source [file join [file dirname [info script]] tune.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: fine_sweep.tcl DATA"
        exit 2
    }
    lassign [waveform::run_paths [lindex $argv 0]] data
    set columns [waveform::read_table $data]
    set points [lmap vtune [waveform::column $columns vtune] frequency [waveform::column $columns frequency] \
        swing [waveform::column $columns swing] {
        dict create vtune $vtune frequency $frequency swing $swing drift_pct 0.0
    }]
    if {[llength $points] != 51} {
        puts stderr "fine_sweep: [llength $points] points, 51 expected"
        exit 1
    }
    dict for {name value} [tune::figures $points 1] {
        if {$name ne "drift_max_pct"} {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

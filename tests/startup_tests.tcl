# STARTUP

# Enable at 5 ns, a sine whose amplitude grows from 1 mV at the kick with a
# 1 ns time constant up to 0.3 V. It reaches 0.27 V at kick + ln(270) ns.
proc growing_table {kick growth} {
    set times {}
    set values {}
    set enable {}
    for {set index 0} {$index <= 40000} {incr index} {
        set time [expr {$index * 2e-12}]
        if {$time < $kick} {
            set amplitude 0.0
        } else {
            set amplitude [expr {min(0.3, 1e-3 * exp(($time - $kick) / $growth))}]
        }
        lappend times $time
        lappend values [expr {$amplitude * sin(2.0 * 3.141592653589793 * 4.9e9 * $time)}]
        lappend enable [expr {$time >= 5e-9 ? 1.2 : 0.0}]
    }
    return [dict create time $times vtank $values en $enable]
}

check startup_known_settle {
    set figures [startup::figures [growing_table 20e-9 1e-9] 20e-9]
    # from the enable edge at 5 ns: 15 ns to the kick, then ln(270) ns
    near [dict get $figures settle_ns] [expr {15.0 + log(270.0)}] 0.15 "settle time"
    near [dict get $figures final_mv] 300.0 1.0 "final amplitude"
}

check startup_decaying_tank_fails {
    # growth of 100 ns: only about 1.05 mV 5 ns after the kick
    fails {startup::figures [growing_table 20e-9 100e-9] 20e-9} "*never started*" "tank that does not grow"
}

check startup_missing_enable {
    set table [growing_table 20e-9 1e-9]
    dict unset table en
    fails {startup::figures $table 20e-9} "*no column 'en'*" "no enable column"
}

# LOGIC BENCH OUTPUT

source [file join $root meas logic.tcl]

check logic_clean_output {
    if {[logic::parse "failures = 0\n" failures] != 0} {error "clean output"}
}

check logic_fail_lines_counted {
    set text "FAIL channels: code 7 for 4.9000 GHz\nFAIL time_limit: simulation reached 2000000 ns\nfailures = 2\n"
    if {[logic::parse $text failures] != 2} {error "two failures"}
}

check logic_garbled_figure {
    fails {logic::parse "failures = 2x\n" failures} "*unparsed line*" "garbled figure"
}

check logic_stray_line {
    fails {logic::parse "vvp: stopped\nunknown_outputs = 0\n" unknown_outputs} "*unparsed line*" "stray line"
}

check logic_missing_figure {
    fails {logic::parse "FAIL reset: bank\[0\] unknown after reset\n" unknown_outputs} "*no line*" "missing figure"
}

check logic_cut_output {
    fails {logic::parse "" failures} "*no line*" "empty output"
}

check logic_figure_twice {
    fails {logic::parse "failures = 0\nfailures = 0\n" failures} "*twice*" "figure twice"
}

check logic_figure_against_fail_lines {
    fails {logic::parse "FAIL channels: code 7\nfailures = 0\n" failures} "*against 1 FAIL*" "figure against FAIL lines"
}

# Chain gain and bandwidth figures

source [file join [file dirname [info script]] measure.tcl]

# Read the passband gain at 10 MHz
set reference 10e6

proc figures {reference path} {
    set table [measure::read_table $path]
    set response [measure::bandwidth [measure::column $table frequency] [measure::column $table chain_db] $reference]
    measure::figure gain_db [dict get $response gain]
    measure::figure bw_ghz [expr {[dict get $response bandwidth] / 1e9}]
}

measure::main chain_ac_figures chain_ac.dat [list figures $reference]

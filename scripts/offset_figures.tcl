# Untrimmed offset figure

source [file join [file dirname [info script]] measure.tcl]

proc figures {path} {
    set table [measure::read_table $path]
    set vin [measure::column $table v-sweep]
    set vout [measure::difference [measure::column $table v(o6p)] [measure::column $table v(o6n)]]
    measure::figure untrimmed_mv [expr {[measure::sweep_offset $vin $vout] * 1e3}]
}

measure::main offset_figures offset.dat figures

# Calibration figures

source [file join [file dirname [info script]] measure.tcl]

# Settle five INN time constants of at most 20 ns after DONE
set settle 100e-9

proc figures {settle path} {
    set table [measure::read_table $path]
    set times [measure::column $table time]

    # Time the calibration and read the trim
    set calibration [measure::calibration $table]
    set done [dict get $calibration done]
    measure::figure done_us [dict get $calibration done_us]
    measure::figure code [dict get $calibration code] %d

    # Find the residual from the test tone
    set tone [measure::first_crossing $times [measure::column $table v(tone_amp)] 1e-9 rise]
    if {$tone < $done} {
        measure::fail "the test tone starts at $tone s, before DONE at $done s"
    }
    set after [expr {max($done + $settle, $tone)}]
    set vin [measure::difference [measure::column $table v(xcore.inp)] [measure::column $table v(xcore.inn)]]
    set vout [measure::difference [measure::column $table v(xcore.o6p)] [measure::column $table v(xcore.o6n)]]

    # Check the tone reaches 0.5 mV at the chain input
    set window {}
    foreach t $times v $vin {
        if {$t >= $after} {
            lappend window $v
        }
    }
    set swing [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
    if {$swing < 1e-3} {
        measure::fail "the tone swings [format %.3g [expr {$swing * 1e3}]] mV peak to peak at the chain input, under 1 mV"
    }

    set residual [measure::residual_offset $times $vin $vout $after]
    measure::figure residual_offset_mv [expr {$residual * 1e3}]
    measure::figure residual_offset_abs_mv [expr {abs($residual) * 1e3}]
}

measure::main cal_figures cal.dat [list figures $settle]

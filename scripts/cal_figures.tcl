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

    # Find the residual from the test tone
    set tone [measure::first_crossing $times [measure::column $table v(tone_amp)] 1e-9 rise]
    if {$tone < $done} {
        measure::fail "the test tone starts at $tone s, before DONE at $done s"
    }
    set after [expr {max($done + $settle, $tone)}]
    set vin [measure::difference [measure::column $table v(xcore.inp)] [measure::column $table v(xcore.inn)]]
    set vout [measure::difference [measure::column $table v(xcore.o6p)] [measure::column $table v(xcore.o6n)]]

    # Check the tone reaches 0.5 mV at the chain input
    # The peak is taken rather than the swing, because a run may stop half a tone period after it starts.
    set peak 0.0
    foreach t $times v $vin {
        if {$t >= $after} {
            set peak [expr {max($peak, abs($v))}]
        }
    }
    if {$peak < 0.5e-3} {
        measure::fail "the tone reaches [format %.3g [expr {$peak * 1e3}]] mV at the chain input, under 0.5 mV"
    }

    # Print the figures once all are found
    set residual [measure::residual_offset $times $vin $vout $after]
    measure::figure done_us [dict get $calibration done_us]
    measure::figure code [dict get $calibration code] %d
    measure::figure residual_offset_mv [expr {$residual * 1e3}]
    measure::figure residual_offset_abs_mv [expr {abs($residual) * 1e3}]
}

# Run on a data file unless sourced by a bench
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::main cal_figures cal.dat [list figures $settle]
}

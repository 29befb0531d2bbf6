# Datasheet plots

source [file join [file dirname [file normalize [info script]]] log_fit.tcl]

namespace eval plots {
    variable corners {tt ss_hot ss_cold ff_cold}
    variable swept {tt ss_hot}
    variable colours {tt #1f77b4 ss_hot #d62728 ss_cold #2ca02c ff_cold #9467bd}
}

proc plots::fail {message} {
    return -code error -errorcode {PLOTS} "plots: $message"
}

proc plots::say {message} {
    puts "plots: $message"
    flush stdout
}

# Install gnuplot from Debian's packages when it is missing
proc plots::need_gnuplot {} {
    if {[auto_execok gnuplot] ne ""} {
        return
    }
    say "installing gnuplot-nox"
    if {[catch {exec apt-get install -y -q --no-install-recommends gnuplot-nox >@stdout 2>@stderr}]} {
        exec apt-get update -q >@stdout 2>@stderr
        exec apt-get install -y -q --no-install-recommends gnuplot-nox >@stdout 2>@stderr
    }
    # auto_execok keeps its first answer, so forget it before asking again
    auto_reset
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is still missing after the install"
    }
}

# Read the figures a run printed as "name = value"
proc plots::figures {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc plots::figure {values name source} {
    if {![dict exists $values $name]} {
        fail "$source gives no $name"
    }
    return [dict get $values $name]
}

# Write the points with each one's log error against its own line
proc plots::write_curve {path points} {
    set fit [log_fit::fit $points]
    set channel [open $path w]
    foreach point $points error [dict get $fit errors] {
        puts $channel [format "%g %.6g %.6g" [lindex $point 0] [lindex $point 1] [lindex $error 1]]
    }
    close $channel
    return $fit
}

# Plot VOUT and the log error of the model and the transistor sweeps
proc plots::transfer {model_dir sweep_dir work output} {
    variable corners
    variable swept
    variable colours
    set vout_lines {}
    set error_lines {}
    foreach corner $corners {
        set path [file join $model_dir spec model $corner model_sweep.dat]
        set fit [write_curve [file join $work model_$corner.dat] [log_fit::read_points $path]]
        say [format "model %s: slope %.3f mV/dB, 1 dB range %.1f to %.1f dBm" $corner \
            [dict get $fit slope] [dict get $fit low] [dict get $fit high]]
        set colour [dict get $colours $corner]
        lappend vout_lines "'$work/model_$corner.dat' using 1:2 with lines lw 2 lc rgb '$colour' title 'model $corner'"
        lappend error_lines "'$work/model_$corner.dat' using 1:3 with lines lw 2 lc rgb '$colour' title 'model $corner'"
    }
    foreach corner $swept {
        set path [file join $sweep_dir $corner sweep.dat]
        set fit [write_curve [file join $work sweep_$corner.dat] [log_fit::read_points $path]]
        say [format "transistors %s: slope %.3f mV/dB, 1 dB range %.1f to %.1f dBm" $corner \
            [dict get $fit slope] [dict get $fit low] [dict get $fit high]]
        set colour [dict get $colours $corner]
        lappend vout_lines "'$work/sweep_$corner.dat' using 1:2 with points pt 7 ps 0.8 lc rgb '$colour' title 'transistors $corner'"
        lappend error_lines "'$work/sweep_$corner.dat' using 1:3 with points pt 7 ps 0.8 lc rgb '$colour' title 'transistors $corner'"
    }

    set script [file join $work transfer.gp]
    set channel [open $script w]
    puts $channel [join [list \
        "set terminal pngcairo size 760,760 font 'sans,10' noenhanced" \
        "set output '$output'" \
        "set multiplot layout 2,1" \
        "set grid" \
        "set key top left" \
        "set xrange \[-70:10\]" \
        "set ylabel 'VOUT (mV)'" \
        "plot [join $vout_lines {, }]" \
        "set xlabel 'available input power at 900 MHz (dBm)'" \
        "set ylabel 'log error (dB)'" \
        "set yrange \[-3:3\]" \
        "set key bottom center" \
        "plot 1 with lines dt 2 lc rgb 'black' notitle, -1 with lines dt 2 lc rgb 'black' notitle, [join $error_lines {, }]" \
        "unset multiplot"] \n]
    close $channel
    exec gnuplot $script
    say "wrote $output"
}

# Compare the model with the transistor sweep level by level
#
# Levels where both were run are listed, with the difference referred to the
# input through the transistors' own fitted slope.
proc plots::compare {model_dir sweep_dir} {
    variable swept
    foreach corner $swept {
        set model [dict create]
        foreach point [log_fit::read_points [file join $model_dir spec model $corner model_sweep.dat]] {
            dict set model [expr {double([lindex $point 0])}] [lindex $point 1]
        }
        set points [log_fit::read_points [file join $sweep_dir $corner sweep.dat]]
        set slope [dict get [log_fit::fit $points] slope]
        say [format "model against transistors at %s, transistor slope %.3f mV/dB" $corner $slope]
        say "  level (dBm)  transistors (mV)  model (mV)  difference (dB)"
        set common 0
        foreach point $points {
            lassign $point dbm transistor
            if {![dict exists $model $dbm]} {
                continue
            }
            set value [dict get $model $dbm]
            say [format "  %11.1f  %16.2f  %10.2f  %+15.2f" $dbm $transistor $value [expr {($value - $transistor) / $slope}]]
            incr common
        }
        if {$common == 0} {
            fail "the model and the transistor sweep at $corner share no level"
        }
    }
}

# Read the calibration waveform
proc plots::read_waveform {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set header [regexp -all -inline {\S+} [gets $channel]]
    set rows {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path: a row of [llength $fields] fields under [llength $header] names"
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] == 0} {
        fail "$path holds no rows"
    }
    foreach name {time v(vdd) v(done) v(t0) v(t6) v(xcore.o6p) v(xcore.o6n)} {
        if {$name ni $header} {
            fail "$path has no column $name"
        }
    }
    return [list $header $rows]
}

# Plot the trim code and the residual offset through a calibration
#
# The residual at any time is the measured final residual moved by the trim
# then applied against the final code, with HALF taking half an LSB off
# until DONE. Its sign is that of the bench's residual_offset_mv.
proc plots::calibration {cal_dir lsb_uv work output} {
    lassign [read_waveform [file join $cal_dir cal.dat]] header rows
    set values [figures [file join $cal_dir command.log]]
    set code [figure $values code $cal_dir]
    set residual_mv [figure $values residual_offset_mv $cal_dir]
    set lsb_mv [expr {$lsb_uv / 1000.0}]
    say [format "calibration: code %d, residual %.4f mV, LSB %.2f uV" $code $residual_mv $lsb_uv]

    set columns [dict create]
    foreach name $header {
        dict set columns $name [lsearch -exact $header $name]
    }
    set release ""
    set data [file join $work calibration.dat]
    set channel [open $data w]
    foreach row $rows {
        set time [lindex $row [dict get $columns time]]
        set vdd [lindex $row [dict get $columns v(vdd)]]
        if {$release eq "" && [lindex $row [dict get $columns v(rst_n)]] > 0.5 * $vdd} {
            set release $time
        }
        if {$release eq ""} {
            continue
        }

        # Skip the points where a trim bit is between levels
        set trim 0
        set settled 1
        for {set bit 0} {$bit < 7} {incr bit} {
            set level [expr {[lindex $row [dict get $columns v(t$bit)]] / $vdd}]
            if {$level > 0.2 && $level < 0.8} {
                set settled 0
            }
            if {$level > 0.5} {
                incr trim [expr {1 << $bit}]
            }
        }
        if {!$settled} {
            continue
        }
        set done [expr {[lindex $row [dict get $columns v(done)]] > 0.5 * $vdd}]
        set half [expr {$done ? 0.0 : 0.5}]
        set residual [expr {$residual_mv + ($trim - $code - $half) * $lsb_mv}]
        set stage6 [expr {[lindex $row [dict get $columns v(xcore.o6p)]] - [lindex $row [dict get $columns v(xcore.o6n)]]}]
        puts $channel [format "%.6g %d %d %.6g %.6g" [expr {($time - $release) * 1e6}] $trim $done $residual $stage6]
    }
    close $channel
    if {$release eq ""} {
        fail "reset is never released in [file join $cal_dir cal.dat]"
    }

    set script [file join $work calibration.gp]
    set channel [open $script w]
    puts $channel [join [list \
        "set terminal pngcairo size 760,620 font 'sans,10' noenhanced" \
        "set output '$output'" \
        "set multiplot layout 2,1" \
        "set grid" \
        "set xrange \[0:0.85\]" \
        "set ylabel 'trim code'" \
        "set y2label 'DONE'" \
        "set y2range \[-0.1:1.1\]" \
        "set ytics nomirror" \
        "set y2tics 0,1,1" \
        "set key top right" \
        "plot '$data' using 1:2 with steps lw 2 title 'trim code', '$data' using 1:3 axes x1y2 with steps lw 1 dt 2 title 'DONE'" \
        "unset y2label" \
        "unset y2tics" \
        "set xlabel 'time after reset release (us)'" \
        "set ylabel 'residual offset (mV)'" \
        "plot '$data' using 1:4 with steps lw 2 title 'input-referred residual, HALF included', 0 with lines lc rgb 'black' notitle" \
        "unset multiplot"] \n]
    close $channel
    exec gnuplot $script
    say "wrote $output"
}

proc plots::usage {} {
    puts stderr "usage: tclsh scripts/plots.tcl MODEL_DIR SWEEP_DIR CAL_DIR DAC_DIR OUTPUT_DIR WORK_DIR"
    exit 2
}

proc plots::main {arguments} {
    if {[llength $arguments] != 6} {
        usage
    }
    lassign $arguments model_dir sweep_dir cal_dir dac_dir output_dir work
    need_gnuplot
    file mkdir $work $output_dir
    transfer $model_dir $sweep_dir $work [file join $output_dir model_transfer.png]
    compare $model_dir $sweep_dir
    set lsb_uv [figure [figures [file join $dac_dir run.log]] dac_lsb_uv $dac_dir]
    calibration $cal_dir $lsb_uv $work [file join $output_dir calibration.png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

# Log-conformance fit

namespace eval log_fit {
    namespace export read_points fit
}

proc log_fit::fail {message} {
    return -code error -errorcode {LOG_FIT} "log_fit: $message"
}

proc log_fit::number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    # Reject NaN and infinity, which string is double accepts
    return [expr {$text == $text && abs($text) < 1e300}]
}

# Read dBm and VOUT pairs, one a line
proc log_fit::read_points {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set points {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $line_number: [llength $fields] fields, not a level and an output"
        }
        foreach field $fields {
            if {![number $field]} {
                fail "$path line $line_number: '$field' is not a number"
            }
        }
        lappend points [list [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]]
    }
    if {[llength $points] == 0} {
        fail "$path holds no points"
    }
    return $points
}

# Put the points in rising power and check the output rises with it
#
# A sweep may come in either order. Levels must move the same way
# throughout, and the output must never fall as the power rises.
proc log_fit::order_points {points} {
    if {[llength $points] == 0} {
        fail "no points"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            fail "point '$point' is not a level and an output"
        }
        lassign $point dbm vout
        if {![number $dbm] || ![number $vout]} {
            fail "point '$point' is not a pair of numbers"
        }
    }
    if {[llength $points] > 1 && [lindex $points 0 0] > [lindex $points end 0]} {
        set points [lreverse $points]
    }
    set previous ""
    foreach point $points {
        lassign $point dbm vout
        if {$previous ne ""} {
            lassign $previous last_dbm last_vout
            if {$dbm == $last_dbm} {
                fail "level $dbm dBm is repeated"
            }
            if {$dbm < $last_dbm} {
                fail "level $dbm dBm follows $last_dbm dBm, out of order"
            }
            if {$vout < $last_vout} {
                fail "output falls from $last_vout at $last_dbm dBm to $vout at $dbm dBm"
            }
        }
        set previous $point
    }
    return $points
}

# Find where the error leaves the limit between two points
#
# The error is linear in VOUT, so interpolating it linearly in dBm between
# the last point inside and the first point outside is the same as joining
# the two outputs by a straight line and crossing it with the fitted line
# moved by the limit towards the outside point.
proc log_fit::crossing {inside outside limit} {
    lassign $inside dbm_in error_in
    lassign $outside dbm_out error_out
    set bound [expr {$error_out > 0 ? $limit : -$limit}]
    set fraction [expr {($bound - $error_in) / ($error_out - $error_in)}]
    return [expr {$dbm_in + $fraction * ($dbm_out - $dbm_in)}]
}

# Fit the log law and find the widest span within the limit
#
# Returns a dict: slope and intercept of the line (output unit per dB),
# errors as {dBm error_db} pairs in rising power, low and high ends of the
# widest contiguous span whose error stays within the limit, its width, and
# low_open or high_open where that span runs to the end of the sweep.
proc log_fit::fit {points {window_low -40.0} {window_high -15.0} {limit 1.0} {minimum_points 3}} {
    set points [order_points $points]
    set tolerance 1e-9

    # Check the sweep reaches both ends of the window
    set first_dbm [lindex $points 0 0]
    set last_dbm [lindex $points end 0]
    if {$first_dbm > $window_low + $tolerance || $last_dbm < $window_high - $tolerance} {
        fail "the sweep runs from $first_dbm to $last_dbm dBm and does not cover the fit window $window_low to $window_high dBm"
    }

    # Collect the fit window
    set window {}
    set index 0
    foreach point $points {
        set dbm [lindex $point 0]
        if {$dbm >= $window_low - $tolerance && $dbm <= $window_high + $tolerance} {
            lappend window $index
        }
        incr index
    }
    set count [llength $window]
    if {$count < $minimum_points} {
        fail "$count points in the fit window $window_low to $window_high dBm, at least $minimum_points needed"
    }

    # Fit a least-squares line
    set sum_x 0.0
    set sum_y 0.0
    foreach index $window {
        lassign [lindex $points $index] dbm vout
        set sum_x [expr {$sum_x + $dbm}]
        set sum_y [expr {$sum_y + $vout}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach index $window {
        lassign [lindex $points $index] dbm vout
        set sxx [expr {$sxx + ($dbm - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($dbm - $mean_x) * ($vout - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope <= 0.0} {
        fail "the fitted slope is $slope, not positive"
    }
    set intercept [expr {$mean_y - $slope * $mean_x}]

    # Refer each output's distance from the line to the input in dB
    set errors {}
    foreach point $points {
        lassign $point dbm vout
        lappend errors [list $dbm [expr {($vout - ($intercept + $slope * $dbm)) / $slope}]]
    }

    # Find each run of points within the limit and the span it stands for
    set last [expr {[llength $errors] - 1}]
    set best {}
    set index 0
    while {$index <= $last} {
        if {abs([lindex $errors $index 1]) > $limit} {
            incr index
            continue
        }
        set first $index
        while {$index < $last && abs([lindex $errors $index+1 1]) <= $limit} {
            incr index
        }
        if {$first == 0} {
            set low [lindex $errors 0 0]
            set low_open 1
        } else {
            set low [crossing [lindex $errors $first] [lindex $errors $first-1] $limit]
            set low_open 0
        }
        if {$index == $last} {
            set high [lindex $errors end 0]
            set high_open 1
        } else {
            set high [crossing [lindex $errors $index] [lindex $errors $index+1] $limit]
            set high_open 0
        }

        # Keep the widest, and the lower one of two equal spans
        if {$best eq "" || $high - $low > [dict get $best span] + $tolerance} {
            set best [dict create low $low high $high span [expr {$high - $low}] \
                low_open $low_open high_open $high_open]
        }
        incr index
    }
    if {$best eq ""} {
        fail "no level lies within $limit dB of the fitted line"
    }

    return [dict merge [dict create slope $slope intercept $intercept errors $errors] $best]
}

# Print the fit of a sweep file with VOUT in mV
proc log_fit::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh log_fit.tcl SWEEP"
        exit 2
    }
    set path [lindex $arguments 0]
    puts stderr "log_fit: reading $path"
    if {[catch {
        set result [fit [read_points $path]]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach pair [dict get $result errors] {
        puts stderr [format "log_fit: %7.2f dBm  %+7.3f dB" {*}$pair]
    }
    foreach side {low high} {
        if {[dict get $result ${side}_open]} {
            puts stderr "log_fit: the error stays within the limit to the $side end of the sweep"
        }
    }
    puts "slope_mv_db = [format %.6g [dict get $result slope]]"
    puts "dr_low_dbm = [format %.6g [dict get $result low]]"
    puts "dr_high_dbm = [format %.6g [dict get $result high]]"
    puts "dr_db = [format %.6g [dict get $result span]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    log_fit::main $argv
}

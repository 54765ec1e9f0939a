namespace eval ring {
    variable window 2e-6   ;# s, ring_mv window
    variable tail 40e-6    ;# s, end of each hold judged for ripple
    variable average 20e-6 ;# s, centred moving average taken off for ripple
    variable grid 1e-9     ;# s, resampling step for ripple
    variable slack 1e-15   ;# s, rounding allowance on span edges
    variable fewest 10     ;# samples
}

# READING
proc ring::read_text {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set handle [open $path r]
    set text [string trim [read $handle]]
    close $handle
    if {$text eq ""} {
        error "$path: empty"
    }
    return $text
}

proc ring::finite {value} {
    expr {$value == $value && abs($value) < 1e300}
}

# Returns {times volts} from a wrdata file with the header 'time v(vout)'.
proc ring::read_wave {path} {
    variable fewest
    set lines [split [read_text $path] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {time v(vout)}} {
        error "$path: header is '$header', expected 'time v(vout)' (set wr_vecnames and wr_singlescale)"
    }

    set times {}
    set volts {}
    set previous -Inf
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        if {[scan $line " %g %g %s" time volt extra] != 2 || ![finite $time] || ![finite $volt]} {
            error "$path: line $count is not two numbers: '[string trim $line]'"
        }
        if {$time <= $previous} {
            error "$path: line $count: time $time does not rise"
        }
        set previous $time
        lappend times $time
        lappend volts $volt
    }
    if {[llength $times] < $fewest} {
        error "$path: [llength $times] samples, need at least $fewest"
    }
    return [list $times $volts]
}

# Returns a dict with 'record {START END}' and 'holds {NAME {START END} ...}'.
proc ring::read_spans {path} {
    set record {}
    set holds {}
    set count 0
    foreach line [split [read_text $path] \n] {
        incr count
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            record {
                lassign $words keyword start end
                set ok [expr {[llength $words] == 3 && $record eq {}}]
            }
            hold {
                lassign $words keyword name start end
                set ok [expr {[llength $words] == 4 && [regexp {^[A-Za-z0-9_]+$} $name]
                              && ![dict exists $holds $name]}]
            }
            {} {
                continue
            }
            default {
                set ok 0
            }
        }
        if {!$ok || ![string is double -strict $start] || ![string is double -strict $end]
                || ![finite $start] || ![finite $end] || $start >= $end} {
            error "$path: line $count is not 'record START END' or 'hold NAME START END': '[string trim $line]'"
        }
        if {[lindex $words 0] eq "record"} {
            set record [list $start $end]
        } else {
            dict set holds $name [list $start $end]
        }
    }
    if {$record eq {} || [dict size $holds] == 0} {
        error "$path: needs one record line and at least one hold line"
    }
    return [dict create record $record holds $holds]
}

# INTERPOLATION
# Returns v at each of the rising times in points, linear between samples.
# Points past the last sample, by no more than the slack, take its value.
proc ring::resample {times volts points} {
    set values {}
    set count [llength $points]
    set index 0
    set point [lindex $points 0]
    set t0 [lindex $times 0]
    set v0 [lindex $volts 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $volts 1 end] {
        while {$point <= $t1} {
            lappend values [expr {$v0 + ($v1 - $v0) * ($point - $t0) / ($t1 - $t0)}]
            if {[incr index] == $count} {
                return $values
            }
            set point [lindex $points $index]
        }
        set t0 $t1
        set v0 $v1
    }
    while {[llength $values] < $count} {
        lappend values $v0
    }
    return $values
}

proc ring::check_covered {times what start end} {
    variable slack
    if {$start < [lindex $times 0] - $slack || $end > [lindex $times end] + $slack} {
        error [format "%s span %.6g to %.6g s is not covered by the data (%.6g to %.6g s)" \
            $what $start $end [lindex $times 0] [lindex $times end]]
    }
}

# RINGING
# Largest peak-to-peak in any window [t, t + 2 us] within the record span,
# exact for the piecewise-linear waveform. The peak-to-peak of a sliding window
# is convex in t between samples, so its maximum has an edge on a sample or on
# the span end.
# Interpolated points at every sample +/- 2 us are added, so that windows
# ending at each point cover every such case.
proc ring::ring_mv {times volts record} {
    variable window
    variable slack
    lassign $record start end
    check_covered $times record $start $end
    if {$end - $start < $window} {
        error "record span $start to $end s is shorter than the $window s window"
    }

    set inside [lmap time $times {
        if {$time <= $start || $time >= $end} continue
        set time
    }]
    set points [list $start {*}$inside $end]
    foreach time $points {
        if {$time + $window <= $end} {
            lappend points [expr {$time + $window}]
        }
        if {$time - $window >= $start} {
            lappend points [expr {$time - $window}]
        }
    }
    set points [lsort -real -unique $points]
    set values [resample $times $volts $points]

    # Windows ending at each point, with the times and values of falling
    # maxima and rising minima kept in queues from head to tail.
    set worst 0.0
    set maxhead 0; set maxtail -1
    set minhead 0; set mintail -1
    foreach point $points value $values {
        while {$maxtail >= $maxhead && $maxv($maxtail) <= $value} {
            incr maxtail -1
        }
        incr maxtail
        set maxt($maxtail) $point
        set maxv($maxtail) $value
        while {$mintail >= $minhead && $minv($mintail) >= $value} {
            incr mintail -1
        }
        incr mintail
        set mint($mintail) $point
        set minv($mintail) $value

        set first [expr {$point - $window - $slack}]
        if {$first < $start - 2 * $slack} {
            continue
        }
        while {$maxt($maxhead) < $first} {
            incr maxhead
        }
        while {$mint($minhead) < $first} {
            incr minhead
        }
        set worst [expr {max($worst, $maxv($maxhead) - $minv($minhead))}]
    }
    return [expr {1e3 * $worst}]
}

# RIPPLE
# Peak-to-peak of v minus its 20 us centred moving average, on a 1 ns grid over
# the last 40 us of a hold. The average takes out a straight line exactly and
# passes every sine from 50 kHz up with at least 0.87 of its amplitude, all of
# it at multiples of 50 kHz. A 300 kHz ring near the handover pole is seen
# whole, where a 1 us average would keep only 0.14 of it. The average uses no
# data outside those 40 us, so the difference is judged over their middle
# 20 us.
proc ring::ripple_mv {times volts name hold} {
    variable tail
    variable average
    variable grid
    lassign $hold start end
    if {$end - $start < $tail} {
        error "hold $name span $start to $end s is shorter than $tail s"
    }
    set start [expr {$end - $tail}]
    check_covered $times "hold $name" $start $end

    set steps [expr {round($tail / $grid)}]
    set half [expr {round($average / $grid / 2)}]
    set points {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend points [expr {$start + ($end - $start) * $index / $steps}]
    }
    set values [resample $times $volts $points]

    # Trapezoid sums on the grid, in units of one grid step
    set sums [list 0.0]
    set sum 0.0
    for {set index 1} {$index <= $steps} {incr index} {
        set sum [expr {$sum + 0.5 * ([lindex $values $index-1] + [lindex $values $index])}]
        lappend sums $sum
    }

    set high -Inf
    set low Inf
    for {set index $half} {$index <= $steps - $half} {incr index} {
        set mean [expr {([lindex $sums $index+$half] - [lindex $sums $index-$half]) / (2 * $half)}]
        set fast [expr {[lindex $values $index] - $mean}]
        set high [expr {max($high, $fast)}]
        set low [expr {min($low, $fast)}]
    }
    return [expr {1e3 * ($high - $low)}]
}

# MAIN
# Usage: tclsh meas/ring.tcl [FILE [TIMES]]. FILE defaults to
# $SIGNOFF_DIR/ramp.txt and TIMES to ramp_times.txt next to it. The bench
# writes FILE with wr_vecnames and wr_singlescale set by
#     wrdata ramp.txt v(vout)
# and TIMES, in seconds, as one 'record START END' line for ring_mv and a
# 'hold NAME START END' line for each hold. Prints ring_mv, ripple_hold_NAME_mv
# for each hold and ripple_mv, the largest of those, all in mV.
proc ring::main {arguments} {
    if {[llength $arguments] > 2 || ([llength $arguments] == 0 && ![info exists ::env(SIGNOFF_DIR)])} {
        puts stderr "usage: tclsh meas/ring.tcl \[FILE \[TIMES\]\] (FILE defaults to \$SIGNOFF_DIR/ramp.txt)"
        return 2
    }
    if {[llength $arguments] == 0} {
        set wave [file join $::env(SIGNOFF_DIR) ramp.txt]
    } else {
        set wave [lindex $arguments 0]
    }
    if {[llength $arguments] == 2} {
        set spans [lindex $arguments 1]
    } else {
        set spans [file join [file dirname $wave] ramp_times.txt]
    }

    set failed [catch {
        set spans [read_spans $spans]
        lassign [read_wave $wave] times volts
        set lines [list [format "ring_mv = %.4f" [ring_mv $times $volts [dict get $spans record]]]]
        set worst 0.0
        dict for {name hold} [dict get $spans holds] {
            set ripple [ripple_mv $times $volts $name $hold]
            set worst [expr {max($worst, $ripple)}]
            lappend lines [format "ripple_hold_%s_mv = %.4f" $name $ripple]
        }
        lappend lines [format "ripple_mv = %.4f" $worst]
    } message]
    if {$failed} {
        puts stderr "ring: $message"
        return 1
    }
    puts [join $lines \n]
    return 0
}

exit [ring::main $argv]

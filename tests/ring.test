package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas ring.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ring-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1.0)}]

# HELPERS
source [file join $root tests files.tcl]

# Runs ring.tcl and returns {status figures stderr}, figures as a dict.
proc measure {args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args > $out 2> $err} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    set figures {}
    foreach {match name value} [regexp -all -line -inline {^(\S+) = (\S+)$} [slurp $out]] {
        dict set figures $name $value
    }
    list $status $figures [string trim [slurp $err]]
}

# Returns ok, or what is wrong with one figure.
proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, expected $expected +/- $tolerance"
    }
    return ok
}

# Failed run: non-zero status, no figure, a message
proc failure {result} {
    lassign $result status figures message
    list [expr {$status != 0}] [dict size $figures] [expr {$message ne ""}]
}

# Writes ramp.txt with v(t) from 0 to stop, steps alternating 1.3 and 0.7 ns.
proc wave {stop body} {
    set lines [list "time v(vout)"]
    set steps [expr {round($stop / 1e-9)}]
    for {set index 0} {$index <= $steps} {incr index} {
        set time [expr {$index * 1e-9 + ($index % 2 ? 0.3e-9 : 0.0)}]
        lappend lines [format "%.9e %.9e" $time [apply [list t $body] $time]]
    }
    spit [file join $::scratch ramp.txt] [join $lines \n]\n
}

proc spans {text} {
    spit [file join $::scratch ramp_times.txt] $text
}

# Usual spans for a 90 us waveform, each hold a little over the 40 us that
# ripple judges
set usual "record 1e-6 9e-5\nhold high 4e-6 4.5e-5\nhold low 4.8e-5 9e-5\n"

# Damped ring starting at t0: amplitude a in V, 5 MHz, tau 0.2 us. By hand, the
# first peak is at t1 = atan(w tau) / w = 44.97 ns and the peak-to-peak of the
# first cycle is a sin(w t1) exp(-t1 / tau) (1 + exp(-T / 2 tau)) = 1.2670 a.
proc damped {t t0 a} {
    if {$t < $t0} {
        return 0.0
    }
    expr {$a * exp(-($t - $t0) / 0.2e-6) * sin(2 * $::pi * 5e6 * ($t - $t0))}
}

# KNOWN ANSWERS
test ring-damped {damped ring: first cycle sets ring_mv, holds see almost nothing} -body {
    wave 90e-6 {expr {0.8 + [damped $t 1.2e-6 0.010]}}
    spans $usual
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ring_mv 12.670 0.05] [near $figures ripple_mv 0.0 0.05] \
        [near $figures ripple_hold_high_mv 0.0 0.05] [near $figures ripple_hold_low_mv 0.0 0.05]
} -result {ok ok ok ok}

test ring-sustained {sustained 5.6 mV ring at 20 MHz passes through both figures} -body {
    wave 90e-6 {expr {0.8 + 0.0028 * sin(2 * $::pi * 20e6 * $t)}}
    spans $usual
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ring_mv 5.6 0.1] [near $figures ripple_mv 5.6 0.1] \
        [near $figures ripple_hold_high_mv 5.6 0.1] [near $figures ripple_hold_low_mv 5.6 0.1]
} -result {ok ok ok ok}

test ring-average-width {4 mV ripple at 75 kHz: the 20 us average takes back -0.212 of it} -body {
    wave 90e-6 {expr {0.8 + 0.002 * sin(2 * $::pi * 75e3 * $t)}}
    spans $usual
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ring_mv [expr {4.0 * sin(0.15 * $pi)}] 0.02] \
        [near $figures ripple_mv [expr {4.0 * (1 + 2 / (3 * $pi))}] 0.05]
} -result {ok ok}

test ring-sustained-300k {sustained 3 mV ring at 300 kHz, near the handover pole, on a settled level} -body {
    wave 90e-6 {expr {0.8 + 0.0015 * sin(2 * $::pi * 300e3 * $t)}}
    spans $usual
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ring_mv 3.0 0.02] [near $figures ripple_mv 3.0 0.05] \
        [near $figures ripple_hold_high_mv 3.0 0.05] [near $figures ripple_hold_low_mv 3.0 0.05]
} -result {ok ok ok ok}

test ring-sustained-50k {sustained 2 mV ring at 50 kHz: the judged 20 us hold one whole period} -body {
    wave 90e-6 {expr {0.8 + 0.001 * sin(2 * $::pi * 50e3 * $t + 0.7)}}
    spans $usual
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ripple_hold_high_mv 2.0 0.02] [near $figures ripple_hold_low_mv 2.0 0.02]
} -result {ok ok}

test ring-settling {5 mV settling with a 1 us time constant before each hold: no ripple} -body {
    wave 90e-6 {expr {0.8 + 0.005 * (exp(-$t / 1e-6) + ($t > 4.6e-5 ? exp(-($t - 4.6e-5) / 1e-6) : 0.0))}}
    spans $usual
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ring_mv 5.0 0.01] [near $figures ripple_mv 0.0 0.01]
} -result {ok ok}

test ring-slow-ramp {2 mV/us ramp: ring_mv is 2 us of it, the moving average removes it} -body {
    wave 90e-6 {expr {0.8 + 2e3 * $t}}
    spans $usual
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ring_mv 4.0 0.001] [near $figures ripple_mv 0.0 0.001]
} -result {ok ok}

test ring-sparse {samples 1.5 us apart: window edges are interpolated} -body {
    set lines [list "time v(vout)"]
    for {set index 0} {$index <= 60} {incr index} {
        set time [expr {$index * 1.5e-6}]
        lappend lines [format "%.9e %.9e" $time [expr {0.8 + 1e3 * $time}]]
    }
    spit [file join $scratch ramp.txt] [join $lines \n]\n
    spans $usual
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ring_mv 2.0 0.001] [near $figures ripple_mv 0.0 0.001]
} -result {ok ok}

test ring-signoff-dir {no argument: ramp.txt and ramp_times.txt from SIGNOFF_DIR} -body {
    wave 90e-6 {expr {0.8 + 2e3 * $t}}
    spans $usual
    set env(SIGNOFF_DIR) $scratch
    set result [measure]
    unset env(SIGNOFF_DIR)
    list [lindex $result 0] [near [lindex $result 1] ring_mv 4.0 0.001]
} -result {0 ok}

# WORST OF SEVERAL
test ring-larger-first {larger ring first} -body {
    wave 90e-6 {expr {0.8 + [damped $t 1.2e-6 0.010] + [damped $t 5e-6 0.005]}}
    spans $usual
    near [lindex [measure [file join $scratch ramp.txt]] 1] ring_mv 12.670 0.05
} -result ok

test ring-larger-last {larger ring last} -body {
    wave 90e-6 {expr {0.8 + [damped $t 1.2e-6 0.005] + [damped $t 5e-6 0.010]}}
    spans $usual
    near [lindex [measure [file join $scratch ramp.txt]] 1] ring_mv 12.670 0.05
} -result ok

test ring-ripple-first {larger ripple in the first hold} -body {
    wave 90e-6 {expr {0.8 + ($t < 4.6e-5 ? 0.0028 : 0.0014) * sin(2 * $::pi * 20e6 * $t)}}
    spans $usual
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ripple_mv 5.6 0.1] [near $figures ripple_hold_high_mv 5.6 0.1] \
        [near $figures ripple_hold_low_mv 2.8 0.05]
} -result {ok ok ok}

test ring-ripple-last {larger ripple in the last hold, listed first} -body {
    wave 90e-6 {expr {0.8 + ($t < 4.6e-5 ? 0.0014 : 0.0028) * sin(2 * $::pi * 20e6 * $t)}}
    spans "hold low 4.8e-5 9e-5\nhold high 4e-6 4.5e-5\nrecord 1e-6 9e-5\n"
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    list [near $figures ripple_mv 5.6 0.1] [near $figures ripple_hold_high_mv 2.8 0.05] \
        [near $figures ripple_hold_low_mv 5.6 0.1]
} -result {ok ok ok}

# BAD INPUT
# Every case starts from a good slow ramp and breaks one thing.
proc broken {edit} {
    wave 90e-6 {expr {0.8 + 2e3 * $t}}
    spans $::usual
    set path [file join $::scratch ramp.txt]
    set lines [split [string trim [slurp $path]] \n]
    spit $path [join [apply [list lines $edit] $lines] \n]\n
    failure [measure $path]
}

test ring-missing {missing ramp.txt} -body {
    spans $usual
    failure [measure [file join $scratch absent.txt]]
} -result {1 0 1}

test ring-missing-times {missing ramp_times.txt} -body {
    wave 90e-6 {expr {0.8 + 2e3 * $t}}
    file delete [file join $scratch ramp_times.txt]
    failure [measure [file join $scratch ramp.txt]]
} -result {1 0 1}

test ring-empty {empty ramp.txt} -body {
    broken {list ""}
} -result {1 0 1}

test ring-not-number {a value that is not a number} -body {
    broken {lreplace $lines 500 500 "5.0e-07 abc"}
} -result {1 0 1}

test ring-not-finite {a value that is not finite} -body {
    broken {lreplace $lines 500 500 "5.0e-07 nan"}
} -result {1 0 1}

test ring-three-columns {a row with three columns} -body {
    broken {lreplace $lines 500 500 "[lindex $lines 500] 0.8"}
} -result {1 0 1}

test ring-one-column {a row with one column} -body {
    broken {lreplace $lines 500 500 [lindex [lindex $lines 500] 0]}
} -result {1 0 1}

test ring-no-header {header line missing} -body {
    broken {lrange $lines 1 end}
} -result {1 0 1}

test ring-time-repeats {a time that does not rise} -body {
    broken {linsert $lines 500 [lindex $lines 500]}
} -result {1 0 1}

test ring-too-few {too few points} -body {
    broken {lrange $lines 0 5}
} -result {1 0 1}

test ring-record-uncovered {record span past the data} -body {
    broken {lrange $lines 0 12000}
} -result {1 0 1}

test ring-hold-uncovered {hold before the data} -body {
    wave 90e-6 {expr {0.8 + 2e3 * $t}}
    spans "record 1e-6 9e-5\nhold early -3e-5 1.2e-5\n"
    failure [measure [file join $scratch ramp.txt]]
} -result {1 0 1}

test ring-hold-short {hold shorter than 40 us} -body {
    wave 90e-6 {expr {0.8 + 2e3 * $t}}
    spans "record 1e-6 9e-5\nhold high 5.2e-5 9e-5\n"
    failure [measure [file join $scratch ramp.txt]]
} -result {1 0 1}

test ring-times-garbled {ramp_times.txt with an unknown line} -body {
    wave 90e-6 {expr {0.8 + 2e3 * $t}}
    spans "record 1e-6 9e-5\nhold high 4e-6 4.5e-5\nstep 4.5e-5\n"
    failure [measure [file join $scratch ramp.txt]]
} -result {1 0 1}

test ring-times-no-record {ramp_times.txt without a record line} -body {
    wave 90e-6 {expr {0.8 + 2e3 * $t}}
    spans "hold high 4e-6 4.5e-5\n"
    failure [measure [file join $scratch ramp.txt]]
} -result {1 0 1}

# LONG RECORD
test ring-200k {a record of 200k samples} -body {
    wave 200e-6 {expr {0.8 + 0.0028 * sin(2 * $::pi * 20e6 * $t)}}
    spans "record 1e-6 2e-4\nhold high 5e-5 9e-5\nhold low 1.4e-4 1.8e-4\n"
    set figures [lindex [measure [file join $scratch ramp.txt]] 1]
    near $figures ring_mv 5.6 0.1
} -result ok

file delete -force $scratch
cleanupTests

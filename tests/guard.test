package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas guard.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] guard-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
source [file join $root tests files.tcl]

# Runs guard.tcl and returns {status figures stderr refused}, figures as a
# dict and refused as the names on 'guard:' lines.
proc measure {args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args > $out 2> $err} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    set text [slurp $out]
    set figures {}
    foreach {match name value} [regexp -all -line -inline {^(\S+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    set refused [lmap {match name} [regexp -all -line -inline {^guard: (\S+) (?:refused|withheld)} $text] {set name}]
    list $status $figures [string trim [slurp $err]] $refused
}

# Writes guard.txt and returns its path.
proc guard {text} {
    set path [file join $::scratch guard.txt]
    spit $path $text
    return $path
}

# Runs one point with one figure and returns pass or refused.
proc judge {temp vin vout foldr gate sinkr} {
    set path [guard "temp $temp\npoint before $vin $vout $foldr $gate $sinkr\nfigure step_mv 12.5 before\n"]
    lassign [measure -file $path] status figures message refused
    if {$message ne ""} {
        return "status $status: $message"
    }
    if {$status == 0 && [dict exists $figures step_mv] && [dict get $figures step_mv] eq "12.5" && $refused eq {}} {
        return pass
    }
    if {$status == 1 && [dict size $figures] == 0 && $refused eq {step_mv}} {
        return refused
    }
    return "figures $figures, refused $refused"
}

# Failed run: non-zero status, no figure, a message
proc failure {result} {
    lassign $result status figures message
    list [expr {$status != 0}] [dict size $figures] [expr {$message ne ""}]
}

# Four thermal voltages: 103.46 mV at 27 C, 123.45 mV at 85 C, 80.37 mV at
# -40 C. The edges below lie 1 mV either side of each limit.

# KNOWN ANSWERS
test guard-in-band {regulating loop with the output stage mid-swing} -body {
    judge 27 1.2 0.800 1.0 0.6 0.2
} -result pass

test guard-vout-low {VOUT just under and just over 0.768 V} -body {
    list [judge 27 1.2 0.767 1.0 0.6 0.2] [judge 27 1.2 0.769 1.0 0.6 0.2]
} -result {refused pass}

test guard-vout-high {VOUT just over and just under 0.832 V} -body {
    list [judge 27 1.2 0.833 1.0 0.6 0.2] [judge 27 1.2 0.831 1.0 0.6 0.2]
} -result {refused pass}

test guard-top-hot {GATE at the top of the swing, 85 C: FOLDR 1.1 V puts it at 0.94655 V} -body {
    list [judge 85 1.32 0.8 1.1 0.9456 0.2] [judge 85 1.32 0.8 1.1 0.9476 0.2]
} -result {pass refused}

test guard-top-hot-reversed {the same edge, outside first} -body {
    list [judge 85 1.32 0.8 1.1 0.9476 0.2] [judge 85 1.32 0.8 1.1 0.9456 0.2]
} -result {refused pass}

test guard-top-cold {GATE at the top of the swing, -40 C: FOLDR 0.9 V puts it at 0.78963 V} -body {
    list [judge -40 1.05 0.8 0.9 0.7886 0.2] [judge -40 1.05 0.8 0.9 0.7906 0.2]
} -result {pass refused}

test guard-bottom-cold {GATE at the bottom of the swing, -40 C: SINKR 0.15 V puts it at 0.26037 V} -body {
    list [judge -40 1.05 0.8 0.9 0.2614 0.15] [judge -40 1.05 0.8 0.9 0.2594 0.15]
} -result {pass refused}

test guard-bottom-cold-reversed {the same edge, outside first} -body {
    list [judge -40 1.05 0.8 0.9 0.2594 0.15] [judge -40 1.05 0.8 0.9 0.2614 0.15]
} -result {refused pass}

test guard-bottom-hot {GATE at the bottom of the swing, 85 C: SINKR 0.15 V puts it at 0.30345 V} -body {
    list [judge 85 1.32 0.8 1.1 0.3045 0.15] [judge 85 1.32 0.8 1.1 0.3025 0.15]
} -result {pass refused}

test guard-source {M4: VIN - FOLDR of 104.5 and 102.5 mV at 27 C} -body {
    list [judge 27 1.2 0.8 1.0955 0.6 0.2] [judge 27 1.2 0.8 1.0975 0.6 0.2]
} -result {pass refused}

test guard-source-reversed {M4, the short side first} -body {
    list [judge 27 1.2 0.8 1.0975 0.6 0.2] [judge 27 1.2 0.8 1.0955 0.6 0.2]
} -result {refused pass}

test guard-sink {M10: SINKR of 104.5 and 102.5 mV at 27 C} -body {
    list [judge 27 1.2 0.8 1.0 0.6 0.1045] [judge 27 1.2 0.8 1.0 0.6 0.1025]
} -result {pass refused}

test guard-sink-reversed {M10, the short side first} -body {
    list [judge 27 1.2 0.8 1.0 0.6 0.1025] [judge 27 1.2 0.8 1.0 0.6 0.1045]
} -result {refused pass}

test guard-sink-hot {M10: SINKR of 124.5 and 122.5 mV at 85 C} -body {
    list [judge 85 1.32 0.8 1.1 0.6 0.1245] [judge 85 1.32 0.8 1.1 0.6 0.1225]
} -result {pass refused}

# RAIL-BOUND LOOPS SEEN ON THE LANDED CIRCUIT
test guard-rail-fold {ff 85 C: FOLDR 0.83 V with GATE 0.77 V, even with VOUT in band} -body {
    list [judge 85 1.05 0.800 0.83 0.77 0.2] [judge 85 1.05 0.689 0.83 0.77 0.2]
} -result {refused refused}

test guard-rail-top {ff 85 C, 1.32 V, 20 uA: VOUT 0.817 V with GATE at the top of the swing} -body {
    judge 85 1.32 0.817 1.15 1.02655 0.2
} -result refused

# SEVERAL POINTS
test guard-first-fails {two points, the first refused: only the second's figure} -body {
    set path [guard "temp 27\npoint a 1.2 0.700 1.0 0.6 0.2\npoint b 1.2 0.800 1.0 0.6 0.2\nfigure x_mv 3 a\nfigure y_mv 4 b\n"]
    lassign [measure -file $path] status figures message refused
    list $status $figures $refused
} -result {1 {y_mv 4} x_mv}

test guard-last-fails {two points, the second refused: only the first's figure} -body {
    set path [guard "temp 27\npoint a 1.2 0.800 1.0 0.6 0.2\npoint b 1.2 0.700 1.0 0.6 0.2\nfigure x_mv 3 a\nfigure y_mv 4 b\n"]
    lassign [measure -file $path] status figures message refused
    list $status $figures $refused
} -result {1 {x_mv 3} y_mv}

test guard-final-fails {settling needs the point before and the final one} -body {
    set path [guard "temp 27\npoint before 1.2 0.800 1.0 0.6 0.2\npoint final 1.2 0.800 1.0 0.95 0.2\nfigure undershoot_mv 30 before\nfigure settle_us 1.2 before final\n"]
    lassign [measure -file $path] status figures message refused
    list $status $figures $refused
} -result {1 {undershoot_mv 30} settle_us}

test guard-repeated-name {one name printed for each of its points, in order} -body {
    set path [guard "temp 27\npoint a 1.2 0.800 1.0 0.6 0.2\npoint b 1.2 0.700 1.0 0.6 0.2\npoint c 1.2 0.800 1.0 0.6 0.2\nfigure step_mv 5 a\nfigure step_mv 6 b\nfigure step_mv 7 c\n"]
    measure -file $path
    regexp -all -line -inline {^(?:step_mv = \S+|guard: step_mv refused.*)$} [slurp [file join $scratch stdout.txt]]
} -result {{step_mv = 5} {guard: step_mv refused, at b, VOUT 0.7000 V is outside 0.768 to 0.832 V} {step_mv = 7}}

test guard-unrecorded-point {a figure naming a point that was not recorded is refused} -body {
    set path [guard "temp 27\npoint a 1.2 0.800 1.0 0.6 0.2\nfigure x_mv 3 a\nfigure y_mv 4 nowhere\n"]
    lassign [measure -file $path] status figures message refused
    list $status $figures $refused
} -result {1 {x_mv 3} y_mv}

# MEASUREMENT UNDER THE GUARD
set fake [file join $scratch fake.tcl]
spit $fake "puts {pm_a_deg = 50.1}\nputs {fu_a_hz = 1e5}\nputs {note: two files}\nputs {pm_b_deg = 60.2}\nputs {ring_mv = 1.5}\nexit \[lindex \$argv 0\]\n"

test guard-command {figures of a command, each under its own point} -body {
    set path [guard "temp 27\npoint a 1.2 0.800 1.0 0.6 0.2\npoint b 1.2 0.800 1.0 0.95 0.2\nneeds *_a_* a\nneeds *_b_* b\nneeds ring_mv a b\n"]
    lassign [measure -file $path [info nameofexecutable] $fake 0] status figures message refused
    list $status $figures $refused
} -result {1 {pm_a_deg 50.1 fu_a_hz 1e5} {pm_b_deg ring_mv}}

test guard-command-uncovered {a command figure that no 'needs' line covers is withheld} -body {
    set path [guard "temp 27\npoint a 1.2 0.800 1.0 0.6 0.2\nneeds *_a_* a\n"]
    lassign [measure -file $path [info nameofexecutable] $fake 0] status figures message refused
    list $status $figures $refused
} -result {1 {pm_a_deg 50.1 fu_a_hz 1e5} {pm_b_deg ring_mv}}

test guard-command-fails {a command that fails: no figure at all} -body {
    set path [guard "temp 27\npoint a 1.2 0.800 1.0 0.6 0.2\nfigure x_mv 3 a\nneeds * a\n"]
    failure [measure -file $path [info nameofexecutable] $fake 1]
} -result {1 0 1}

test guard-signoff-dir {no -file: guard.txt from SIGNOFF_DIR} -body {
    guard "temp 27\npoint a 1.2 0.800 1.0 0.6 0.2\nfigure x_mv 3 a\n"
    set env(SIGNOFF_DIR) $scratch
    set result [measure]
    unset env(SIGNOFF_DIR)
    lrange $result 0 1
} -result {0 {x_mv 3}}

# BAD INPUT
# Every case starts from a good file and breaks one thing.
set good "temp 27\npoint a 1.2 0.800 1.0 0.6 0.2\nfigure x_mv 3 a\n"

proc broken {edit} {
    set lines [split [string trim $::good] \n]
    failure [measure -file [guard [join [apply [list lines $edit] $lines] \n]\n]]
}

test guard-good {the good file passes} -body {
    lrange [measure -file [guard $good]] 0 1
} -result {0 {x_mv 3}}

test guard-missing {missing guard.txt} -body {
    failure [measure -file [file join $scratch absent.txt]]
} -result {1 0 1}

test guard-empty {empty guard.txt} -body {
    broken {list ""}
} -result {1 0 1}

test guard-not-number {a voltage that is not a number} -body {
    broken {lreplace $lines 1 1 "point a 1.2 0.800 1.0 abc 0.2"}
} -result {1 0 1}

test guard-not-finite {a voltage that is not finite} -body {
    broken {lreplace $lines 1 1 "point a 1.2 nan 1.0 0.6 0.2"}
} -result {1 0 1}

test guard-short-point {a point one voltage short} -body {
    broken {lreplace $lines 1 1 "point a 1.2 0.800 1.0 0.6"}
} -result {1 0 1}

test guard-long-point {a point one voltage long} -body {
    broken {lreplace $lines 1 1 "point a 1.2 0.800 1.0 0.6 0.2 0.1"}
} -result {1 0 1}

test guard-twice {a point recorded twice} -body {
    broken {linsert $lines 2 "point a 1.2 0.800 1.0 0.6 0.2"}
} -result {1 0 1}

test guard-no-temp {no temperature} -body {
    broken {lrange $lines 1 end}
} -result {1 0 1}

test guard-two-temps {two temperatures} -body {
    broken {linsert $lines 1 "temp 85"}
} -result {1 0 1}

test guard-absolute-zero {a temperature below absolute zero} -body {
    broken {lreplace $lines 0 0 "temp -300"}
} -result {1 0 1}

test guard-no-point {no point at all} -body {
    broken {lreplace $lines 1 1}
} -result {1 0 1}

test guard-unguarded {a figure that names no point} -body {
    broken {lreplace $lines 2 2 "figure x_mv 3"}
} -result {1 0 1}

test guard-figure-garbled {a figure value that is not a number} -body {
    broken {lreplace $lines 2 2 "figure x_mv 3mV a"}
} -result {1 0 1}

test guard-unknown {an unknown line} -body {
    broken {linsert $lines 1 "vout 0.8"}
} -result {1 0 1}

test guard-no-arguments {neither -file nor SIGNOFF_DIR} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [lindex [measure] 0]
    array set env $saved
    return $status
} -result 2

file delete -force $scratch
cleanupTests

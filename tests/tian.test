package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas tian.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tian-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
source [file join $root tests files.tcl]

# Runs tian.tcl and returns {status figures stderr}, figures as a dict.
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

# Runs tests/cases/tian_NAME.cir once and returns the text of tian_NAME.txt.
proc simulate {name} {
    set folder [file join $::scratch sim]
    set output [file join $folder tian_$name.txt]
    if {![file exists $output]} {
        file mkdir $folder
        file copy -force [file join $::cases tian_$name.cir] $folder
        set here [pwd]
        cd $folder
        set failed [catch {exec ngspice -b tian_$name.cir > $name.log 2>@1} message]
        cd $here
        if {$failed || ![file exists $output]} {
            error "ngspice on tian_$name.cir wrote no tian_$name.txt: $message"
        }
    }
    slurp $output
}

# Fills a fresh folder with tian_NAME.txt files and returns its path.
proc folder {args} {
    set path [file join $::scratch run]
    file delete -force $path
    file mkdir $path
    foreach {name text} $args {
        spit [file join $path tian_$name.txt] $text
    }
    return $path
}

# KNOWN ANSWERS
# Expected figures are the unity crossings of the closed-form loop gain of
# each deck. pm62 and pm30: T = 1000 / ((1 + s/p1)(1 + s/p2)) with p1 = 99.5 Hz
# and p2 = 1 / (2 pi 800 ohm Co), 166 kHz for 1.2 nF and 29.3 kHz for 6.8 nF.
# unstable: 1e5 with poles at 9.95 Hz, 100 kHz and 293 kHz. Tolerances allow
# for the 50 points per decade of the decks.
test tian-pm62 {two-pole loop, 62 degrees} -body {
    set result [measure [folder pm62 [simulate pm62]]]
    set figures [lindex $result 1]
    list [lindex $result 0] [near $figures pm_pm62_deg 62.14 0.3] [near $figures fu_pm62_hz 87.89e3 900]
} -result {0 ok ok}

test tian-pm30 {two-pole loop, 30 degrees} -body {
    set result [measure [folder pm30 [simulate pm30]]]
    set figures [lindex $result 1]
    list [lindex $result 0] [near $figures pm_pm30_deg 30.38 0.3] [near $figures fu_pm30_hz 50.13e3 500]
} -result {0 ok ok}

test tian-unstable {three-pole loop, negative margin} -body {
    set result [measure [folder unstable [simulate unstable]]]
    set figures [lindex $result 1]
    list [lindex $result 0] [near $figures pm_unstable_deg -21.13 0.3] [near $figures fu_unstable_hz 263.1e3 2600]
} -result {0 ok ok}

test tian-never-crosses {loop gain 0.5 never reaches unity} -body {
    failure [measure [folder low [simulate low]]]
} -result {1 0 1}

test tian-signoff-dir {no argument: files from SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [folder pm62 [simulate pm62]]
    set result [measure]
    unset env(SIGNOFF_DIR)
    list [lindex $result 0] [near [lindex $result 1] pm_pm62_deg 62.14 0.3]
} -result {0 ok}

# WORST OF SEVERAL
# notch: crossings at 9.54 kHz (13.3 degrees), 10.56 kHz (159.1) and 82.3 kHz
# (63.6). resonance: 115.7 kHz (79.9), 243.6 kHz (51.1) and 319.2 kHz (-33.3),
# where the phase turns fast, so its margin is allowed 1 degree.
test tian-worst-first {three crossings, the worst first} -body {
    set result [measure [folder notch [simulate notch]]]
    set figures [lindex $result 1]
    list [lindex $result 0] [near $figures pm_notch_deg 13.32 0.5] [near $figures fu_notch_hz 9541 95]
} -result {0 ok ok}

test tian-worst-last {three crossings, the worst last} -body {
    set result [measure [folder resonance [simulate resonance]]]
    set figures [lindex $result 1]
    list [lindex $result 0] [near $figures pm_resonance_deg -33.27 1.0] [near $figures fu_resonance_hz 319.2e3 3200]
} -result {0 ok ok}

test tian-two-files {two files, the lower margin read first} -body {
    set result [measure [folder a [simulate pm30] b [simulate pm62]]]
    set figures [lindex $result 1]
    list [lindex $result 0] [near $figures pm_a_deg 30.38 0.3] [near $figures pm_b_deg 62.14 0.3] [dict size $figures]
} -result {0 ok ok 4}

test tian-two-files-swapped {two files, the lower margin read last} -body {
    set result [measure [folder a [simulate pm62] b [simulate pm30]]]
    set figures [lindex $result 1]
    list [lindex $result 0] [near $figures pm_a_deg 62.14 0.3] [near $figures pm_b_deg 30.38 0.3] [dict size $figures]
} -result {0 ok ok 4}

# BAD INPUT
# Each case starts from the pm62 output and breaks one thing.
proc broken {edit} {
    set lines [split [string trim [simulate pm62]] \n]
    failure [measure [folder pm62 [join [apply [list lines $edit] $lines] \n]\n]]
}

test tian-missing {folder without tian files} -body {
    failure [measure [folder]]
} -result {1 0 1}

test tian-missing-folder {folder that does not exist} -body {
    failure [measure [file join $scratch absent]]
} -result {1 0 1}

test tian-empty {empty file} -body {
    broken {list ""}
} -result {1 0 1}

test tian-not-number {a value that is not a number} -body {
    broken {lreplace $lines 100 100 [lreplace [lindex $lines 100] 4 4 abc]}
} -result {1 0 1}

test tian-not-finite {a value that is not finite} -body {
    broken {lreplace $lines 100 100 [lreplace [lindex $lines 100] 4 4 nan]}
} -result {1 0 1}

test tian-column-missing {a row one column short} -body {
    broken {lreplace $lines 100 100 [lrange [lindex $lines 100] 0 end-1]}
} -result {1 0 1}

test tian-no-header {header line missing} -body {
    broken {lrange $lines 1 end}
} -result {1 0 1}

test tian-runs-swapped {current run written first} -body {
    broken {lmap line $lines {concat [lrange $line 9 end] [lrange $line 0 8]}}
} -result {1 0 1}

test tian-one-bad-file {one good and one garbled file: no figure at all} -body {
    set lines [split [string trim [simulate pm62]] \n]
    failure [measure [folder a [simulate pm30] b [join [lrange $lines 1 end] \n]]]
} -result {1 0 1}

file delete -force $scratch
cleanupTests

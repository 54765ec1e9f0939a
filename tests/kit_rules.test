package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout kit_rules.py]
set writer [file join $root tests rects_to_gds.py]
set cases [file join $root tests cases kit_rules]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kit-rules-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# The rules run in KLayout's Python module, which the machine's PYTHON_EXE
# carries. Without it every case fails rather than being skipped.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# HELPERS
# Runs the rules on a GDS and returns {status lines}.
proc rules {gds} {
    set status 0
    if {[catch {exec $::python $::script $gds 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [split [string trim $output] \n]
}

# Writes the rectangles of a case to GDS and runs the rules on it.
proc judge {name} {
    set gds [file join $::scratch $name.gds]
    exec $::python $::writer [file join $::cases $name.txt] $gds
    rules $gds
}

proc verdict {name} {
    lassign [judge $name] status lines
    list $status [lindex $lines end]
}

proc failing {name} {
    lassign [judge $name] status lines
    lmap line $lines {
        if {![regexp {^(\S+).*: (\d+) (?:violations|N\+ areas)} $line -> rule count]} continue
        list $rule $count
    }
}

# LU.B
test lu-near {a tie 13 um away passes} -body {
    verdict lu_near
} -result {0 {kit_rules: PASS}}

test lu-far-strip {every part of an N+ strip counts, not only its near end} -body {
    lassign [judge lu_far_strip] status lines
    list $status [regexp {within \(18\.000, 0\.000\) to \(30\.000, 1\.000\)} [join $lines]]
} -result {1 1}

test lu-diagonal-in {far corner 19.8 um from the tie passes} -body {
    verdict lu_diagonal_in
} -result {0 {kit_rules: PASS}}

test lu-diagonal-in-mirror {the same below and left of the N+ area} -body {
    verdict lu_diagonal_in_mirror
} -result {0 {kit_rules: PASS}}

test lu-diagonal-out {far corner 20.2 um from the tie fails} -body {
    failing lu_diagonal_out
} -result {{LU.b 1}}

test lu-diagonal-out-mirror {the same below and left of the N+ area} -body {
    failing lu_diagonal_out_mirror
} -result {{LU.b 1}}

test lu-far-40 {a tie at twice the reach fails} -body {
    failing lu_far_40
} -result {{LU.b 1}}

test lu-no-tie {N+ with no tie at all fails} -body {
    failing lu_no_tie
} -result {{LU.b 1}}

test lu-in-well {N+ inside a well needs no substrate tie} -body {
    verdict lu_in_well
} -result {0 {kit_rules: PASS}}

test lu-two-far-first {one far N+ area is found with the far one first} -body {
    failing lu_two_far_first
} -result {{LU.b 1}}

test lu-two-near-first {one far N+ area is found with the near one first} -body {
    failing lu_two_near_first
} -result {{LU.b 1}}

# METAL1
test m1-wide-close {0.20 um beside a 0.5 um line fails} -body {
    failing m1_wide_close
} -result {{Metal1 1}}

test m1-wide-close-right {the same with the wide line on the right} -body {
    failing m1_wide_close_right
} -result {{Metal1 1}}

test m1-wide-ok {0.22 um beside a 0.5 um line passes} -body {
    verdict m1_wide_ok
} -result {0 {kit_rules: PASS}}

test m1-narrow-close {0.20 um between two 0.28 um lines is not this rule} -body {
    verdict m1_narrow_close
} -result {0 {kit_rules: PASS}}

test m1-short-run {a run of 0.9 um is not this rule} -body {
    verdict m1_short_run
} -result {0 {kit_rules: PASS}}

test m1-huge-close {0.5 um between 11 um lines over 12 um fails the 0.6 um rule alone} -body {
    lassign [judge m1_huge_close] status lines
    list $status [lsearch -all -inline -glob $lines {*violations*}]
} -result {1 {{Metal1 space 0.6 um beside lines wider than 10 um over a run above 10 um: 1 violations, first near (11.000, 0.000) um} {kit_rules: FAIL, 1 violations}}}

test m1-huge-ok {0.6 um between 11 um lines passes} -body {
    verdict m1_huge_ok
} -result {0 {kit_rules: PASS}}

# METAL2 TO METAL5
test m2-wide-close {0.23 um beside a 0.45 um line fails} -body {
    failing m2_wide_close
} -result {{Metal2 1}}

test m2-wide-ok {0.24 um beside a 0.45 um line passes} -body {
    verdict m2_wide_ok
} -result {0 {kit_rules: PASS}}

test m2-medium-close {0.35 um lines are not wide on Metal2} -body {
    verdict m2_medium_close
} -result {0 {kit_rules: PASS}}

test m3-wide-close {Metal3 keeps the Metal2 rule} -body {
    failing m3_wide_close
} -result {{Metal3 1}}

test m4-wide-close {Metal4 keeps the Metal2 rule} -body {
    failing m4_wide_close
} -result {{Metal4 1}}

test m5-wide-close {Metal5 keeps the Metal2 rule} -body {
    failing m5_wide_close
} -result {{Metal5 1}}

# TOPMETAL2
test tm2-close {4.9 um between 6 um lines over 60 um fails} -body {
    failing tm2_close
} -result {{TopMetal2 1}}

test tm2-ok {5 um between 6 um lines over 60 um passes} -body {
    verdict tm2_ok
} -result {0 {kit_rules: PASS}}

test tm2-short-run {a run of 40 um is not this rule} -body {
    verdict tm2_short_run
} -result {0 {kit_rules: PASS}}

# BAD INPUT
test missing-file {a missing layout fails} -body {
    lassign [rules [file join $scratch nothing.gds]] status lines
    list $status [string match {kit_rules: *not a readable layout*} [lindex $lines end]]
} -result {2 1}

test garbled-file {a file that is not a layout fails} -setup {
    set garbled [file join $scratch garbled.gds]
    set handle [open $garbled w]
    puts $handle "this is not a layout"
    close $handle
} -body {
    lassign [rules $garbled] status lines
    list $status [string match {kit_rules: *not a readable layout*} [lindex $lines end]]
} -result {2 1}

test no-arguments {no layout named is a usage error} -body {
    set status 0
    if {[catch {exec $python $script 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set status
} -result 2

file delete -force $scratch
cleanupTests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout cinreg_core.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout-source-test-[pid]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# HELPERS
source [file join $root tests files.tcl]

# Draws one block from a copy of xschem/src with the line of one device left
# out, and returns {gds errors}: whether the block's GDS was written, and the
# script errors that Magic logged.
proc draw {block {missing ""}} {
    global env
    file delete -force $::scratch
    file mkdir [file join $::scratch xschem src]
    foreach path [glob [file join $::root xschem src *.tcl]] {
        set lines [split [slurp $path] \n]
        if {$missing ne ""} {
            set lines [lsearch -all -inline -not -regexp $lines "^\\S+ $missing "]
        }
        spit [file join $::scratch xschem src [file tail $path]] [join $lines \n]
    }
    set env(CINREG_ONLY) $block
    set log [file join $::scratch magic.log]
    set here [pwd]
    cd $::scratch
    catch {exec magic -dnull -noconsole -rcfile $::magicrc $::script < /dev/null > $log 2>@1}
    cd $here
    set gds [file exists [file join $::scratch build gds $block.gds]]
    list $gds [regexp -all -line -inline {^Error parsing.*$} [slurp $log]]
}

# Whether the block stopped with an error that names the device.
proc stopped {result device} {
    lassign $result gds errors
    list $gds [llength $errors] [string match "*$device*" [lindex $errors 0]]
}

# COMPLETE SOURCES
test divider_complete {the full sources draw the divider} {
    draw cinreg_divider
} {1 {}}

# MISSING DEVICES
# Each block reads its sizes from the sources, and a device that is not
# there stops the script rather than taking a size of its own.
test divider_unit {a divider unit missing stops the divider} {
    stopped [draw cinreg_divider R3] R3
} {0 1 1}

test divider_capacitor {CFF missing stops the divider} {
    stopped [draw cinreg_divider CFF] CFF
} {0 1 1}

test bias_core {a transistor of the core mirror missing stops the bias} {
    stopped [draw cinreg_bias MGM] MGM
} {0 1 1}

test bias_resistor {R3 missing stops the bias} {
    stopped [draw cinreg_bias R3] R3
} {0 1 1}

test pass_sink {MLEAKTOPS missing stops the pass stage} {
    stopped [draw cinreg_pass MLEAKTOPS] MLEAKTOPS
} {0 1 1}

test power_section {MSENSE missing stops the script before any block} {
    stopped [draw cinreg_divider MSENSE] MSENSE
} {0 1 1}

file delete -force $scratch
cleanupTests

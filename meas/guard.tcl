namespace eval guard {
    variable band {0.768 0.832}  ;# V, VOUT in regulation
    variable margin 0.030        ;# V, GATE inside its saturated swing
    variable thermals 4          ;# kT/q across each device at the edge of saturation
    variable boltzmann 8.617333262e-5 ;# V/K, k/q
}

# READING
proc guard::read_text {path} {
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

proc guard::number {token} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]
            || abs(double($token)) > 1e300} {
        error "not a finite number: '$token'"
    }
    expr {double($token)}
}

proc guard::name {token} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $token]} {
        error "not a name: '$token'"
    }
    return $token
}

# Returns a dict: temp, points {NAME {vin vout foldr gate sinkr}}, figures
# {{NAME VALUE POINTS} ...} in file order and needs {{PATTERN POINTS} ...}.
proc guard::read_file {path} {
    set temp {}
    set points [dict create]
    set figures {}
    set needs {}
    set count 0
    foreach line [split [read_text $path] \n] {
        incr count
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[catch {
            switch -- [lindex $words 0] {
                temp {
                    if {[llength $words] != 2 || $temp ne {}} {
                        error "expected one line 'temp CELSIUS'"
                    }
                    set temp [number [lindex $words 1]]
                    if {$temp < -273.15} {
                        error "temperature $temp C is below absolute zero"
                    }
                }
                point {
                    if {[llength $words] != 7} {
                        error "expected 'point NAME VIN VOUT FOLDR GATE SINKR'"
                    }
                    set point [name [lindex $words 1]]
                    if {[dict exists $points $point]} {
                        error "point $point appears twice"
                    }
                    dict set points $point [lmap token [lrange $words 2 end] {number $token}]
                }
                figure {
                    if {[llength $words] < 4} {
                        error "expected 'figure NAME VALUE POINT ...'"
                    }
                    number [lindex $words 2]
                    lappend figures [list [name [lindex $words 1]] [lindex $words 2] \
                        [lmap token [lrange $words 3 end] {name $token}]]
                }
                needs {
                    if {[llength $words] < 3 || ![regexp {^[A-Za-z0-9_*?]+$} [lindex $words 1]]} {
                        error "expected 'needs PATTERN POINT ...'"
                    }
                    lappend needs [list [lindex $words 1] [lmap token [lrange $words 2 end] {name $token}]]
                }
                default {
                    error "unknown line"
                }
            }
        } message]} {
            error "$path: line $count: $message: '[string trim $line]'"
        }
    }
    if {$temp eq {}} {
        error "$path: no 'temp CELSIUS' line"
    }
    if {[dict size $points] == 0} {
        error "$path: no 'point' line"
    }
    dict create temp $temp points $points figures $figures needs $needs
}

# THE CHECK
# Returns {} for a loop with gain, else why not. The output branch is
# VIN - M4 - FOLDR - M6 - GATE - M8 - SINKR - M10 - VSS, and each device
# counts as saturated with 4 kT/q across it.
proc guard::check {temp voltages} {
    variable band
    variable margin
    variable thermals
    variable boltzmann
    lassign $voltages vin vout foldr gate sinkr
    lassign $band low high
    set saturation [expr {$thermals * $boltzmann * ($temp + 273.15)}]
    set top [expr {$foldr - $saturation - $margin}]
    set bottom [expr {$sinkr + $saturation + $margin}]

    set reasons {}
    if {$vout < $low || $vout > $high} {
        lappend reasons [format "VOUT %.4f V is outside %.3f to %.3f V" $vout $low $high]
    }
    if {$vin - $foldr < $saturation} {
        lappend reasons [format "M4 has %.1f mV (VIN - FOLDR), under 4 kT/q of %.1f mV" \
            [expr {1e3 * ($vin - $foldr)}] [expr {1e3 * $saturation}]]
    }
    if {$sinkr < $saturation} {
        lappend reasons [format "M10 has %.1f mV (SINKR), under 4 kT/q of %.1f mV" \
            [expr {1e3 * $sinkr}] [expr {1e3 * $saturation}]]
    }
    if {$gate > $top} {
        lappend reasons [format "GATE %.4f V is above %.4f V (FOLDR %.4f V less 4 kT/q and 30 mV)" \
            $gate $top $foldr]
    }
    if {$gate < $bottom} {
        lappend reasons [format "GATE %.4f V is below %.4f V (SINKR %.4f V plus 4 kT/q and 30 mV)" \
            $gate $bottom $sinkr]
    }
    join $reasons ", "
}

# Returns {} when every point passes, else the reason for the first that fails.
proc guard::verdict {guard points} {
    foreach point $points {
        if {![dict exists $guard points $point]} {
            return "no operating point '$point' was recorded"
        }
        set reason [check [dict get $guard temp] [dict get $guard points $point]]
        if {$reason ne ""} {
            return "at $point, $reason"
        }
    }
    return {}
}

# MEASUREMENT RUN UNDER THE GUARD
# Returns its figure lines {NAME LINE} and its other output.
proc guard::run {command} {
    if {[catch {exec {*}$command 2>@1} output]} {
        error "[join $command] failed: $output"
    }
    set figures {}
    set other {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = \S+$} $line -> figure]} {
            lappend figures [list $figure $line]
        } elseif {[string trim $line] ne ""} {
            lappend other $line
        }
    }
    list $figures $other
}

# MAIN
# Usage: tclsh meas/guard.tcl [-file GUARD] [COMMAND ...]. GUARD defaults to
# $SIGNOFF_DIR/guard.txt. The deck writes it with echo, one record a line:
#     temp CELSIUS                          the run's temperature
#     point NAME VIN VOUT FOLDR GATE SINKR   node voltages at one instant
#     figure NAME VALUE POINT ...            a figure of the deck
#     needs PATTERN POINT ...                figures of COMMAND that match
# A figure is printed only when every point that it names passes the check;
# otherwise a 'guard:' line says why. A figure of COMMAND that no 'needs'
# line covers is withheld. A garbled file or a failed COMMAND prints no
# figure at all and exits 1. A refused or withheld figure also exits 1,
# after the rest are printed, because a row judged on its other values
# would read as met.
proc guard::main {arguments} {
    if {[lindex $arguments 0] eq "-file"} {
        if {[llength $arguments] < 2} {
            puts stderr "usage: tclsh meas/guard.tcl \[-file GUARD\] \[COMMAND ...\]"
            return 2
        }
        set path [lindex $arguments 1]
        set command [lrange $arguments 2 end]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) guard.txt]
        set command $arguments
    } else {
        puts stderr "usage: tclsh meas/guard.tcl \[-file GUARD\] \[COMMAND ...\] (or set SIGNOFF_DIR)"
        return 2
    }

    set lines {}
    if {[catch {
        set guard [read_file $path]
        foreach figure [dict get $guard figures] {
            lassign $figure name value points
            set reason [verdict $guard $points]
            if {$reason eq ""} {
                lappend lines "$name = $value"
            } else {
                lappend lines "guard: $name refused, $reason"
            }
        }
        if {[llength $command] > 0} {
            lassign [run $command] figures other
            lappend lines {*}$other
            foreach figure $figures {
                lassign $figure name line
                set points {}
                set covered 0
                foreach need [dict get $guard needs] {
                    lassign $need pattern needed
                    if {[string match $pattern $name]} {
                        lappend points {*}$needed
                        set covered 1
                    }
                }
                set reason [verdict $guard $points]
                if {!$covered} {
                    lappend lines "guard: $name withheld, no 'needs' line covers it"
                } elseif {$reason eq ""} {
                    lappend lines $line
                } else {
                    lappend lines "guard: $name refused, $reason"
                }
            }
        }
    } message]} {
        puts stderr "guard: $message"
        return 1
    }
    puts [join $lines \n]
    if {[lsearch -glob $lines "guard: *"] >= 0} {
        return 1
    }
    return 0
}

exit [guard::main $argv]

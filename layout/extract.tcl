drc off
# CELL.gds and CELL.ports from extract_names.py, in build/pex, where this runs
set cell $env(CELL)
gds read $cell.gds
load $cell
select top cell
expand

# CAPACITANCE ONLY
extract do local
extract no resistance
extract all

# FLAT, PARALLEL FINGERS MERGED
ext2spice hierarchy off
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $cell.spice

# Magic lists the top cell's labelled nets as ports and can leave one out, so
# the subcircuit takes the ports of the schematic.
set file [open $cell.ports]
set ports [string trim [read $file]]
close $file
set file [open $cell.spice]
set text [read $file]
close $file
regsub -line "^\\.subckt $cell .*\$" $text $ports text
# the kit's MOS models leave out their estimate of the wiring after layout
regsub -all -line {^(X\S+ .* sg13_lv_[np]mos .*)$} $text {\1 pre_layout=0} text

# A resistor body is a node of its own that carries only capacitance, and
# ngspice finds no operating point with it floating. It gets 1e15 Ohm to VSS,
# as in signoff's own extraction.
#
# Magic writes the coupling capacitors in an order, and with their terminals
# in an order, that change from run to run. The order sets ngspice's node
# numbering and so the path of its operating-point search, and one mismatch
# sample at ss -40 C converged in one order and not in another. The
# capacitors are therefore taken out here, each with its terminals sorted,
# and written back below, sorted and renumbered before the ties, so that the
# same layout always gives the same netlist.
set terminals {}
set loose {}
set capacitors {}
set others {}
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
        X* {
            foreach word [lrange $words 1 end-1] {
                if {[string first = $word] >= 0} {
                    break
                }
                dict set terminals $word 1
            }
        }
        C* {
            lappend loose {*}[lrange $words 1 2]
            lappend capacitors [list {*}[lsort [lrange $words 1 2]] {*}[lrange $words 3 end]]
            continue
        }
    }
    lappend others $line
}
set count 0
set ties {}
foreach node [lsort -unique $loose] {
    if {![dict exists $terminals $node] && [lsearch -exact $ports $node] < 0 && $node ne "0"} {
        append ties "Rfloat[incr count] $node VSS 1e15\n"
    }
}
set count 0
set sorted {}
foreach capacitor [lsort $capacitors] {
    append sorted "C[incr count] [join $capacitor]\n"
}
set text [join $others "\n"]
regsub -line {^\.ends.*$} $text "$sorted$ties&" text

set file [open $cell.spice w]
puts -nonewline $file $text
close $file
quit -noprompt

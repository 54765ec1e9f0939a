set out [file normalize build/gds]
file mkdir $out
drc off
snap internal

# HELPERS

# Every pin of a placed generator cell, in the coordinates of the cell being drawn.
proc place {name device x y args} {
    global pins made current
    box values ${x}um ${y}um ${x}um ${y}um
    set key [list $device {*}$args]
    if {[info exists made($key)]} {
        # A second generator call with the same values would draw into the same cell again.
        getcell $made($key)
        identify $name
    } else {
        magic::gencell sg13g2::$device $name {*}$args
        set made($key) [instance list celldef $name]
    }
    select cell $name
    set box [select bbox]
    set pins($name.bbox) $box
    lassign $box px py
    load [instance list celldef $name]
    select top cell
    lassign [select bbox] cx cy
    for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
        set port [port $index name]
        findlabel $port
        lassign [box values] lx ly
        set pins($name.$port) [list [snap [expr {$lx + $px - $cx}]] [snap [expr {$ly + $py - $cy}]]]
    }
    load $current
    select clear
}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc pin {name port} {
    global pins
    return $pins($name.$port)
}

proc bbox {name} {
    global pins
    return $pins($name.bbox)
}

proc x {name port} { lindex [pin $name $port] 0 }
proc y {name port} { lindex [pin $name $port] 1 }

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Straight segment, squared off half a width past both ends.
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire $layer ($x1 $y1) ($x2 $y2) is not straight"
    }
}

# Via stack from metal level "from" up to "to". TopVia1 is drawn at TopMetal1's width.
proc via {x y from to {size 0.6}} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level == 5 ? 1.0 : $size / 2.0}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    if {$to == 6} {
        rect metal6 [expr {$x - 1.4}] [expr {$y - 1.4}] [expr {$x + 1.4}] [expr {$y + 1.4}]
    }
}

# Each port's place in its block is kept, for the core's wiring.
proc port_label {name layer x y {size 0.6}} {
    global current portplaces
    lappend portplaces($current,$name) [list $x $y $layer]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    select area label
    port make
    select clear
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# ROWS AND TRACKS
# Devices stand in one row. Drains, sources, plates and resistor ends drop on
# Metal3 to a Metal4 track of their net below the row, and gates rise to a
# track above it. A net with tracks on both sides is joined at a junction.

proc row_start {} {
    global row
    array unset row
    set row(x) 0.0
    set row(top) 0.0
    set row(bottom) 0.0
    set row(lower) {}
    set row(upper) {}
    set row(extent) {0 0 0 0}
    set row(junctions) {}
    set row(dummies) 0
    set row(group_top) -1e9
}

proc grow_extent {left bottom right top} {
    global row
    lassign $row(extent) x1 y1 x2 y2
    set row(extent) [list [expr {min($x1, $left)}] [expr {min($y1, $bottom)}] \
        [expr {max($x2, $right)}] [expr {max($y2, $top)}]]
}

proc advance {name {gap 1.0} {tall 0}} {
    global row
    lassign [bbox $name] left bottom right top
    set row(x) [expr {$right + $gap}]
    if {!$tall} {
        set row(top) [expr {max($row(top), $top)}]
        set row(group_top) [expr {max($row(group_top), $top)}]
    }
    set row(bottom) [expr {min($row(bottom), $bottom)}]
    grow_extent $left $bottom $right $top
}

# A drop or rise is a Metal3 line, or with layer metal5 a Metal5 line for a strap
# that already fills Metal3 and Metal4.
proc drop {net x y {layer metal3}} {
    global row
    lappend row(lower) [list $net $x $y $layer]
}

proc rise {net x y {layer metal3}} {
    global row
    lappend row(upper) [list $net $x $y $layer]
}

# Drain, gate and source nets. The bulk is the row's tie strip. Drain and source leave
# their strips sideways on Metal1 and Metal2, which gives the short-channel
# devices room for two Metal3 drops and the narrow strips their Metal1 area.
proc mos {name type drain gate source w l {nf 1} {bus ""}} {
    global row pins
    # On a narrow long gate the generator's poly contact comes within 0.12 um of the
    # strips' Metal1 (M1.b), so such a gate gets its own contact on a poly neck.
    set neck [expr {$w < 0.3 && $l > 2}]
    set contacts [expr {$neck ? 0 : 1}]
    place $name sg13_lv_$type $row(x) 0 w $w l $l nf $nf conn_gates 1 viagate 0 botc 0 topc $contacts
    lassign [bbox $name] left bottom right top
    set middle [expr {($left + $right) / 2.0}]
    if {$neck} {
        set centre [y $name D]
        set contact [expr {$centre + $w / 2.0 + 0.55}]
        rect poly [expr {$middle - 0.15}] [expr {$centre + $w / 2.0 + 0.05}] [expr {$middle + 0.15}] [expr {$contact + 0.15}]
        pad pc $middle $contact 0.3 0.3
        set pins($name.G) [list $middle $contact]
        set top [expr {max($top, $contact + 0.15)}]
    }
    # The generator labels the strips of a multi-finger device ambiguously, so they
    # are counted from the first two at its pitch, drains on the even ones.
    set ports {}
    if {$nf > 1} {
        lassign [pin $name D0] first y
        set pitch [expr {[x $name S1] - $first}]
        # an exit reaches 0.6 um past its strip, and the next strip's Metal1 needs 0.18 um more
        if {$pitch < 0.93} {
            error "$name: strips [format %.2f $pitch] um apart leave no room for the sideways exits; draw single fingers"
        }
        for {set index 0} {$index <= $nf} {incr index} {
            lappend ports [expr {$index % 2 ? "S$index" : "D$index"}] \
                [list [snap [expr {$first + $index * $pitch}]] $y]
        }
        lappend ports G [pin $name G]
    } else {
        foreach key [array names pins $name.*] {
            lappend ports [lindex [split $key .] end] $pins($key)
        }
    }
    foreach {port spot} $ports {
        lassign $spot x y
        switch -glob $port {
            D* - S* {
                set net [expr {[string index $port 0] eq "D" ? $drain : $source}]
                set side [expr {$x < $middle ? -1 : 1}]
                set out [expr {$x + $side * 0.45}]
                rect metal1 $x [expr {$y - 0.105}] [expr {$out + $side * 0.15}] [expr {$y + 0.105}]
                rect metal2 $x [expr {$y - 0.15}] [expr {$out + $side * 0.15}] [expr {$y + 0.15}]
                via $out $y 2 3 0.3
                # a diode's drain joins its gate above the row
                if {$net eq $gate} {
                    rise $net $out $y
                } else {
                    drop $net $out $y
                }
            }
            G - G0 {
                if {$bus ne ""} {
                    # onto the mirror's own Metal2 gate line number $bus, drawn
                    # by the mirror once it knows its tallest unit
                    lappend row(stubs) [list $gate $x $y $top $bus]
                    continue
                }
                set stub [expr {$top + 0.6}]
                rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $stub
                via $x $stub 1 3 0.3
                pad metal2 $x $stub 0.3 0.5
                rise $gate $x $stub
            }
        }
    }
    advance $name 2.0
}

# A member's fingers: the last of {name fingers}, the fifth of a mirror's member.
proc fingers {member} {
    lindex $member [expr {[llength $member] >= 5 ? 4 : 1}]
}

# Names of the members, each as often as its fingers, spread evenly.
proc spread {members} {
    set total 0
    foreach member $members {
        set count([lindex $member 0]) 0
        incr total [fingers $member]
    }
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set lag -1e9
        foreach member $members {
            set name [lindex $member 0]
            set fingers [fingers $member]
            set behind [expr {double($fingers) * ($slot + 1) / $total - $count($name)}]
            if {$count($name) < $fingers && $behind > $lag} {
                set lag $behind
                set best $name
            }
        }
        lappend order $best
        incr count($best)
    }
    return $order
}

# Units of several transistors, spread evenly or in the order given, a dummy
# at each end. Each member is {name drain gate source fingers}, with the unit's
# own width after the fingers where it differs from w, and after that the
# unit's own number of strips where it has more than one.
proc mirror {type w l members {order {}}} {
    global row
    set rail [expr {$type eq "nmos" ? "VSS" : "VIN"}]
    foreach member $members {
        if {![info exists row(placed,[lindex $member 0])]} {
            set row(placed,[lindex $member 0]) 0
        }
    }
    if {![llength $order]} {
        set order [spread $members]
    }

    # the units of one gate net share a Metal2 line above the row and rise once
    set gates {}
    foreach member $members {
        if {[lindex $member 2] ni $gates} {
            lappend gates [lindex $member 2]
        }
    }
    foreach net $gates {
        set row(bus,$net) {}
    }
    set row(stubs) {}
    set first [lindex $members 0 0]
    mos ${first}_DUMMY[incr row(dummies)] $type $rail $rail $rail $w $l
    # Every other unit is turned about (its drain on the right), so that neighbours
    # face each other with the same net and their drops do not couple.
    set flip 0
    foreach name $order {
        lassign [lsearch -inline -index 0 $members $name] name drain gate source fingers width strips
        if {$width eq ""} {
            set width $w
        }
        if {$strips eq ""} {
            set strips 1
        }
        if {$flip} {
            lassign [list $source $drain] drain source
        }
        mos ${name}_$row(placed,$name) $type $drain $gate $source $width $l $strips [lsearch $gates $gate]
        incr row(placed,$name)
        set flip [expr {!$flip}]
    }
    mos ${first}_DUMMY[incr row(dummies)] $type $rail $rail $rail $w $l
    set tallest [tcl::mathfunc::max {*}[lmap stub $row(stubs) {lindex $stub 3}]]
    foreach stub $row(stubs) {
        lassign $stub net x y top bus
        set level [expr {$tallest + 0.6 * ($bus + 1)}]
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
        via $x $level 1 2 0.3
        lappend row(bus,$net) $x $level
    }
    # a tie strip above the group must clear the highest gate line
    set row(group_top) [expr {max($row(group_top), $tallest + 0.6 * [llength $gates])}]
    foreach net $gates {
        set xs {}
        foreach {x y} $row(bus,$net) {
            lappend xs $x
        }
        set start [tcl::mathfunc::min {*}$xs]
        # at least 0.5 um long, for the Metal2 area (M2.d)
        wire metal2 0.3 $start $y [expr {max([tcl::mathfunc::max {*}$xs], $start + 0.5)}] $y
        via $start $y 2 3 0.3
        rise $net $start $y
    }
}

# Room in the row where a net's track below meets its track above, one slot a net.
# The links run the height of both bands side by side, so they are 2 um apart and
# taken in the order of the tracks, with the rails between quiet and switching nets.
proc junction {{slots 16}} {
    global row
    lappend row(junctions) [list [expr {$row(x) + 1.0}] $slots]
    set row(x) [expr {$row(x) + 2.0 * $slots + 1.0}]
}

# Tie strip under the transistors placed since the group began.
proc group_start {} {
    global row
    set row(x) [expr {$row(x) + 3.0}]
    set row(group) $row(x)
    set row(group_top) -1e9
}

proc group_end {type} {
    global row
    set left [expr {$row(group) - 1.5}]
    set right [expr {$row(x) - 1.0}]
    set strip [expr {$row(bottom) - 1.0}]
    if {$type eq "nmos"} {
        set diffusion psd
        set contact psc
        set net VSS
    } else {
        set diffusion nsd
        set contact nsc
        set net VIN
        rect nwell [expr {$left - 0.6}] [expr {$strip - 0.6}] [expr {$right + 0.6}] [expr {$row(top) + 0.3}]
    }
    rect $diffusion [expr {$left - 0.2}] [expr {$strip - 0.3}] [expr {$right + 0.2}] [expr {$strip + 0.3}]
    rect $contact $left [expr {$strip - 0.15}] $right [expr {$strip + 0.15}]
    via $left $strip 1 3 0.3
    pad metal2 $left $strip 0.3 0.5
    drop $net $left $strip
    # Devices taller than 16 um get a second strip above their gate lines, so
    # that no diffusion lies 20 um from a tie (LU.a, LU.b).
    if {$row(group_top) - $strip > 16.0} {
        set upper [expr {$row(group_top) + 2.4}]
        rect $diffusion [expr {$left - 0.2}] [expr {$upper - 0.3}] [expr {$right + 0.2}] [expr {$upper + 0.3}]
        rect $contact $left [expr {$upper - 0.15}] $right [expr {$upper + 0.15}]
        via $left $upper 1 3 0.3
        pad metal2 $left $upper 0.3 0.5
        rise $net $left $upper
        if {$type eq "pmos"} {
            rect nwell [expr {$left - 0.6}] [expr {$row(top) - 1.0}] [expr {$right + 0.6}] [expr {$upper + 0.6}]
        }
        grow_extent [expr {$left - 0.6}] [expr {$strip - 0.6}] $right [expr {$upper + 0.6}]
    }
    set row(x) [expr {$row(x) + 3.0}]
    grow_extent [expr {$left - 0.6}] [expr {$strip - 0.6}] $right $row(top)
}

# Resistor array with a dummy unit at each end, tied to the array's own ring.
proc resistors {name w l columns} {
    global row
    place $name rhigh $row(x) 0 w $w l $l nx $columns guard 1 bar 0
    set top [y $name R1_0]
    set bottom [y $name R2_0]
    for {set column 0} {$column < $columns} {incr column} {
        foreach end [list $top $bottom] {
            pad metal2 [x $name R1_$column] $end 0.4 0.5
        }
    }
    foreach column [list 0 [expr {$columns - 1}]] side {-1 1} {
        set x [x $name R1_$column]
        set edge [expr {$x + $side * 1.0}]
        wire metal1 0.3 $x $top $edge $top
        wire metal1 0.3 $x $bottom $edge $bottom
    }
    advance $name 2.0 1
}

# Metal2 link between two columns at one end ("R1" top, "R2" bottom).
proc strap {name end from to} {
    wire metal2 0.4 [x $name ${end}_$from] [y $name ${end}_$from] [x $name ${end}_$to] [y $name ${end}_$to]
}

proc tap {name column net} {
    lassign [pin $name R2_$column] x y
    via $x $y 2 3 0.3
    drop $net $x $y
}

# MIM capacitor, top plate out to the left on TopMetal1, bottom plate to the right on Metal5.
proc mim {name top bottom w l} {
    global row
    set x [expr {$row(x) + 3.0}]
    place $name cap_cmim $x 0 w $w l $l
    lassign [bbox $name] left lower right upper
    set level [expr {$lower + 2.5}]
    set plate_left [expr {$left - 2.5}]
    via $plate_left $level 3 6
    wire metal6 2.0 $plate_left $level [expr {$left + 3.0}] $level
    drop $top $plate_left $level
    lassign [pin $name C2] edge
    set plate_right [expr {$right + 1.5}]
    via $plate_right $level 3 5
    wire metal5 0.8 [expr {$edge - 0.5}] $level $plate_right $level
    drop $bottom $plate_right $level
    advance $name 3.0
}

# Tracks, the links between them, the block's ring and its port labels. With
# guard 1 an n-well ring tied to VIN stands outside the substrate ring. A port
# named in inner, with its band, keeps its track to its own pins and is
# labelled at the track's left end, for a join of the core over the blocks.
proc tracks {ports order {guard 0} {inner {}}} {
    global row
    lassign $row(extent) left bottom right top
    set lower_top [expr {$row(bottom) - 3.0}]
    set upper_bottom [expr {$row(top) + 3.0}]
    set edge [expr {$left - 2.0}]
    # Tracks go out from the row in the order of the groups given, busiest net
    # first within a group. A "*" group stands for every net not named, and a
    # "-" group for an empty track between the nets on either side of it.
    set named [concat {*}[lsearch -all -inline -not -exact $order *]]
    foreach band {lower upper} {
        set counts {}
        foreach entry $row($band) {
            dict incr counts [lindex $entry 0]
        }
        set busiest [dict keys [lsort -stride 2 -index 1 -integer -decreasing $counts]]
        set nets($band) {}
        set sequence {}
        foreach group $order {
            if {$group eq "-"} {
                if {[llength $sequence] && [lindex $sequence end] ne "-"} {
                    lappend sequence -
                }
                continue
            }
            foreach net $busiest {
                if {($group eq "*" && $net ni $named) || $net in $group} {
                    lappend nets($band) $net
                    lappend sequence $net
                }
            }
        }
        if {[lindex $sequence end] eq "-"} {
            set sequence [lrange $sequence 0 end-1]
        }
        set places($band) $sequence
    }

    # a 2 um pitch keeps the coupling between long neighbours to a few fF
    set index 0
    foreach net $places(lower) {
        set track(lower,$net) [expr {$lower_top - 2.0 * $index}]
        incr index
    }
    set lowest [expr {$lower_top - 2.0 * $index}]
    set index 0
    foreach net $places(upper) {
        set track(upper,$net) [expr {$upper_bottom + 2.0 * $index}]
        incr index
    }
    set highest [expr {$upper_bottom + 2.0 * $index}]

    # drops and rises
    foreach band {lower upper} {
        foreach entry $row($band) {
            lassign $entry net x y layer
            set level $track($band,$net)
            if {$layer eq "metal5"} {
                wire metal5 0.6 $x $y $x $level
                via $x $level 4 5 0.4
            } else {
                wire metal3 0.3 $x $y $x $level
                via $x $level 3 4 0.3
            }
            lappend span($band,$net) $x
        }
    }

    # links at the junction nearest each net's pins
    foreach net $nets(lower) {
        if {$net ni $nets(upper)} {
            continue
        }
        set xs [concat $span(lower,$net) $span(upper,$net)]
        set centre [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set best -1
        for {set index 0} {$index < [llength $row(junctions)]} {incr index} {
            lassign [lindex $row(junctions) $index] start slots
            if {![info exists used($index)]} {
                set used($index) 0
            }
            if {$used($index) < $slots && ($best < 0 || abs($start - $centre) < abs($distance))} {
                set best $index
                set distance [expr {$start - $centre}]
            }
        }
        if {$best < 0} {
            error "no junction slot left for $net"
        }
        set link [expr {[lindex $row(junctions) $best 0] + 2.0 * $used($best)}]
        incr used($best)
        wire metal3 0.3 $link $track(lower,$net) $link $track(upper,$net)
        via $link $track(lower,$net) 3 4 0.4
        via $link $track(upper,$net) 3 4 0.4
        lappend span(lower,$net) $link
        lappend span(upper,$net) $link
    }

    # A port's track runs out to the left edge in one band only, the one that
    # reaches further left, and the other ends at its link. The rails run out
    # in both, for the ring's ties.
    foreach net $ports {
        if {[dict exists $inner $net]} {
            set out($net) [dict get $inner $net]
            continue
        }
        set out($net) [expr {[info exists track(lower,$net)] ? "lower" : "upper"}]
        if {$net ni {VSS VIN} && [info exists track(lower,$net)] && [info exists track(upper,$net)]
                && [tcl::mathfunc::min {*}$span(upper,$net)] < [tcl::mathfunc::min {*}$span(lower,$net)]} {
            set out($net) upper
        }
    }

    # tracks, each port's out to the left edge
    foreach band {lower upper} {
        foreach net $nets($band) {
            set xs $span($band,$net)
            if {$net in $ports && ![dict exists $inner $net] && ($band eq $out($net) || $net in {VSS VIN})} {
                lappend xs $edge
            }
            # at least 0.5 um long, for the Metal4 area (M4.d)
            set low [tcl::mathfunc::min {*}$xs]
            set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.5)}]
            wire metal4 0.3 $low $track($band,$net) $high $track($band,$net)
        }
    }

    # ring around the block, tied to VSS at the left end of its track
    set ring_left [expr {$edge - 2.0}]
    set ring_bottom [expr {$lowest - 2.0}]
    set ring_right [expr {max($row(x), $right) + 2.0}]
    set ring_top [expr {max($highest, $top) + 2.0}]
    foreach {x1 y1 x2 y2} [list \
            $ring_left $ring_bottom $ring_right $ring_bottom \
            $ring_left $ring_top $ring_right $ring_top \
            $ring_left $ring_bottom $ring_left $ring_top \
            $ring_right $ring_bottom $ring_right $ring_top] {
        wire psd 0.6 $x1 $y1 $x2 $y2
        wire psc 0.3 $x1 $y1 $x2 $y2
    }
    set vss $track(lower,VSS)
    wire metal4 0.5 $ring_left $vss $edge $vss
    via $ring_left $vss 1 4 0.45
    if {$guard} {
        set well [list [expr {$ring_left - 3.0}] [expr {$ring_bottom - 3.0}] \
            [expr {$ring_right + 3.0}] [expr {$ring_top + 3.0}]]
        lassign $well well_left well_bottom well_right well_top
        foreach {x1 y1 x2 y2} [list \
                $well_left $well_bottom $well_right $well_bottom \
                $well_left $well_top $well_right $well_top \
                $well_left $well_bottom $well_left $well_top \
                $well_right $well_bottom $well_right $well_top] {
            wire nwell 2.0 $x1 $y1 $x2 $y2
            wire nsd 0.6 $x1 $y1 $x2 $y2
            wire nsc 0.3 $x1 $y1 $x2 $y2
        }
        set vin [expr {[info exists track(lower,VIN)] ? $track(lower,VIN) : $track(upper,VIN)}]
        wire metal4 0.5 $well_left $vin $edge $vin
        via $well_left $vin 1 4 0.45
    }

    # Inner nets are named on their tracks, for the project's extraction. The
    # core's checks read the top cell's labels alone.
    foreach band {lower upper} {
        foreach net $nets($band) {
            if {$net in $ports || [info exists labelled($net)]} {
                continue
            }
            set labelled($net) 1
            set x [tcl::mathfunc::min {*}$span($band,$net)]
            set y $track($band,$net)
            box values ${x}um ${y}um ${x}um ${y}um
            label $net c metal4
        }
    }

    # port labels
    foreach net $ports {
        set x $edge
        if {[dict exists $inner $net]} {
            set x [tcl::mathfunc::min {*}$span($out($net),$net)]
        }
        port_label $net metal4 $x $track($out($net),$net) 0.5
    }
}

# CINREG_ONLY="cinreg_pass ..." draws only the blocks named, and no core, while working.
proc block {name body} {
    global out pins current env
    if {[info exists env(CINREG_ONLY)] && $name ni $env(CINREG_ONLY)} {
        return
    }
    array unset pins
    row_start
    set current $name
    load $name
    uplevel #0 $body
    select top cell
    global blockbox
    set blockbox($name) [select bbox]
    gds write $out/$name.gds
    puts "wrote $out/$name.gds"
}

# SCHEMATIC SOURCES
# The devices of a cell as xschem/src describes them, so that a section can take
# its nets and sizes from there: dict name -> {kind nets w l ng}, in um. Every
# size of the core is read there, and a name that the source lacks stops the
# script.
proc read_cell {cell} {
    set reader [interp create]
    $reader eval {
        set devices {}
        proc um {value} {
            string map {u ""} $value
        }
        proc ports {args} {}
        proc note {text} {}
        proc nmos {name d g s b w l ng why} {
            lappend ::devices $name [list nmos [list $d $g $s] [um $w] [um $l] $ng]
        }
        proc pmos {name d g s b w l ng why} {
            lappend ::devices $name [list pmos [list $d $g $s] [um $w] [um $l] $ng]
        }
        proc rhigh {name p m w l why} {
            lappend ::devices $name [list rhigh [list $p $m] [um $w] [um $l] 1]
        }
        proc cmim {name top bottom w l why} {
            lappend ::devices $name [list cmim [list $top $bottom] [um $w] [um $l] 1]
        }
    }
    $reader eval [list source xschem/src/$cell.tcl]
    set devices [$reader eval {set devices}]
    interp delete $reader
    return $devices
}

# A transistor of the source as it stands there: one device, or single-finger
# units side by side where its strips are too close for a multi-finger device.
proc device {devices name} {
    lassign [dict get $devices $name] kind nets w l ng
    lassign $nets drain gate source
    set finger [expr {double($w) / $ng}]
    if {$ng == 1 || $l >= 0.6} {
        mos $name $kind $drain $gate $source $finger $l $ng
    } else {
        for {set unit 0} {$unit < $ng} {incr unit} {
            mos ${name}_$unit $kind $drain $gate $source $finger $l
        }
    }
}

# Generator values {w l nf} of a transistor of the source, its fingers shared
# by the given number of parts.
proc finger_values {devices name {parts 1}} {
    lassign [dict get $devices $name] kind nets w l ng
    if {$ng % $parts} {
        error "$name has $ng fingers, which $parts parts cannot share"
    }
    list w [expr {double($w) / $ng}] l $l nf [expr {$ng / $parts}]
}

# Resistors of the source side by side in one array, with a dummy at each end.
# Each is drawn in units of at most the given length, an even number of them so
# that both its ends lie at the bottom, and every unit of the array has one size.
proc resistor {devices names {longest 180.0}} {
    set plan {}
    set column 1
    foreach name $names {
        lassign [dict get $devices $name] kind nets w l
        set units [expr {int(ceil(double($l) / $longest))}]
        if {$units % 2} {
            incr units
        }
        set size [list $w [expr {round(double($l) / $units * 100) / 100.0}]]
        if {[info exists unit] && $size ne $unit} {
            error "$name has units of [join $size { x }] um, unlike the rest of its array"
        }
        set unit $size
        lappend plan $nets $column [expr {$column + $units - 1}]
        incr column $units
    }
    set array [lindex $names 0]R
    resistors $array {*}$unit [expr {$column + 1}]
    tap $array 0 VSS
    foreach {nets first last} $plan {
        for {set column $first} {$column < $last} {incr column} {
            strap $array [expr {($column - $first) % 2 ? "R2" : "R1"}] $column [expr {$column + 1}]
        }
        tap $array $first [lindex $nets 0]
        tap $array $last [lindex $nets 1]
    }
}

# A MIM capacitor of the source. The kit's generator draws at most 30 um a side,
# so a larger one is drawn as equal square units in parallel, of the same area.
proc capacitor {devices name} {
    lassign [dict get $devices $name] kind nets w l
    if {$w <= 30.0 && $l <= 30.0} {
        mim $name {*}$nets $w $l
        return
    }
    set units [expr {int(ceil(double($w) * $l / 900.0))}]
    set side [snap [expr {sqrt(double($w) * $l / $units)}]]
    for {set unit 0} {$unit < $units} {incr unit} {
        mim ${name}_$unit {*}$nets $side $side
    }
}

# Units of transistors of the source, each {NAME units}, all of the length l.
# The units share the device's fingers, so that every finger has the width it
# has in the source. The model's narrow-width terms make a 2 um finger differ
# from half of a 4 um one, and the bias and fold levels move with them. A
# member {NAME units merged} has its fingers merged into units of w/units.
proc source_mirror {devices type l dummy members {order {}}} {
    set list {}
    foreach member $members {
        lassign $member name units merged
        lassign [dict get $devices $name] kind nets w length ng
        if {$kind ne $type || $length != $l} {
            error "$name is a $kind of length $length, not a $type of length $l"
        }
        lassign $nets drain gate source
        if {$merged eq "merged"} {
            lappend list [list $name $drain $gate $source $units [snap [expr {double($w) / $units}]]]
            continue
        }
        if {$ng % $units} {
            error "$name has $ng fingers, which $units units cannot share"
        }
        lappend list [list $name $drain $gate $source $units [snap [expr {double($w) / $ng}]] [expr {$ng / $units}]]
    }
    mirror $type $dummy $l $list $order
}

# POWER DEVICES
# MPL in two halves about MPS, with MSENSE as the two middle fingers of MPS and
# MCTRL between MPS and the right half, every strip centred on one line. The VIN
# strap runs over the upper half of the strips and the VOUT strap over the lower
# half, each on Metal3 to TopMetal1. Sources (even strips) and drains (odd strips)
# reach their strap through Via2 on the strip itself. Gate lines run above the
# row, the sense and replica drains below it, all out to the left edge.

set pass [read_cell cinreg_pass]

# The generator's strip pitch, 0.51 um at L = 0.13 um.
set power(large) [finger_values $pass MPL 2]
set power(replica) [finger_values $pass MCTRL]
set power(small) [finger_values $pass MPS]
if {[finger_values $pass MSENSE] ne [dict replace $power(small) nf 2]
        || [dict get $power(replica) nf] != 1} {
    error "the power section draws MSENSE as two fingers of MPS and MCTRL as one finger"
}
dict incr power(small) nf 2
set power(reach) 4.6          ;# strap half height over the strips, from the centre line
set power(options) {conn_gates 1 viagate 0 botc 0}

# Generator cell placed with its strip centres on the line y.
proc place_centred {name device x y args} {
    global pins
    place $name $device $x 0 {*}$args
    set first [lindex [lsort [array names pins $name.D*]] 0]
    set shift [snap [expr {$y - [lindex $pins($first) 1]}]]
    select cell $name
    if {$shift > 0} {
        move n ${shift}um
    } elseif {$shift < 0} {
        move s [expr {-$shift}]um
    }
    select clear
    foreach key [array names pins $name.*] {
        set moved {}
        foreach {px py} $pins($key) {
            lappend moved $px [snap [expr {$py + $shift}]]
        }
        set pins($key) $moved
    }
}

# Centres of the source and drain strips, left to right.
proc strips {name nf} {
    if {$nf == 1} {
        set first [x $name D]
        set pitch [expr {[x $name S] - $first}]
    } else {
        set first [x $name D0]
        set pitch [expr {[x $name S1] - $first}]
    }
    set xs {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend xs [snap [expr {$first + $index * $pitch}]]
    }
    return $xs
}

# Strip onto the VIN strap (side 1) or the VOUT strap (side -1). Short strips are
# carried on Metal2 to the far edge of their strap.
proc strap_drop {x y side} {
    global power
    set near [expr {$y + $side * 0.6}]
    set far [expr {$y + $side * ($power(reach) - 0.1)}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + $side * $power(reach)}]
    rect via2 [expr {$x - 0.15}] $near [expr {$x + 0.15}] $far
}

# Strip down on Metal2 to a line below the row.
proc strip_line {x y level} {
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $level
    via $x $level 2 3 0.3
}

# Gate bar out sideways on Metal1 to x, then up on Metal2 to its line.
proc gate_line {name x level} {
    lassign [pin $name G] gate_x gate_y
    wire metal1 0.16 $gate_x $gate_y $x $gate_y
    via $x $gate_y 1 2 0.3
    wire metal2 0.3 $x $gate_y $x $level
    via $x $level 2 3 0.3
}

# Strap on Metal3 to Metal5, and on TopMetal1 set back from the middle so that
# the two straps clear TM1.b.
proc power_strap {left right y side} {
    global power
    set inner [expr {$y + $side * 0.4}]
    set outer [expr {$y + $side * ($power(reach) + 0.2)}]
    set top_inner [expr {$y + $side * 1.0}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer $left $inner $right $outer
    }
    rect metal6 $left $top_inner $right $outer
    set low [expr {min($inner, $outer) + 0.1}]
    set high [expr {max($inner, $outer) - 0.1}]
    rect via3 [expr {$left + 0.1}] $low [expr {$right - 0.1}] $high
    rect via4 [expr {$left + 0.1}] $low [expr {$right - 0.1}] $high
    # Magic keeps TopVia1 only 0.1 um inside its area, so the area stands 0.35 um
    # inside TopMetal1 (TV1.d).
    rect via5 [expr {$left + 0.45}] [expr {min($top_inner, $outer) + 0.45}] \
        [expr {$right - 0.45}] [expr {max($top_inner, $outer) - 0.45}]
}

# Draws the section with its centre line at y and its left edge at x, and returns
# the positions of its ports as a dict.
proc power_section {x y} {
    global power
    set options $power(options)
    set gap 2.0
    set levels [dict create LARGEGATE 6.5 GATE 7.5 CONTROL 8.5 SENSE -6.5 CTRLDRAIN -7.5]
    dict for {net level} $levels {
        dict set levels $net [expr {$y + $level}]
    }

    # row
    set start [expr {$x + 4.5}]
    place_centred MPLA sg13_lv_pmos $start $y {*}$power(large) {*}$options
    set left [lindex [bbox MPLA] 0]
    set gate_a [expr {[lindex [bbox MPLA] 2] + $gap / 2}]
    place_centred MPS sg13_lv_pmos [expr {$gate_a + $gap / 2}] $y {*}$power(small) {*}$options
    set gate_b [expr {[lindex [bbox MPS] 2] + $gap / 2}]
    place_centred MCTRL sg13_lv_pmos [expr {$gate_b + $gap / 2}] $y {*}$power(replica) {*}$options
    place_centred MPLB sg13_lv_pmos [expr {[lindex [bbox MCTRL] 2] + $gap}] $y {*}$power(large) {*}$options
    set right [lindex [bbox MPLB] 2]

    # sources and drains
    set nf [dict get $power(large) nf]
    foreach name {MPLA MPLB} {
        set index 0
        foreach strip [strips $name $nf] {
            strap_drop $strip $y [expr {$index % 2 ? -1 : 1}]
            incr index
        }
    }
    set nf [dict get $power(small) nf]
    set index 0
    foreach strip [strips MPS $nf] {
        if {$index == $nf / 2} {
            # the two middle fingers are MSENSE
            strip_line $strip $y [dict get $levels SENSE]
        } else {
            strap_drop $strip $y [expr {$index % 2 ? -1 : 1}]
        }
        incr index
    }
    lassign [strips MCTRL 1] drain source
    strip_line $drain $y [dict get $levels CTRLDRAIN]
    strap_drop $source $y 1

    # gates
    set exit_a [expr {$left - 1.0}]
    set exit_b [expr {$right + 1.0}]
    gate_line MPLA $exit_a [dict get $levels LARGEGATE]
    gate_line MPLB $exit_b [dict get $levels LARGEGATE]
    gate_line MPS $gate_a [dict get $levels GATE]
    gate_line MCTRL $gate_b [dict get $levels CONTROL]

    # n-well ties, a ring joined to the VIN strap at both sides
    set ring_left [expr {$left - 2.5}]
    set ring_right [expr {$right + 2.5}]
    set ring_bottom [expr {$y - 9.0}]
    set ring_top [expr {$y + 10.0}]
    rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] \
        [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
    foreach {x1 y1 x2 y2} [list \
            $ring_left $ring_bottom $ring_right $ring_bottom \
            $ring_left $ring_top $ring_right $ring_top \
            $ring_left $ring_bottom $ring_left $ring_top \
            $ring_right $ring_bottom $ring_right $ring_top] {
        wire nsd 0.6 $x1 $y1 $x2 $y2
        wire nsc 0.3 $x1 $y1 $x2 $y2
    }
    foreach side [list $ring_left $ring_right] {
        foreach level {via1 via2} {
            rect $level [expr {$side - 0.15}] [expr {$y + 0.6}] [expr {$side + 0.15}] [expr {$y + $power(reach)}]
        }
    }

    # straps and lines out to the left edge
    set edge [expr {$x}]
    power_strap $edge [expr {$ring_right + 0.5}] $y 1
    power_strap $edge [expr {$ring_right + 0.5}] $y -1
    wire metal3 0.3 $edge [dict get $levels LARGEGATE] $exit_b [dict get $levels LARGEGATE]
    wire metal3 0.3 $edge [dict get $levels GATE] $gate_a [dict get $levels GATE]
    wire metal3 0.3 $edge [dict get $levels CONTROL] $gate_b [dict get $levels CONTROL]
    wire metal3 0.3 $edge [dict get $levels SENSE] [lindex [strips MPS $nf] [expr {$nf / 2}]] [dict get $levels SENSE]
    wire metal3 0.3 $edge [dict get $levels CTRLDRAIN] $drain [dict get $levels CTRLDRAIN]

    set ports [dict create \
        VIN [list $edge [expr {$y + 0.4}] [expr {$y + $power(reach) + 0.2}]] \
        VOUT [list $edge [expr {$y - $power(reach) - 0.2}] [expr {$y - 0.4}]]]
    dict for {net level} $levels {
        dict set ports $net [list $edge $level $level]
    }
    dict set ports extent [list [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] \
        [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]]
    return $ports
}

# DIVIDER
# Columns from left: dummy, R2, R1, R3, R4, dummy, so R1 sits between its lower units.
set divider [read_cell cinreg_divider]

block cinreg_divider {
    # one array, so every resistor has the size of R1
    lassign [dict get $divider R1] kind nets width length
    foreach name {R2 R3 R4 RD1 RD2} {
        lassign [dict get $divider $name] kind nets unit_width unit_length
        if {$unit_width != $width || $unit_length != $length} {
            error "$name differs in size from R1, and the divider array has one size"
        }
    }
    place RDIV rhigh 0 0 w $width l $length nx 6 guard 1 bar 0
    set top [y RDIV R1_0]
    set bottom [y RDIV R2_0]
    for {set column 0} {$column < 6} {incr column} {
        set column_x($column) [x RDIV R1_$column]
    }
    set ring_left [expr {$column_x(0) - 1.0}]
    set ring_right [expr {$column_x(5) + 1.0}]

    # dummies to the ring
    foreach column {0 5} edge [list $ring_left $ring_right] {
        wire metal1 0.3 $column_x($column) $top $edge $top
        wire metal1 0.3 $column_x($column) $bottom $edge $bottom
    }

    # chain, with Metal2 area on the terminals left alone
    foreach column {0 0 5} end [list $top $bottom $bottom] {
        rect metal2 [expr {$column_x($column) - 0.2}] [expr {$end - 0.25}] \
            [expr {$column_x($column) + 0.2}] [expr {$end + 0.25}]
    }
    wire metal2 0.4 $column_x(1) $bottom $column_x(2) $bottom
    wire metal2 0.4 $column_x(3) $bottom $column_x(4) $bottom
    wire metal2 0.4 $column_x(4) $top $column_x(5) $top
    via $column_x(1) $top 2 3 0.4
    via $column_x(3) $top 2 3 0.4
    wire metal3 0.4 $column_x(1) $top $column_x(3) $top

    # feed-forward capacitor below the ring
    set cap_left [expr {$column_x(2) + 4}]
    set cap_top [expr {[y RDIV B] - 4}]
    lassign [dict get $divider CFF] kind nets width length
    # the cell reaches 0.6 um past the plates
    place CFF cap_cmim $cap_left [expr {$cap_top - $length - 1.2}] w $width l $length
    lassign [pin CFF C1] plate_x plate_y

    # VSNS up out of R1, over the array on Metal4 and onto the top plate
    set jog [expr {$top + 2.5}]
    wire metal2 0.4 $column_x(2) $top $column_x(2) $jog
    via $column_x(2) $jog 2 4
    wire metal4 0.6 $column_x(2) $jog $column_x(2) $plate_y
    via $column_x(2) $plate_y 4 6
    wire metal6 2.0 $column_x(2) $plate_y $plate_x $plate_y

    # FB down from R1 and R2 onto the bottom plate
    set feed_y [expr {$plate_y - 7.5}]
    wire metal2 0.4 $column_x(1) $bottom $column_x(1) $feed_y
    via $column_x(1) $feed_y 2 5
    wire metal5 0.8 $column_x(1) $feed_y [expr {$cap_left + 1.0}] $feed_y

    # ports
    port_label VSNS metal4 $column_x(2) $jog
    port_label FB metal2 $column_x(1) [expr {$bottom - 1.5}] 0.4
    port_label VSS metal1 [x RDIV B] [y RDIV B] 0.3
}

# BIAS
# Logic and the weak detector nodes sit together between the NMOS mirror and the
# PMOS mirrors, to keep the wiring on the 20 nA nodes short.
set bias [read_cell cinreg_bias]

block cinreg_bias {
    # One centroid: R1 and R3 at the centre, MDIODE and MGM beside them and MREPGM
    # outside, so that no drop of the switched replica crosses the rtop track.
    set core {{MDIODE 3} {MGM 24} {MREPGM 48}}
    group_start
    source_mirror $bias nmos 2 1 $core [concat [lrepeat 24 MREPGM] [lrepeat 12 MGM] MDIODE]

    # R1 in two units about R3, dummies at the ends
    lassign [dict get $bias R1] kind nets width length
    lassign [dict get $bias R3] kind nets unit_width unit_length
    if {$unit_width != $width || $length != 2 * $unit_length} {
        error "RCORE draws R1 as two units of R3, and the source no longer fits"
    }
    resistors RCORE $width $unit_length 5
    strap RCORE R1 0 1
    strap RCORE R1 2 3
    strap RCORE R2 3 4
    tap RCORE 0 VSS
    tap RCORE 1 reptop
    tap RCORE 2 rtop

    source_mirror $bias nmos 2 1 $core [concat MDIODE MDIODE [lrepeat 12 MGM] [lrepeat 24 MREPGM]]
    foreach name {
        MHIGHLOAD MHIGHOFF MHIGHCLEAR MLOWIN MCDOWN1 MCDOWN2 MCINVN MCKEEPN
        MHIBDELAYN MHIBHIGHN MHIBKICKN MHIBENN MHIBREADYN MHIN MKICKRESET
        MREPON MREPSTART MREPHOLD MREADYLOAD MAMPSTART MAMPHI MSTARTIN MSTARTCLEAR
        MSTARTRESET
        MCOREON MCOREOFFN MENINVN MENBUFN MREQRANGEN MREQENN
    } {
        device $bias $name
    }
    group_end nmos

    junction
    capacitor $bias C1

    group_start
    foreach name {
        MREQEN MREQRANGE MENBUF MENINV MCOREOFFP MKICKON MKICK MHI MHIBEN
        MHIBKICK MHIBHIGH MHIBDELAY MHIBREADY MREADYSENSE MSTARTSRC MSTARTLOAD
        MCKEEP MCINV MCUP2 MCUP1 MLOWOFF MLOWLOAD MHIGHIN MRAMPHOLD MRAMPOFF
        MGATEOFF MRELEASEON MRELEASE
    } {
        device $bias $name
    }
    source_mirror $bias pmos 2 0.5 {{MPDIODE 3} {MMIRROR 3} {MKICKSENSE 2} {MAMP 5}}
    # MREPLICA together at the centre keeps the slow phigh node short
    set outputs [spread {{MAMPHIGH 45} {MPASS 25}}]
    set half [expr {[llength $outputs] / 2}]
    source_mirror $bias pmos 2 0.5 {{MREPLICA 6} {MAMPHIGH 45} {MPASS 25}} \
        [concat [lrange $outputs 0 $half-1] [lrepeat 6 MREPLICA] [lrange $outputs $half end]]
    group_end pmos
    junction

    # R2 and RHIGHGATE side by side
    resistor $bias {R2 RHIGHGATE}
    foreach name {CHIGHGATE C2A C2B CSTART} {
        capacitor $bias $name
    }

    # the core's nodes nearest the row, the outputs between the rails, and every
    # node that moves with RANGE or EN beyond them
    tracks {VIN VSS EN RANGE HI HIB IAMP IAMPH IPASS} \
        {{nbias pbias rtop coredrain} {reptop repdrain} VIN {IAMP IAMPH IPASS} VSS *} 1
}

# The power section as the last member of a row, its centre line on the row's
# strip line. Its gate and sense lines run on out to the left, each a little
# further than the line outside it, and turn onto their tracks there. The VOUT
# strap drops and the VIN strap rises on Metal5, over the Metal3 lines.
proc power_in_row {} {
    global row
    set x [expr {$row(x) + 8.0}]
    set ports [power_section $x 0.0]
    set reach 6.0
    foreach {net band} {LARGEGATE upper GATE upper CONTROL upper SENSE lower CTRLDRAIN lower} {
        if {![info exists step($band)]} {
            set step($band) 0
        }
        lassign [dict get $ports $net] edge level
        set end [expr {$edge - $reach + 2.0 * $step($band)}]
        wire metal3 0.3 $end $level $edge $level
        if {$band eq "upper"} {
            rise $net $end $level
        } else {
            drop $net $end $level
        }
        incr step($band)
    }
    global straps current
    set straps($current) $ports
    lassign [dict get $ports VIN] edge low high
    rise VIN [expr {$edge + 1.0}] [expr {($low + $high) / 2.0}] metal5
    lassign [dict get $ports VOUT] edge low high
    drop VOUT [expr {$edge + 1.0}] [expr {($low + $high) / 2.0}] metal5
    lassign [dict get $ports extent] left bottom right top
    set row(x) [expr {$right + 2.0}]
    set row(top) [expr {max($row(top), $top)}]
    set row(bottom) [expr {min($row(bottom), $bottom)}]
    grow_extent $left $bottom $right $top
    return $ports
}

# PASS STAGE
# The IPASS mirror and the sense path at the left, the weak release logic and
# the leakage sinks in the middle, the power section at the right end with the
# devices that hold its gates beside it.
block cinreg_pass {
    group_start
    # IPASS mirror: MTHRESH about the diode and the two single references
    source_mirror $pass nmos 2 1 {{MIPASS 1} {MTHRESH 24} {MSBIAS 1} {MSTARVEREF 1}} \
        [concat [lrepeat 12 MTHRESH] MSBIAS MIPASS MSTARVEREF [lrepeat 12 MTHRESH]]
    # excess mirror, common centroid, with its off copy MLEAKX on both sides
    source_mirror $pass nmos 0.3 4 {{MEXCESS 2} {MEXOUT 2} {MLEAKX 8}} \
        [concat [lrepeat 4 MLEAKX] MEXCESS MEXOUT MEXOUT MEXCESS [lrepeat 4 MLEAKX]]
    foreach name {MRELEASEN MRELEASEBN} {
        device $pass $name
    }
    # sinks into VOUT
    foreach name {MLEAKD MLEAKS MLEAKTOPD MLEAKTOPS MBLEED} {
        device $pass $name
    }
    group_end nmos
    junction

    # slow lines and the bleeder's resistor, each in an array of its own
    resistor $pass RSLOW
    resistor $pass RHISLOW 90.0
    resistor $pass RBLEED 75.0
    foreach name {CHISLOW CBLEED CFWD} {
        capacitor $pass $name
    }
    junction

    group_start
    foreach name {
        MLEAKTOP MLEAK MGOFF MSTARVE MSTARVEOFF MRELEASEP MRELEASEBP MOFFX MOFFL
        MLOFF MSOFF MSREF MSCAS MCCAS
    } {
        device $pass $name
    }
    source_mirror $pass pmos 0.5 4 {{MLEAKXDIODE 1} {MLEAKXOUT 1}}
    group_end pmos
    junction
    power_in_row

    tracks {VIN VSS VOUT VSNS GATE EN HI IPASS LARGEGATE TOP} \
        {{IPASS EXCESS} - SENSECAS - CONTROL - {SENSE CTRLDRAIN} VSS LARGEGATE VIN GATE -
            VSNS - VOUT - TOP - {LEAK LEAKTOP LEAKX BLEEDGATE} - *} 0 {GATE upper LARGEGATE upper VOUT lower TOP upper}
}

# AMPLIFIER
# Nets and sizes come from xschem/src/cinreg_amp.tcl; the script chooses the
# units and their order. NMOS from the left: the IBIAS and NBIAS mirrors, the
# sink mirror, the cascode about its replica and the input pair on one
# centroid. Then the PMOS cascodes and the booster, the compensation
# capacitors, the source mirror with its high-range sections and the booster
# zero. The range switches and their slow lines close the row at the right.
set amp [read_cell cinreg_amp]

# RANGE SWITCHES AND SLOW LINES
# Only names: each device is drawn with the nets and size of the source, and
# a change of size there needs no change here. A device that is added or
# renamed goes in one of these lists.
set amp_switches(nmos) {MCUTN MOFFN MCASSW}
set amp_switches(pmos) {MCUTP MOFFPD MSECTSW MZEROSW}
set amp_slow_resistors {RSLOWHIB RSLOWHI RSECTIONS RSECTSLOW RSINKOFF}
set amp_slow_capacitors {CSLOWHIB CSLOWHI}

block cinreg_amp {
    group_start
    # IBIAS and NBIAS mirrors, one line each
    source_mirror $amp nmos 4 2 {
        {MBN 1} {MBN2 1} {MBNT 1} {MTAIL 1} {MBNH 3 merged} {MBN2H 3 merged}
    } {MBNH MBN2H MBNH MBN MTAIL MBNT MBN2 MBN2H MBNH MBN2H}
    # Sink mirror: M9 and M10 at the centre, their sections interleaved about
    # them, the sections' diode and the cascode bias replica at the ends. The replica's
    # section keeps the 2 um fingers of the source, since one merged 18 um
    # finger set SINKR 40 mV lower in the high range.
    source_mirror $amp nmos 20 4 {
        {M9 1} {M10 1} {M9H 3 merged} {M10H 3 merged} {MCASBASE 1} {MCASBASEH 1}
        {MSINKDIODE 3 merged}
    } {MSINKDIODE MCASBASEH M9H M10H M9H M9 M10 M10H M9H M10H MCASBASE MSINKDIODE
        MSINKDIODE}
    # the level sink and its match on the fold node, side by side
    device $amp MLEVELSINK
    device $amp MFOLDSINK
    # cascode about its replica
    source_mirror $amp nmos 1 4 {{M8 4} {MCASN 1}} {M8 M8 MCASN M8 M8}
    # input pair, common centroid
    source_mirror $amp nmos 2 4 {{M1 2} {M2 2}} {M1 M2 M2 M1}
    # the booster's load and the fold kick beside the booster, which keeps BOOST short
    device $amp MBOOSTLOAD
    device $amp MFOLDKICK
    group_end nmos
    junction

    # GATE and the fold nodes are kept short: the pair, both cascodes, CGATE,
    # CB1 and the fold sources stand together in this order, and the core
    # joins GATE to the pass stage right above them.
    group_start
    # cascodes, common centroid, the top replica between them
    source_mirror $amp pmos 0.5 4 {{M5 2} {M6 2} {MTOP 2}} {M5 M6 MTOP MTOP M6 M5}
    # Booster at the centre of its level diode. Its two fingers are single
    # units, because strips at L = 0.25 um are too close for the sideways exits.
    source_mirror $amp pmos 0.25 4 {{MLEVEL 8} {MBOOST 2}} \
        [concat [lrepeat 4 MLEVEL] MBOOST MBOOST [lrepeat 4 MLEVEL]]
    # In the high range GATECAP hangs on CGATE, so its own wiring loads GATE.
    # Its switch and resistor stand beside CGATE.
    device $amp MGATESW
    device $amp MKICKL
    group_end pmos
    junction

    capacitor $amp CGATE
    resistor $amp RGATE 125.0
    # the booster zero's resistors next, which keeps BOOST short
    resistor $amp RZERO
    resistor $amp RZEROH
    foreach name {CB1 CLEVEL CZERO} {
        capacitor $amp $name
    }
    junction

    group_start
    # source mirror: M3 and M4 with their sections at the left end, about the
    # low-range references, the other sections to the right. The references
    # stand together, because BIASP's gate line runs beside BIASPH's over
    # their span. The sections are merged into wide units to keep the row short.
    source_mirror $amp pmos 10 2.5 {
        {M3 1} {M4 1} {MCASFEED 1} {MTOPSRC 1} {MBPT 1}
        {M3H 5 merged} {M4H 5 merged} {MCASFEEDH 1 merged}
        {MTOPSRCH 1 merged} {MBPTH 2 merged}
    } {M3H M4H M3H M4H M3H MBPT MCASFEED M3 M4 MTOPSRC M4H M3H M4H M3H M4H
        MBPTH MCASFEEDH MBPTH MTOPSRCH}
    # The source diodes and the sink sections' feed are shorter than the
    # sources, so they have a mirror of their own at the right.
    source_mirror $amp pmos 5 6 {{MBP 1} {MBPH 3} {MSINKFEED 3}} \
        {MBPH MSINKFEED MBP MBPH MSINKFEED MBPH MSINKFEED}
    group_end pmos
    junction

    # range switches
    foreach type {nmos pmos} {
        group_start
        foreach name $amp_switches($type) {
            device $amp $name
        }
        group_end $type
    }
    junction
    foreach name $amp_slow_resistors {
        resistor $amp $name 125.0
    }
    foreach name $amp_slow_capacitors {
        capacitor $amp $name
    }

    tracks {VIN VSS VREF FB VSNS GATE IBIAS IBIASH HI HIB BOOST CASR TOP} \
        {FOLDR VIN FOLDL TAIL SINKR {SINKL CASBASE VCASN} VSS GATE - {BOOST CASR} - LEVEL -
            ZERO - ZEROH - VSNS - FB - VREF - {IBIAS IBIASH NBIAS BIASP GATECAP BIASPHD} - TOP -
            {BIASPH SINKLH CASBASEH} - *} 1 {GATE lower BOOST lower CASR upper TOP lower}
}

# CORE
# The pass stage at the bottom, the amplifier above it and the bias at the top,
# their left edges on one line. Every net between blocks but GATE and TOP has
# a Metal5 column in a channel at their left, and each port reaches its column
# on a straight Metal4 stub (the divider's, left of the channel, on Metal3 and
# Metal4). GATE and TOP rise straight from the pass stage to the amplifier,
# and BOOST meets CASR over the amplifier's row.
# VIN and VOUT are labelled on the pass stage's straps, the other ports at the
# foot of their columns.
if {[info exists env(CINREG_ONLY)]} {
    quit -noprompt
}

# Places a block with its lower left corner at x y and returns its offset.
proc core_place {cell x y} {
    global blockbox offset
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    lassign [select bbox] left bottom
    select clear
    lassign $blockbox($cell) own_left own_bottom
    set offset($cell) [list [expr {$left - $own_left}] [expr {$bottom - $own_bottom}]]
}

# A block's port in the core's coordinates: {x y layer}, one for each label.
proc core_ports {cell net} {
    global portplaces offset
    lassign $offset($cell) dx dy
    if {![info exists portplaces($cell,$net)]} {
        puts "core: $cell has no port $net"
        return {}
    }
    lmap place $portplaces($cell,$net) {
        lassign $place x y layer
        list [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]] $layer
    }
}

# Core nets and the block ports on them, in the channel's order from the left,
# with "-" for an empty column. VREF takes VSNS through 50 kOhm only, so VSS
# stands between them. VIN stands between the quiet nets and the bias lines,
# and a space between those and the switching nets.
set core_nets {
    VREF  {cinreg_amp VREF}
    VSS   {cinreg_bias VSS cinreg_amp VSS cinreg_pass VSS cinreg_divider VSS}
    FB    {cinreg_amp FB cinreg_divider FB}
    VSNS  {cinreg_amp VSNS cinreg_pass VSNS cinreg_divider VSNS}
    VIN   {cinreg_bias VIN cinreg_amp VIN cinreg_pass VIN}
    IAMP  {cinreg_bias IAMP cinreg_amp IBIAS}
    IAMPH {cinreg_bias IAMPH cinreg_amp IBIASH}
    IPASS {cinreg_bias IPASS cinreg_pass IPASS}
    -     {}
    HI    {cinreg_bias HI cinreg_amp HI cinreg_pass HI}
    HIB   {cinreg_bias HIB cinreg_amp HIB}
    EN    {cinreg_bias EN cinreg_pass EN}
    RANGE {cinreg_bias RANGE}
}
set core_labels {VSS VREF VSNS EN RANGE}

load cinreg_core
set current cinreg_core
lassign $blockbox(cinreg_divider) left bottom right top
set divider_width [expr {$right - $left}]
set channel [expr {$divider_width + 4.0}]
set pitch 2.0
set stack [expr {$channel + $pitch * [llength $core_nets] / 2 + 4.0}]

set y 0.0
foreach cell {cinreg_pass cinreg_amp cinreg_bias} {
    core_place $cell $stack $y
    lassign $blockbox($cell) left bottom right top
    set height($cell) [expr {$top - $bottom}]
    set base($cell) $y
    set y [expr {$y + $top - $bottom + 12.0}]
}
# the divider beside the amplifier, its feedback at the height of the pair
core_place cinreg_divider 0.0 $base(cinreg_amp)

set index 0
foreach {net members} $core_nets {
    set column [expr {$channel + 2.0 + $pitch * $index}]
    if {$net eq "-"} {
        incr index
        continue
    }
    set levels {}
    foreach {cell port} $members {
        foreach place [core_ports $cell $port] {
            lassign $place x y layer
            if {$cell ne "cinreg_divider"} {
                wire metal4 0.3 $column $y $x $y
                via $column $y 4 5 0.4
            } elseif {$layer eq "metal4"} {
                wire metal4 0.3 $x $y $column $y
                via $column $y 4 5 0.4
            } else {
                # under the divider's Metal4, on Metal3
                set level [string index $layer end]
                via $x $y $level 3 0.4
                wire metal3 0.3 $x $y $column $y
                via $column $y 3 5 0.4
            }
            lappend levels $y
        }
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    if {$net in $core_labels} {
        set low [expr {min($low, -6.0)}]
        port_label $net metal5 $column $low 0.6
    }
    wire metal5 0.6 $column $low $column $high
    incr index
}

# GATE and TOP straight up from the pass stage's labels to the amplifier's
# tracks, and BOOST up over the amplifier's row to CASR, each on Metal5 from
# the lower label, with a Metal4 jog along the upper track
foreach {lower upper} {
    {cinreg_pass GATE} {cinreg_amp GATE}
    {cinreg_pass TOP} {cinreg_amp TOP}
    {cinreg_amp BOOST} {cinreg_amp CASR}
} {
    lassign [lindex [core_ports {*}$lower] 0] x low
    lassign [lindex [core_ports {*}$upper] 0] start high
    wire metal4 0.3 $start $high $x $high
    via $x $low 4 5 0.4
    via $x $high 4 5 0.4
    wire metal5 0.6 $x $low $x $high
}

# VIN and VOUT on the pass stage's straps, in the top cell
lassign $offset(cinreg_pass) dx dy
foreach net {VIN VOUT} {
    lassign [dict get $straps(cinreg_pass) $net] edge low high
    port_label $net metal5 [expr {$edge + $dx + 2.5}] [expr {($low + $high) / 2.0 + $dy}] 2.0
}

select top cell
gds write $out/cinreg_core.gds

quit -noprompt

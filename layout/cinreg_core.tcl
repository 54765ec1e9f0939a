set out [file normalize build/gds]
file mkdir $out
drc off
snap internal

# HELPERS

# Every pin of a placed generator cell, in the coordinates of the cell being drawn.
proc place {name device x y args} {
    global pins
    set parent [cellname list self]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [select bbox] px py
    load [instance list celldef $name]
    select top cell
    lassign [select bbox] cx cy
    for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
        set port [port $index name]
        findlabel $port
        lassign [box values] lx ly
        set pins($name.$port) [list [expr {$lx + $px - $cx}] [expr {$ly + $py - $cy}]]
    }
    load $parent
    select clear
}

proc pin {name port} {
    global pins
    return $pins($name.$port)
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

# Via stack from metal level "from" up to "to"; TopVia1 needs TopMetal1's width.
proc via {x y from to {size 0.6}} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level == 5 ? 1.0 : $size / 2.0}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    if {$to == 6} {
        rect metal6 [expr {$x - 1.4}] [expr {$y - 1.4}] [expr {$x + 1.4}] [expr {$y + 1.4}]
    }
}

proc port_label {name layer x y {size 0.6}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    select area label
    port make
    select clear
}

proc block {name body} {
    global out pins
    array unset pins
    load $name
    uplevel #0 $body
    select top cell
    gds write $out/$name.gds
    puts "wrote $out/$name.gds"
}

# DIVIDER
# Columns from left: dummy, R2, R1, R3, R4, dummy, so R1 sits between its lower units.
block cinreg_divider {
    place RDIV rhigh 0 0 w 0.5 l 246 nx 6 guard 1 bar 0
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

    # chain; a terminal left alone still needs Metal2 area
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
    place CFF cap_cmim $cap_left [expr {$cap_top - 21.2}] w 20 l 20
    lassign [pin CFF C1] plate_x plate_y

    # VSNS: up out of R1, over the array on Metal4, onto the top plate
    set jog [expr {$top + 2.5}]
    wire metal2 0.4 $column_x(2) $top $column_x(2) $jog
    via $column_x(2) $jog 2 4
    wire metal4 0.6 $column_x(2) $jog $column_x(2) $plate_y
    via $column_x(2) $plate_y 4 6
    wire metal6 2.0 $column_x(2) $plate_y $plate_x $plate_y

    # FB: down from R1 and R2 onto the bottom plate
    set feed_y [expr {$plate_y - 7.5}]
    wire metal2 0.4 $column_x(1) $bottom $column_x(1) $feed_y
    via $column_x(1) $feed_y 2 5
    wire metal5 0.8 $column_x(1) $feed_y [expr {$cap_left + 1.0}] $feed_y

    # ports
    port_label VSNS metal4 $column_x(2) $jog
    port_label FB metal2 $column_x(1) [expr {$bottom - 1.5}] 0.4
    port_label VSS metal1 [x RDIV B] [y RDIV B] 0.3
}

quit -noprompt

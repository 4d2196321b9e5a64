# Layout drawing procedures

# Set the routing pitch and clearances
set track 0.8
set bus_w 0.3
set line_w 0.2
set via_w 0.2
set gap 1.2
set well_margin 1.0

# Paint rectangles and vias
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

# Coordinates go to Magic in its internal units of 5 nm, because microns are
# rounded on the way in and can leave a via too small for its cut.
proc internal {v} { return [expr {round($v * 200.0)}]i }

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layers x y} {
    global via_w
    set x [grid $x]
    set y [grid $y]
    set h [expr {$via_w / 2.0}]
    foreach layer $layers { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
}

proc hline {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    set end [expr {$h + 0.06}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $end}] [expr {$x + $h}] [expr {max($y1, $y2) + $end}]
}

proc pad {layers x y {size 0.42}} {
    set h [expr {$size / 2.0}]
    foreach layer $layers { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
}

# Place a generator cell
# Generator cells are drawn about their own centre. An instance is moved by its
# bounding box centre to put that centre at x, y.
proc place {name device x y args} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set b [box values]
    set dx [grid [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]
    set dy [grid [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    if {$dx >= 0} { move e [internal $dx] } else { move w [internal [expr {-$dx}]] }
    if {$dy >= 0} { move n [internal $dy] } else { move s [internal [expr {-$dy}]] }
    select clear
}

proc label_at {name label} {
    findlabel $name/$label
    set b [box values]
    return [lrange $b 0 1]
}

# Find the diffusion columns and gates of a transistor, left to right
proc columns {name nf} {
    if {$nf == 1} { return [list [label_at $name D] [label_at $name S]] }
    set first [label_at $name D0]
    set second [label_at $name S1]
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [list [expr {[lindex $first 0] + $i * $pitch}] [lindex $first 1]]
    }
    return $result
}

proc gates {name nf} {
    if {$nf == 1} { return [list [label_at $name G]] }
    set result {}
    for {set i 0} {$i < $nf} {incr i} { lappend result [label_at $name G$i] }
    return $result
}

# Lengthen the gate pads of a short device away from its channel, because the
# generator's pads of a 0.5 um gate are under the metal2 minimum area.
proc widen_gates {name nf l} {
    if {$l >= 1} { return }
    set centre [lindex [lindex [columns $name $nf] 0] 1]
    set h [expr {$l / 2.0 - 0.11}]
    foreach point [gates $name $nf] {
        lassign $point x y
        set below [expr {2 * $centre - $y}]
        rect metal2 [expr {$x - $h}] [expr {$y - 0.145}] [expr {$x + $h}] [expr {$y + 0.4}]
        rect metal2 [expr {$x - $h}] [expr {$below - 0.4}] [expr {$x + $h}] [expr {$below + 0.145}]
    }
}

# Record a terminal
# A terminal is a via2 on device metal2, joined by a vertical metal3 line to a
# metal2 bus of its net above (up) or below (down) the row.
set terminals {}
proc term {row net side x y} {
    global terminals
    lappend terminals [list $row $net $side $x $y]
}

proc fet {row name nf drains gate sources {drain_side down} {gate_side up} {source_side down}} {
    set cols [columns $name $nf]
    for {set i 0} {$i <= $nf} {incr i} {
        set point [lindex $cols $i]
        if {$i % 2 == 0} { set net $drains; set side $drain_side } else { set net $sources; set side $source_side }
        term $row $net $side {*}$point
    }
    foreach point [gates $name $nf] { term $row $gate $gate_side {*}$point }
}

# Draw a substrate or well tie strip with metal2 pads at both ends
proc tie {row net side kind x1 x2 y} {
    if {$kind eq "p"} { set diff hvpsd; set cont hvpsc } else { set diff hvnsd; set cont hvnsc }
    rect $diff [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect $cont $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        via via1 $x $y
        pad metal2 $x $y
        term $row $net $side $x $y
    }
}

# Span of a transistor along its row
proc half_span {l nf} { return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}] }

# Rails are buses wider than bus_w, keyed by row, side and net
set rails [dict create]
proc bus_width {row side net} {
    global rails bus_w
    if {[dict exists $rails "$row $side $net"]} { return [dict get $rails "$row $side $net"] }
    return $bus_w
}

# Find the track of a net's bus in a row
# A rail must be the outermost track of its side, and widens away from the row.
proc bus_y {row side net} {
    global rows track bus_w
    lassign [dict get $rows $row] y up down up_tracks down_tracks
    if {$side eq "up"} { set tracks $up_tracks; set base [expr {$y + $up}]; set step $track } \
    else { set tracks $down_tracks; set base [expr {$y + $down}]; set step [expr {-$track}] }
    set index 0
    foreach slot $tracks {
        if {[lsearch -exact $slot $net] >= 0} {
            set extra [expr {([bus_width $row $side $net] - $bus_w) / 2.0}]
            if {$extra > 0 && $index != [llength $tracks] - 1} { error "rail $net is not the outermost track of row $row" }
            set sign [expr {$step > 0 ? 1 : -1}]
            return [grid [expr {$base + $index * $step + $sign * $extra}]]
        }
        incr index
    }
    error "no $side track for $net in row $row"
}

# Find the bus tracks of a net in every row
proc stack_points {net} {
    global buses
    set points {}
    dict for {key xs} $buses {
        lassign $key row side name
        if {$name eq $net} { lappend points [bus_y $row $side $net] }
    }
    return $points
}

# Join each terminal to its bus
proc join_terminals {} {
    global terminals verticals buses line_w
    puts "routing [llength $terminals] terminals"
    set verticals {}
    set buses [dict create]
    foreach entry $terminals {
        lassign $entry row net side x y
        set by [bus_y $row $side $net]
        via via2 $x $y
        via via2 $x $by
        vline metal3 $x $y $by $line_w
        lappend verticals [list $x [expr {min($y, $by)}] [expr {max($y, $by)}] $net]
        dict lappend buses "$row $side $net" $x
    }
}

# Draw the buses out to the channel of their net
proc draw_buses {channel} {
    global buses
    dict for {key xs} $buses {
        lassign $key row side net
        if {[dict exists $channel $net]} { lappend xs [dict get $channel $net] }
        hline metal2 [bus_y $row $side $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [bus_width $row $side $net]
    }
}

# Label each port on its first bus, and write the cell
proc finish {cell ports} {
    global buses
    set index 0
    foreach net $ports {
        incr index
        set found 0
        dict for {key xs} $buses {
            lassign $key row side name
            if {$name ne $net} { continue }
            set y [bus_y $row $side $net]
            set x [lindex $xs 0]
            box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
            label $net c metal2
            port make $index
            set found 1
            break
        }
        if {!$found} { error "port $net has no bus" }
    }
    puts "writing $cell.gds"
    select top cell
    save $cell
    gds write $cell
}

# Span of a row of transistors, each with its space after it
proc span {l nf} { return [expr {2 * [half_span $l $nf]}] }

proc row_span {items} {
    set total 0
    foreach item $items {
        lassign $item name device w l nf space
        set total [expr {$total + [span $l $nf] + $space}]
    }
    return [expr {$total - [lindex [lindex $items end] 5]}]
}

# Place a row of transistors left to right from start
proc lay_row {y start items} {
    set cursor $start
    foreach item $items {
        lassign $item name device w l nf space
        set half [half_span $l $nf]
        place $name $device [expr {$cursor + $half}] $y w $w l $l nf $nf m 1
        set cursor [expr {$cursor + 2 * $half + $space}]
    }
    return $cursor
}

# GDS case writer

namespace eval gds {
    variable layers {
        Activ {1 0} nSD.block {7 21} pSD {14 0} NWell {31 0} PWell.block {46 21} IND {27 0}
        Metal1 {8 0} Metal2 {10 0} Metal3 {30 0} Metal4 {50 0} Metal5 {67 0} TopMetal2 {134 0}
    }
    variable dbu 0.001
}

# Encode an excess-64 base-16 real
proc gds::real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * 2**56))}]
    binary format W [expr {($exponent << 56) | $mantissa}]
}

proc gds::record {type datatype {payload ""}} {
    set length [expr {4 + [string length $payload]}]
    return [binary format Scc $length $type $datatype]$payload
}

proc gds::name {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc gds::units {value} {
    variable dbu
    expr {int(round($value / $dbu))}
}

# Write one boundary from a corner pair in um
proc gds::box {layer x0 y0 x1 y1} {
    variable layers
    lassign [dict get $layers $layer] number datatype
    set points {}
    foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
        lappend points [units $x] [units $y]
    }
    string cat [record 0x08 0x00] \
        [record 0x0d 0x02 [binary format S $number]] \
        [record 0x0e 0x02 [binary format S $datatype]] \
        [record 0x10 0x03 [binary format I* $points]] \
        [record 0x11 0x00]
}

# Write one boundary from a list of points in um
proc gds::polygon {layer points} {
    variable layers
    lassign [dict get $layers $layer] number datatype
    set coordinates {}
    foreach value [concat $points [lrange $points 0 1]] {
        lappend coordinates [units $value]
    }
    string cat [record 0x08 0x00] \
        [record 0x0d 0x02 [binary format S $number]] \
        [record 0x0e 0x02 [binary format S $datatype]] \
        [record 0x10 0x03 [binary format I* $coordinates]] \
        [record 0x11 0x00]
}

# Write one placement of a cell at an offset in um, turned counterclockwise by an angle in degrees
proc gds::place {cell x y {angle 0}} {
    set turn ""
    if {$angle != 0} {
        set turn [record 0x1a 0x01 [binary format S 0]][record 0x1c 0x05 [real8 $angle]]
    }
    string cat [record 0x0a 0x00] \
        [record 0x12 0x06 [name $cell]] $turn \
        [record 0x10 0x03 [binary format I2 [list [units $x] [units $y]]]] \
        [record 0x11 0x00]
}

# Write an array of placements with a column and row pitch in um
proc gds::array {cell x y columns rows pitch_x pitch_y} {
    set corners [list $x $y [expr {$x + $columns * $pitch_x}] $y $x [expr {$y + $rows * $pitch_y}]]
    set points {}
    foreach value $corners {
        lappend points [units $value]
    }
    string cat [record 0x0b 0x00] \
        [record 0x12 0x06 [name $cell]] \
        [record 0x13 0x02 [binary format S2 [list $columns $rows]]] \
        [record 0x10 0x03 [binary format I* $points]] \
        [record 0x11 0x00]
}

# Write a library from a dictionary of cell names and their elements
proc gds::write {path cells} {
    variable dbu
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [record 0x00 0x02 [binary format S 600]]
    append data [record 0x01 0x02 $stamp] [record 0x02 0x06 [name cases]]
    append data [record 0x03 0x05 [real8 $dbu][real8 [expr {$dbu * 1e-6}]]]
    dict for {cell elements} $cells {
        append data [record 0x05 0x02 $stamp] [record 0x06 0x06 [name $cell]]
        foreach element $elements {
            append data [gds::[lindex $element 0] {*}[lrange $element 1 end]]
        }
        append data [record 0x07 0x00]
    }
    append data [record 0x04 0x00]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return $path
}

namespace eval case {}

# Draw an N+ area in um
proc case::nplus {x0 y0 x1 y1} {
    list [list box Activ $x0 $y0 $x1 $y1]
}

# Draw a substrate tie with pSD over its Activ
proc case::tie {x0 y0 x1 y1} {
    list [list box Activ $x0 $y0 $x1 $y1] [list box pSD $x0 $y0 $x1 $y1]
}

# Draw a substrate tie as a diamond about its centre
proc case::diamond {x y half} {
    set points [list [expr {$x - $half}] $y $x [expr {$y + $half}] [expr {$x + $half}] $y $x [expr {$y - $half}]]
    list [list polygon Activ $points] [list polygon pSD $points]
}

# Draw a wide line and a neighbour beside it over a given run
#
# The wide line is three runs long and the neighbour starts one run in,
# so the run is set by the neighbour alone.
proc case::pair {layer wide gap neighbour run} {
    set length [expr {3 * $run}]
    set top [expr {$wide + $gap}]
    list [list box $layer 0 0 $length $wide] \
        [list box $layer $run $top [expr {2 * $run}] [expr {$top + $neighbour}]]
}

# Write a case with a small tied NMOS area and a Metal1 line placed far off
proc case::write {path elements {base 1}} {
    set cells [dict create top $elements]
    if {$base} {
        dict lappend cells top [list place base -200 -200]
        dict set cells base [concat [nplus 0 0 1 1] [tie 1.5 0 2.5 1] [list {box Metal1 0 2 0.2 4}]]
    }
    gds::write $path $cells
}

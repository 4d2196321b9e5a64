# Schematic SVG export

# Bound the instances and wires
xschem select_all
lassign [xschem get bbox_selected] left top right bottom
xschem unselect_all

# Widen the bounds to the free texts
# Without X, xschem leaves free texts out of its bounding box, so they are bounded here
# from their size, at a character width and line pitch that cover the SVG fonts.
set file [open [xschem get schname] r]
set sheet [read $file]
close $file
foreach {match text x y size} [regexp -all -inline {\nT \{([^\}]*)\} (\S+) (\S+) 0 0 (\S+)} $sheet] {
    set columns 0
    set lines [split $text \n]
    foreach line $lines {
        set columns [expr {max($columns, [string length $line])}]
    }
    set left [expr {min($left, $x)}]
    set top [expr {min($top, $y)}]
    set right [expr {max($right, $x + 30.0 * $size * $columns)}]
    set bottom [expr {max($bottom, $y + 70.0 * $size * [llength $lines])}]
}

# Print with a margin at the given width
set margin 20
set left [expr {$left - $margin}]
set top [expr {$top - $margin}]
set right [expr {$right + $margin}]
set bottom [expr {$bottom + $margin}]
set image_height [expr {round($image_width * ($bottom - $top) / ($right - $left))}]
xschem print svg $image_file $image_width $image_height $left $top $right $bottom
xschem exit closewindow force

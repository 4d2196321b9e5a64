# Four-quadrant nonlinearity from the dc grid

source [file join [file dirname [info script]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) linearity_grid.txt]
puts "reading $path"

# Drop the sweep scale column
set grid {}
foreach row [measure::read_table $path 4] {
    lappend grid [lrange $row 1 3]
}
if {[llength $grid] != 289} {
    error "the grid holds [llength $grid] points, 289 wanted"
}

lassign [measure::fit_kxy $grid 0.4 0.4] k offset nonlinearity
puts [format "k_per_v = %.5f" $k]
puts [format "fit_offset_mv = %.4f" [expr {abs($offset) * 1e3}]]
puts [format "nonlinearity_pct = %.4f" $nonlinearity]

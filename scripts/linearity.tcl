# Four-quadrant nonlinearity and core margins from the dc grid

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set path [file join $folder linearity_grid.txt]
puts "reading $path"

# Drop the sweep scale column
set grid {}
foreach row [measure::read_table $path 4] {
    lappend grid [lrange $row 1 3]
}
if {[llength $grid] != 289} {
    error "the grid holds [llength $grid] points, 289 wanted"
}

# Take full scale from the grid itself
set x_full 0.0
set y_full 0.0
foreach row $grid {
    lassign $row x y
    set x_full [expr {max($x_full, abs($x))}]
    set y_full [expr {max($y_full, abs($y))}]
}

lassign [measure::fit_kxy $grid $x_full $y_full] k offset nonlinearity
puts [format "k_per_v = %.5f" $k]
puts [format "fit_offset_mv = %.4f" [expr {abs($offset) * 1e3}]]
puts [format "nonlinearity_pct = %.4f" $nonlinearity]

# Group the least margins that the deck printed
set groups {
    margin_input_mv {margin_sat_xc1_mv margin_sat_xc2_mv margin_sat_xc11_mv margin_sat_xc12_mv}
    margin_drain_mv {margin_sat_xc3_mv margin_sat_xc6_mv margin_sat_xc13_mv margin_sat_xc16_mv}
    margin_tail_mv {margin_sat_xc9_mv margin_sat_xc10_mv margin_sat_xc19_mv margin_sat_xc20_mv}
    margin_x_mv {margin_ov_xc4_mv margin_ov_xc5_mv margin_ov_xc7_mv margin_ov_xc8_mv
                 margin_ov_xc14_mv margin_ov_xc15_mv margin_ov_xc17_mv margin_ov_xc18_mv}
}
set log [measure::slurp [file join $folder run.log]]
foreach {group names} $groups {
    set values {}
    foreach name $names {
        lappend values [measure::printed $log $name]
    }
    puts [format "%s = %.2f" $group [measure::least $values]]
}
set values {}
foreach {line name} [regexp -all -inline -line {^(margin_bias_\w+_mv) = } $log] {
    lappend values [measure::printed $log $name]
}
if {[llength $values] != 25} {
    error "the deck printed [llength $values] bias cell margins, 25 wanted"
}
puts [format "margin_bias_mv = %.2f" [measure::least $values]]

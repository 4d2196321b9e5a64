# Channel figures from the three carrier runs

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set period [measure::period]
set cycles $measure::cycles
set amplitude [measure::stimulus amp]

# Read the three runs
foreach run {plus minus quadrature} {
    puts "reading $run run"
    set output($run) [measure::read_table [file join $folder channel_$run.txt] 3]
    set dc($run) [measure::cycle_mean $output($run) $period $cycles]
}

# Take supply current from the first run
set supply {}
foreach row $output(plus) {
    lappend supply [list [lindex $row 0] [lindex $row 2]]
}
set idd [measure::cycle_mean $supply $period $cycles]

# Refer gain and quadrature to the opposite-sign run
set gain [expr {($dc(plus) - $dc(minus)) / (2 * $amplitude)}]
set offset [expr {($dc(plus) + $dc(minus)) / 2}]
set quadrature [expr {100.0 * abs($dc(quadrature) - $offset) / abs($dc(plus) - $offset)}]
set ripple [measure::ripple_pp $output(plus) $period $cycles]

puts [format "gain_vv = %.4f" $gain]
puts [format "quadrature_pct = %.4f" $quadrature]
puts [format "idd_ma = %.5f" [expr {$idd * 1e3}]]
puts [format "ripple_mv = %.3f" [expr {$ripple * 1e3}]]

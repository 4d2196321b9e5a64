# VREFO shift and ripple under the user load

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set period [measure::period]
set cycles $measure::cycles

# Read the runs without and with the load
foreach run {free loaded} {
    puts "reading $run run"
    set record($run) [measure::read_table [file join $folder vrefo_$run.txt] 2]
    set dc($run) [measure::cycle_mean $record($run) $period $cycles]
}

# Judge the shift as a magnitude and the ripple with the load
set shift [expr {abs($dc(loaded) - $dc(free))}]
set ripple [measure::ripple_pp $record(loaded) $period $cycles]

# Print the CPU time of each run
measure::print_cpu [measure::slurp [file join $folder run.log]] {free loaded}

puts [format "vrefo_free_v = %.5f" $dc(free)]
puts [format "vrefo_loaded_v = %.5f" $dc(loaded)]
puts [format "vrefo_shift_mv = %.4f" [expr {$shift * 1e3}]]
puts [format "vrefo_ripple_mv = %.4f" [expr {$ripple * 1e3}]]

# Offset referred to the bridge, and the match of the two paths

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set period [measure::period]
set amplitude [measure::stimulus amp]
set phase [expr {[measure::stimulus diagonal] * acos(-1) / 180}]

# Read OUT and OUTQ of each run
foreach run {zero diagonal} {
    puts "reading $run run"
    dict for {path trace} [measure::read_columns [file join $folder offset_$run.txt] {i q}] {
        set dc($run,$path) [measure::cycle_mean $trace $period $measure::cycles]
    }
}

# Take both gains of this sample from the 45 degree run
set gain_i [expr {($dc(diagonal,i) - $dc(zero,i)) / ($amplitude * cos($phase))}]
set gain_q [expr {($dc(diagonal,q) - $dc(zero,q)) / ($amplitude * sin($phase))}]
if {$gain_i <= 0 || $gain_q <= 0} {
    error "a path gave no positive gain (in phase $gain_i, quadrature $gain_q)"
}

# Print the CPU time of each run
measure::print_cpu [measure::slurp [file join $folder run.log]] {zero diagonal}

puts [format "offset_gain_vv = %.4f" $gain_i]
puts [format "offset_gain_q_vv = %.4f" $gain_q]
puts [format "offset_mv = %.4f" [expr {1e3 * $dc(zero,i) / $gain_i}]]
puts [format "offset_q_mv = %.4f" [expr {1e3 * $dc(zero,q) / $gain_q}]]
puts [format "match_pct = %.4f" [expr {100.0 * ($gain_q / $gain_i - 1)}]]

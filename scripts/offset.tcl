# Offset referred to the bridge

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set period [measure::period]
set amplitude [measure::stimulus amp]

foreach run {zero plus} {
    puts "reading $run run"
    set dc($run) [measure::cycle_mean [measure::read_table [file join $folder offset_$run.txt] 2] $period $measure::cycles]
}

# Divide by the gain of the same sample
set gain [expr {($dc(plus) - $dc(zero)) / $amplitude}]
if {$gain <= 0} {
    error "the in-phase run gave no positive gain"
}
puts [format "offset_gain_vv = %.4f" $gain]
puts [format "offset_mv = %.4f" [expr {1e3 * $dc(zero) / $gain}]]

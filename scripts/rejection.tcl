# Rejection of a 30 kHz input

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set period [measure::period]

# Average each run over its last carrier cycles
foreach run {zero inphase at0 at90} {
    puts "reading $run run"
    set dc($run) [measure::cycle_mean [measure::read_table [file join $folder rejection_$run.txt] 2] $period $measure::cycles]
}

puts [format "rejection_db = %.3f" [measure::rejection_db $dc(zero) $dc(inphase) $dc(at0) $dc(at90)]]

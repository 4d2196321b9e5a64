# Rejection of a 30 kHz input on both paths

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set period [measure::period]
set runs {zero inphase quadrature at0 at90}

# Average OUT and OUTQ of each run over its last carrier cycles
foreach run $runs {
    puts "reading $run run"
    dict for {path trace} [measure::read_columns [file join $folder rejection_$run.txt] {i q}] {
        set dc($run,$path) [measure::cycle_mean $trace $period $measure::cycles]
    }
}

# Print the CPU time of each run
measure::print_cpu [measure::slurp [file join $folder run.log]] $runs

# Judge each path against its own wanted input
puts [format "rejection_db = %.3f" [measure::rejection_db $dc(zero,i) $dc(inphase,i) $dc(at0,i) $dc(at90,i)]]
puts [format "rejection_q_db = %.3f" [measure::rejection_db $dc(zero,q) $dc(quadrature,q) $dc(at0,q) $dc(at90,q)]]

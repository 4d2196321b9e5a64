# Channel figures from the carrier runs

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set period [measure::period]
set cycles $measure::cycles
set amplitude [measure::stimulus amp]

# Read the runs, OUT and OUTQ less VREFO
set blocks {bias follower preamp multiplier multiplier_q lowpass lowpass_q ibias}
set runs [list plus [list i q supply {*}$blocks] minus {i q} quadrature {i q} quadrature_minus {i q} first {i q} open_plus i open_minus i]
foreach {run columns} $runs {
    puts "reading $run run"
    dict for {name trace} [measure::read_columns [file join $folder channel_$run.txt] $columns] {
        set output($run,$name) $trace
        set dc($run,$name) [measure::cycle_mean $trace $period $cycles]
    }
}
set idd $dc(plus,supply)

# Refer each path to its opposite-sign run
set gain [measure::two_sign_gain $dc(plus,i) $dc(minus,i) $amplitude]
set gain_q [measure::two_sign_gain $dc(quadrature,q) $dc(quadrature_minus,q) $amplitude]
if {$gain <= 0 || $gain_q <= 0} {
    error "a path gave no positive gain (in phase $gain V/V, quadrature $gain_q V/V)"
}
set wanted_i [expr {$gain * $amplitude}]
set wanted_q [expr {$gain_q * $amplitude}]

# Crosstalk each way, against the wanted path and against OUT
set leak_i [expr {abs([measure::two_sign_gain $dc(quadrature,i) $dc(quadrature_minus,i) $amplitude])}]
set leak_q [expr {abs([measure::two_sign_gain $dc(plus,q) $dc(minus,q) $amplitude])}]
set quadrature [expr {100.0 * $leak_i / $gain}]
set crosstalk_qi [expr {100.0 * $leak_i / $gain_q}]
set crosstalk_iq [expr {100.0 * $leak_q / $gain}]

# In-phase gain with the quadrature pins open
set gain_open [measure::two_sign_gain $dc(open_plus,i) $dc(open_minus,i) $amplitude]
set open_pct [expr {100.0 * abs($gain_open / $gain - 1)}]

# Start-up, the half window before the final one against the final DC
set startup 0.0
foreach {run path} {plus i quadrature q} {
    set early_stop [expr {[lindex $output($run,$path) end 0] - $cycles * $period}]
    set early [measure::cycle_mean $output($run,$path) $period [expr {$cycles / 2}] $early_stop]
    set startup [expr {max($startup, 100.0 * abs($early / $dc($run,$path) - 1))}]
}

# Excitation up first, against the ramped run
set latch [expr {max(abs($dc(first,i) - $dc(plus,i)) / $wanted_i, abs($dc(first,q) - $dc(plus,q)) / $wanted_q)}]

# Print the CPU time of each run
set times [measure::print_cpu [measure::slurp [file join $folder run.log]] [dict keys $runs]]

puts [format "gain_vv = %.4f" $gain]
puts [format "gain_q_vv = %.4f" $gain_q]
puts [format "quadrature_pct = %.4f" $quadrature]
puts [format "crosstalk_qi_pct = %.4f" $crosstalk_qi]
puts [format "crosstalk_iq_pct = %.4f" $crosstalk_iq]
puts [format "open_pct = %.4f" $open_pct]
puts [format "startup_pct = %.4f" $startup]
puts [format "latch_pct = %.4f" [expr {100.0 * $latch}]]
puts [format "idd_ma = %.5f" [expr {$idd * 1e3}]]
foreach block $blocks {
    puts [format "current_%s_ua = %.1f" $block [expr {$dc(plus,$block) * 1e6}]]
}
puts [format "ripple_mv = %.3f" [expr {[measure::ripple_pp $output(plus,i) $period $cycles] * 1e3}]]
puts [format "cpu_max_s = %.1f" [tcl::mathfunc::max {*}$times]]

# Mode figures from the power-down and quadrature-off runs

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set period [measure::period]
set cycles $measure::cycles
set pins {inp inn refp refn refqp refqn}

# Off currents are taken over the whole cycles of the second half of the time before EN rises
set off_to [measure::stimulus wake_at]
set off_cycles [expr {int($off_to / $period / 2)}]

# Read the runs
set runs [dict create \
    wake [list i q vrefo supply ibias {*}$pins] \
    off_low [list supply ibias {*}$pins] \
    off_open [list supply ibias {*}$pins] \
    on {i q supply} \
    q_open {i q supply} \
    q_vss {i q supply} \
    q_vdd {i q supply} \
    toggle {i q vrefo} \
    toggle_far {i q vrefo} \
    on_far {i q}]
dict for {run columns} $runs {
    puts "reading $run run"
    set trace($run) [measure::read_columns [file join $folder modes_$run.txt] $columns]
}

# Current into VDD and IBIAS, and drawn from the sources, with EN low
set off_current 0.0
set off_source 0.0
foreach run {wake off_low off_open} {
    set current [expr {[measure::cycle_mean [dict get $trace($run) supply] $period $off_cycles $off_to]
        + [measure::cycle_mean [dict get $trace($run) ibias] $period $off_cycles $off_to]}]
    puts [format "off_%s_ua = %.4f" $run [expr {$current * 1e6}]]
    set off_current [expr {max($off_current, $current)}]
    foreach pin $pins {
        set off_source [expr {max($off_source, [measure::cycle_rms [dict get $trace($run) $pin] $period $off_cycles $off_to])}]
    }
}

# Wake-up against the always-on run
set full_scale [measure::cycle_mean [dict get $trace(on) i] $period $cycles]
set wake [measure::settling [dict get $trace(wake) i] $period [measure::stimulus wake_at] $full_scale 0.01]

# Quadrature path off: supply, in-phase output against ENQ high, and OUTQ parked
set supply_q_off [measure::cycle_mean [dict get $trace(q_open) supply] $period $cycles]
set q_off_gain 0.0
set parked 0.0
foreach run {q_open q_vss q_vdd} {
    set ratio [expr {[measure::cycle_mean [dict get $trace($run) i] $period $cycles] / $full_scale}]
    puts [format "q_off_%s_pct = %.4f" $run [expr {100.0 * ($ratio - 1)}]]
    set q_off_gain [expr {max($q_off_gain, abs($ratio - 1))}]
    set parked [expr {max($parked, abs([measure::cycle_mean [dict get $trace($run) q] $period $cycles]))}]
}

# ENQ toggles: each cycle after an edge and the 40 after it, against the 20 before
set kick 0.0
set shift 0.0
foreach run {toggle toggle_far} {
    foreach edge [list [measure::stimulus fall_at] [measure::stimulus rise_at]] {
        foreach column {i vrefo} {
            set rows [dict get $trace($run) $column]
            set before [measure::cycle_mean $rows $period 20 $edge]
            foreach pair [lrange [measure::cycle_means $rows $period $edge] 0 19] {
                set kick [expr {max($kick, abs([lindex $pair 1] - $before))}]
            }
            set shift [expr {max($shift, abs([measure::cycle_mean $rows $period $cycles [expr {$edge + $cycles * $period}]] - $before))}]
        }
    }
}

# Quadrature recovery against the always-on run far from phase
set level_q [measure::cycle_mean [dict get $trace(on_far) q] $period $cycles]
set recovery [measure::settling [dict get $trace(toggle_far) q] $period [measure::stimulus rise_at] $level_q 0.01]

# Print the CPU time of each run
set times [measure::print_cpu [measure::slurp [file join $folder run.log]] [dict keys $runs]]

puts [format "off_current_ua = %.4f" [expr {$off_current * 1e6}]]
puts [format "off_source_ua = %.4f" [expr {$off_source * 1e6}]]
puts [format "wake_ms = %.3f" [expr {$wake * 1e3}]]
puts [format "supply_q_off_ma = %.5f" [expr {$supply_q_off * 1e3}]]
puts [format "q_off_gain_pct = %.4f" [expr {100.0 * $q_off_gain}]]
puts [format "outq_parked_mv = %.4f" [expr {$parked * 1e3}]]
puts [format "toggle_kick_pct = %.4f" [expr {100.0 * $kick / $full_scale}]]
puts [format "toggle_shift_pct = %.4f" [expr {100.0 * $shift / $full_scale}]]
puts [format "q_recovery_ms = %.3f" [expr {$recovery * 1e3}]]
puts [format "cpu_max_s = %.1f" [tcl::mathfunc::max {*}$times]]

# Bench script tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pi [expr {acos(-1)}]

# Write a carrier record, each column a DC level, with 2f ripple on the first
# and the first column moved by early before the last 40 cycles
proc write_record {folder name levels {early 0}} {
    set handle [open [file join $folder $name] w]
    for {set n 0} {$n <= 8000} {incr n} {
        set time [expr {$n * 1e-6}]
        set first [expr {[lindex $levels 0] + 0.04 * cos(4 * $::pi * 1e4 * $time)}]
        if {$time < 4e-3} {
            set first [expr {$first + $early}]
        }
        puts $handle [join [list $time $first {*}[lrange $levels 1 end]]]
    }
    close $handle
}

# Write a bench log with one transient time line per run
proc write_log {folder seconds} {
    set handle [open [file join $folder run.log] w]
    foreach value $seconds {
        puts $handle "Transient analysis time = $value"
    }
    close $handle
}

# Read a whole file
proc measure_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Run a bench script on a folder and return its output
proc run_script {script folder} {
    exec env SIGNOFF_DIR=$folder tclsh [file join $::root scripts $script] 2>@1
}

# Pick one figure from a script's output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name"
    }
    return $value
}

# Write the seven channel runs, with the block currents in the first
proc write_channel {folder {early 0} {first 0.80}} {
    set currents {0.95e-3 70e-6 45e-6 285e-6 237e-6 237e-6 45e-6 45e-6 10e-6}
    write_record $folder channel_plus.txt [list 0.80 0.010 {*}$currents] $early
    write_record $folder channel_minus.txt {-0.78 0.006}
    write_record $folder channel_quadrature.txt {0.014 0.79}
    write_record $folder channel_quadrature_minus.txt {0.006 -0.79}
    write_record $folder channel_first.txt [list $first 0.010]
    write_record $folder channel_open_plus.txt 0.802
    write_record $folder channel_open_minus.txt -0.78
    write_log $folder {30.0 31.0 32.0 33.0 36.5 34.0 35.0}
}

set channel [makeDirectory channel]
write_channel $channel

test channel-figures {gains, crosstalk, supply and ripple from known records} -body {
    set output [run_script channel.tcl $channel]
    lmap name {gain_vv gain_q_vv quadrature_pct crosstalk_qi_pct crosstalk_iq_pct open_pct idd_ma ripple_mv} {
        figure $output $name
    }
} -result {39.5000 39.5000 0.5063 0.5063 0.2532 0.1266 0.95000 80.000}

test channel-currents {each block current in microamps} -body {
    set output [run_script channel.tcl $channel]
    lmap name {bias follower preamp multiplier multiplier_q lowpass lowpass_q ibias} {
        figure $output current_${name}_ua
    }
} -result {70.0 45.0 285.0 237.0 237.0 45.0 45.0 10.0}

test channel-cpu {the CPU time of each run and the longest} -body {
    set output [run_script channel.tcl $channel]
    list [figure $output cpu_plus_s] [figure $output cpu_first_s] [figure $output cpu_max_s]
} -result {30.0 36.5 36.5}

test channel-settled {a settled record starts up with no error and does not latch} -body {
    set output [run_script channel.tcl $channel]
    list [figure $output startup_pct] [figure $output latch_pct]
} -result {0.0000 0.0000}

test channel-startup {8 mV more before 4 ms is 1 percent of 0.8 V, less the sample at the step} -body {
    set slow [makeDirectory slow]
    write_channel $slow 0.008
    figure [run_script channel.tcl $slow] startup_pct
} -result 0.9998

test channel-latch {10 mV more with the excitation up first} -body {
    set latched [makeDirectory latched]
    write_channel $latched 0 0.81
    figure [run_script channel.tcl $latched] latch_pct
} -result 1.2658

test channel-swapped {swapping the in-phase runs leaves no positive gain} -body {
    set swapped [makeDirectory swapped]
    write_channel $swapped
    write_record $swapped channel_plus.txt {-0.78 0.006 0.95e-3 0 0 0 0 0 0 0 0}
    write_record $swapped channel_minus.txt {0.80 0.010}
    run_script channel.tcl $swapped
} -returnCodes error -match glob -result {*no positive gain*}

test channel-missing {a missing run fails} -body {
    set partial [makeDirectory partial]
    write_channel $partial
    file delete [file join $partial channel_quadrature_minus.txt]
    run_script channel.tcl $partial
} -returnCodes error -match glob -result {*no data file*channel_quadrature_minus.txt*}

test channel-short-log {a log with a run's time missing fails} -body {
    set short [makeDirectory short_log]
    write_channel $short
    write_log $short {30.0 31.0 32.0 33.0 36.5 34.0}
    run_script channel.tcl $short
} -returnCodes error -match glob -result {*6 transient times, 7 wanted*}

test channel-garbled-log {a garbled transient time fails} -body {
    set garbled [makeDirectory garbled_log]
    write_channel $garbled
    write_log $garbled {30.0 31.0 32.0 33.0 36.5 34.0 nan}
    run_script channel.tcl $garbled
} -returnCodes error -match glob -result {*'nan' is not a number of seconds*}

# Write the five rejection runs, OUT then OUTQ
proc write_rejection {folder} {
    write_record $folder rejection_zero.txt {0.010 -0.004}
    write_record $folder rejection_inphase.txt {0.810 0.000}
    write_record $folder rejection_quadrature.txt {0.014 0.396}
    write_record $folder rejection_at0.txt {0.016 -0.003}
    write_record $folder rejection_at90.txt {0.002 -0.005}
    write_log $folder {30 30 30 30 30}
}

set rejection [makeDirectory rejection]
write_rejection $rejection

test rejection-figure {0.8 V against a 10 mV magnitude, 0.4 V against 1.414 mV} -body {
    set output [run_script rejection.tcl $rejection]
    list [figure $output rejection_db] [figure $output rejection_q_db]
} -result {38.062 49.031}

test rejection-garbled {a garbled record fails} -body {
    set garbled [makeDirectory garbled]
    write_rejection $garbled
    set handle [open [file join $garbled rejection_at90.txt] a]
    puts $handle "8.001e-3 ERROR 0"
    close $handle
    run_script rejection.tcl $garbled
} -returnCodes error -match glob -result {*'ERROR' is not a number*}

# Write the two offset runs of one sample, the diagonal one at 45 degrees
proc write_offset {folder zero diagonal} {
    write_record $folder offset_zero.txt $zero
    write_record $folder offset_diagonal.txt $diagonal
    write_log $folder {30 30}
}

set offset [makeDirectory offset]
write_offset $offset {0.12 -0.06} [list [expr {0.12 + 0.8 * sqrt(0.5)}] [expr {-0.06 + 0.792 * sqrt(0.5)}]]

test offset-figures {0.12 V at a gain of 40 is 3 mV, and the paths match to -1 percent} -body {
    set output [run_script offset.tcl $offset]
    lmap name {offset_gain_vv offset_gain_q_vv offset_mv offset_q_mv match_pct} {figure $output $name}
} -result {40.0000 39.6000 3.0000 -1.5152 -1.0000}

test offset-negative-gain {a sample with the gain reversed fails} -body {
    set reversed [makeDirectory reversed]
    write_offset $reversed {0.92 0} {0.12 0.5}
    run_script offset.tcl $reversed
} -returnCodes error -match glob -result {*no positive gain*}

# Write a dc grid as ngspice writes it, with the sweep scale first
proc write_grid {folder gain bow {points 17} {full 0.4}} {
    set handle [open [file join $folder linearity_grid.txt] w]
    set step [expr {2.0 * $full / ($points - 1)}]
    for {set j 0} {$j < $points} {incr j} {
        for {set i 0} {$i < $points} {incr i} {
            set x [expr {-$full + $step * $i}]
            set y [expr {-$full + $step * $j}]
            puts $handle "$x $x $y [expr {$gain * $x * $y + $bow * $y * $y}]"
        }
    }
    close $handle
    write_margins $folder {}
}

# Write the margin lines of a linearity run log, 100 mV unless given
proc write_margins {folder margins {bias_count 25}} {
    set names {}
    foreach device {1 2 11 12 3 6 13 16 9 10 19 20} {
        lappend names margin_sat_xc${device}_mv
    }
    foreach device {4 5 7 8 14 15 17 18} {
        lappend names margin_ov_xc${device}_mv
    }
    for {set index 0} {$index < $bias_count} {incr index} {
        lappend names margin_bias_xm$index\_mv
    }
    set handle [open [file join $folder run.log] w]
    foreach name $names {
        set value [expr {[dict exists $margins $name] ? [dict get $margins $name] : 100.0}]
        puts $handle "$name = $value"
    }
    close $handle
}

test linearity-ideal {an ideal grid has no nonlinearity} -body {
    set ideal [makeDirectory ideal]
    write_grid $ideal 0.81 0
    set output [run_script linearity.tcl $ideal]
    list [figure $output k_per_v] [figure $output nonlinearity_pct]
} -result {0.81000 0.0000}

test linearity-bowed {a y squared term of 0.0162 gives 1.25 percent} -body {
    set bowed [makeDirectory bowed]
    write_grid $bowed 0.81 0.0162
    figure [run_script linearity.tcl $bowed] nonlinearity_pct
} -result 1.2500

test linearity-full-scale {a grid to 0.2 V takes its full scale from the grid} -body {
    set narrow [makeDirectory narrow]
    write_grid $narrow 0.81 0.0162 17 0.2
    figure [run_script linearity.tcl $narrow] nonlinearity_pct
} -result 1.2500

test linearity-short {a grid with missing points fails} -body {
    set short [makeDirectory short]
    write_grid $short 0.81 0 16
    run_script linearity.tcl $short
} -returnCodes error -match glob -result {*256 points, 289 wanted*}

test linearity-margins {each group gives its least margin} -body {
    set margins [makeDirectory margins]
    write_grid $margins 0.81 0
    write_margins $margins {
        margin_sat_xc1_mv 230 margin_sat_xc12_mv 210
        margin_sat_xc16_mv 61.5 margin_sat_xc20_mv 190.25
        margin_ov_xc4_mv 67 margin_ov_xc18_mv 80
        margin_bias_xm7_mv 74.5
    }
    set output [run_script linearity.tcl $margins]
    lmap name {margin_input_mv margin_drain_mv margin_tail_mv margin_x_mv margin_bias_mv} {figure $output $name}
} -result {100.00 61.50 100.00 67.00 74.50}

test linearity-margins-order {the least margin is found first or last in its group} -body {
    set first [makeDirectory first]
    write_grid $first 0.81 0
    write_margins $first {margin_sat_xc9_mv 40 margin_sat_xc20_mv 45}
    set last [makeDirectory last]
    write_grid $last 0.81 0
    write_margins $last {margin_sat_xc9_mv 45 margin_sat_xc20_mv 40}
    list [figure [run_script linearity.tcl $first] margin_tail_mv] [figure [run_script linearity.tcl $last] margin_tail_mv]
} -result {40.00 40.00}

test linearity-negative-margin {a device out of saturation reads negative} -body {
    set out [makeDirectory out]
    write_grid $out 0.81 0
    write_margins $out {margin_ov_xc15_mv -12.5}
    figure [run_script linearity.tcl $out] margin_x_mv
} -result -12.50

test linearity-missing-margin {a log without a device's margin fails} -body {
    set missing [makeDirectory missing]
    write_grid $missing 0.81 0
    set path [file join $missing run.log]
    set text [::measure_text $path]
    set handle [open $path w]
    puts -nonewline $handle [string map {"margin_sat_xc6_mv = 100.0\n" ""} $text]
    close $handle
    run_script linearity.tcl $missing
} -returnCodes error -match glob -result {*no figure margin_sat_xc6_mv*}

test linearity-bias-count {a log with a bias margin short fails} -body {
    set few [makeDirectory few]
    write_grid $few 0.81 0
    write_margins $few {} 20
    run_script linearity.tcl $few
} -returnCodes error -match glob -result {*20 bias cell margins, 25 wanted*}

# Write a VREFO record of DC level and 2f ripple, peak to peak
proc write_reference {folder name level ripple} {
    set handle [open [file join $folder $name] w]
    for {set n 0} {$n <= 8000} {incr n} {
        set time [expr {$n * 1e-6}]
        puts $handle "$time [expr {$level + 0.5 * $ripple * cos(4 * $::pi * 1e4 * $time)}]"
    }
    close $handle
}

test vrefo-figures {a 0.3 mV drop with 0.6 mV of ripple under the load} -body {
    set loaded [makeDirectory vrefo]
    write_reference $loaded vrefo_free.txt 1.6500 0.2e-3
    write_reference $loaded vrefo_loaded.txt 1.6497 0.6e-3
    write_log $loaded {30 30}
    set output [run_script vrefo_load.tcl $loaded]
    list [figure $output vrefo_shift_mv] [figure $output vrefo_ripple_mv]
} -result {0.3000 0.6000}

test vrefo-swapped {swapped runs keep the shift magnitude and take the other ripple} -body {
    set swapped [makeDirectory vrefo_swapped]
    write_reference $swapped vrefo_free.txt 1.6497 0.6e-3
    write_reference $swapped vrefo_loaded.txt 1.6500 0.2e-3
    write_log $swapped {30 30}
    set output [run_script vrefo_load.tcl $swapped]
    list [figure $output vrefo_shift_mv] [figure $output vrefo_ripple_mv]
} -result {0.3000 0.2000}

test vrefo-missing {a missing loaded run fails} -body {
    set partial [makeDirectory vrefo_partial]
    write_reference $partial vrefo_free.txt 1.6500 0.2e-3
    run_script vrefo_load.tcl $partial
} -returnCodes error -match glob -result {*no data file*vrefo_loaded.txt*}

cleanupTests

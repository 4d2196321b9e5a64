# Bench script tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pi [expr {acos(-1)}]

# Write a carrier record of DC level, 2f ripple and supply current
proc write_record {folder name level {supply 0.8e-3} {columns 3}} {
    set handle [open [file join $folder $name] w]
    for {set n 0} {$n <= 8000} {incr n} {
        set time [expr {$n * 1e-6}]
        set value [expr {$level + 0.04 * cos(4 * $::pi * 1e4 * $time)}]
        if {$columns == 3} {
            puts $handle "$time $value $supply"
        } else {
            puts $handle "$time $value"
        }
    }
    close $handle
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

set channel [makeDirectory channel]
write_record $channel channel_plus.txt 0.80
write_record $channel channel_minus.txt -0.78
write_record $channel channel_quadrature.txt 0.05

test channel-figures {gain, quadrature, supply and ripple from known records} -body {
    set output [run_script channel.tcl $channel]
    list [figure $output gain_vv] [figure $output quadrature_pct] [figure $output idd_ma] [figure $output ripple_mv]
} -result {39.5000 5.0633 0.80000 80.000}

test channel-swapped {swapping the in-phase runs turns the gain negative} -body {
    set swapped [makeDirectory swapped]
    write_record $swapped channel_plus.txt -0.78
    write_record $swapped channel_minus.txt 0.80
    write_record $swapped channel_quadrature.txt 0.05
    figure [run_script channel.tcl $swapped] gain_vv
} -result -39.5000

test channel-missing {a missing run fails} -body {
    set partial [makeDirectory partial]
    write_record $partial channel_plus.txt 0.80
    run_script channel.tcl $partial
} -returnCodes error -match glob -result {*no data file*channel_minus.txt*}

set rejection [makeDirectory rejection]
write_record $rejection rejection_zero.txt 0.010 0 2
write_record $rejection rejection_inphase.txt 0.810 0 2
write_record $rejection rejection_at0.txt 0.016 0 2
write_record $rejection rejection_at90.txt 0.002 0 2

test rejection-figure {0.8 V against a 10 mV magnitude} -body {
    figure [run_script rejection.tcl $rejection] rejection_db
} -result 38.062

test rejection-garbled {a garbled record fails} -body {
    set garbled [makeDirectory garbled]
    foreach run {zero inphase at0 at90} {
        write_record $garbled rejection_$run.txt 0.01 0 2
    }
    set handle [open [file join $garbled rejection_at90.txt] a]
    puts $handle "8.001e-3 ERROR"
    close $handle
    run_script rejection.tcl $garbled
} -returnCodes error -match glob -result {*'ERROR' is not a number*}

set offset [makeDirectory offset]
write_record $offset offset_zero.txt 0.12 0 2
write_record $offset offset_plus.txt 0.92 0 2

test offset-figure {0.12 V at a gain of 40 is 3 mV} -body {
    set output [run_script offset.tcl $offset]
    list [figure $output offset_gain_vv] [figure $output offset_mv]
} -result {40.0000 3.0000}

test offset-negative-gain {a sample with the gain reversed fails} -body {
    set reversed [makeDirectory reversed]
    write_record $reversed offset_zero.txt 0.92 0 2
    write_record $reversed offset_plus.txt 0.12 0 2
    run_script offset.tcl $reversed
} -returnCodes error -match glob -result {*no positive gain*}

# Write a dc grid as ngspice writes it, with the sweep scale first
proc write_grid {folder gain bow {points 17}} {
    set handle [open [file join $folder linearity_grid.txt] w]
    for {set j 0} {$j < $points} {incr j} {
        for {set i 0} {$i < $points} {incr i} {
            set x [expr {-0.4 + 0.05 * $i}]
            set y [expr {-0.4 + 0.05 * $j}]
            puts $handle "$x $x $y [expr {$gain * $x * $y + $bow * $y * $y}]"
        }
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

test linearity-short {a grid with missing points fails} -body {
    set short [makeDirectory short]
    write_grid $short 0.81 0 16
    run_script linearity.tcl $short
} -returnCodes error -match glob -result {*256 points, 289 wanted*}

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
    set output [run_script vrefo_load.tcl $loaded]
    list [figure $output vrefo_shift_mv] [figure $output vrefo_ripple_mv]
} -result {0.3000 0.6000}

test vrefo-swapped {swapped runs keep the shift magnitude and take the other ripple} -body {
    set swapped [makeDirectory vrefo_swapped]
    write_reference $swapped vrefo_free.txt 1.6497 0.6e-3
    write_reference $swapped vrefo_loaded.txt 1.6500 0.2e-3
    set output [run_script vrefo_load.tcl $swapped]
    list [figure $output vrefo_shift_mv] [figure $output vrefo_ripple_mv]
} -result {0.3000 0.2000}

test vrefo-missing {a missing loaded run fails} -body {
    set partial [makeDirectory vrefo_partial]
    write_reference $partial vrefo_free.txt 1.6500 0.2e-3
    run_script vrefo_load.tcl $partial
} -returnCodes error -match glob -result {*no data file*vrefo_loaded.txt*}

cleanupTests

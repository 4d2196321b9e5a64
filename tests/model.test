# Real-number model tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts records.tcl]

set cases [file join $root tests cases model]
set folder [file join $root build tests model]
file delete -force $folder
set image [model::build $folder]
set typical [model::read_params [file join $cases typical.params]]
set ideal [model::read_params [file join $cases ideal.params]]

# Parameter files
test params-typical {a whole file gives every name once} -body {
    list [dict size $typical] [dict get $typical mult_k] [dict get $typical lowpass_gain]
} -result {12 0.76 -12.8}

test params-missing-file {a missing parameter file fails} -body {
    model::read_params [file join $cases absent.params]
} -returnCodes error -match glob -result {no parameter file *absent.params}

test params-missing-name {a file without one name fails} -body {
    model::read_params [file join $cases missing_name.params]
} -returnCodes error -match glob -result {*: no parameter mult_cubic_y}

test params-garbled {a value that is no number fails} -body {
    model::read_params [file join $cases garbled.params]
} -returnCodes error -match glob -result {*line 9: mult_k is '0.7.6', not a number}

test params-hexadecimal {a hexadecimal value, which the testbench cannot read, fails} -body {
    model::read_params [file join $cases hexadecimal.params]
} -returnCodes error -match glob -result {*line 9: mult_k is '0x10', not a number}

test params-duplicate {a name given twice fails} -body {
    model::read_params [file join $cases duplicate.params]
} -returnCodes error -match glob -result {*line 10: parameter mult_k is given twice}

test params-unknown {a name that the model lacks fails} -body {
    model::read_params [file join $cases unknown.params]
} -returnCodes error -match glob -result {*line 10: unknown parameter mult_gain}

# Testbench checks of its own
test bench-missing-setting {the testbench stops with an error when a parameter is not passed} -body {
    set arguments [list +record=[file join $folder missing.txt] +step=1e-7 +start=0 +stop=1e-4 +every=10 +seed=1]
    foreach name {vexc amp drive phase fin fref vref} {
        lappend arguments +$name=[measure::stimulus $name]
    }
    dict for {name value} [dict remove $typical mult_k] {
        lappend arguments +$name=$value
    }
    exec vvp -n $image {*}$arguments
} -returnCodes error -match glob -result {*no setting mult_k*}

test run-garbled-setting {a setting that is no number fails before the run} -body {
    model::run $image $typical $folder garbled {stop 1e-3 amp 20mV}
} -returnCodes error -result {model setting amp is '20mV', not a number}

test run-unknown-setting {a setting that the model lacks fails} -body {
    model::run $image $typical $folder unknown {stop 1e-3 gain 2}
} -returnCodes error -result {unknown model setting gain}

test run-empty-record {a simulator error fails the run} -body {
    model::run $image $typical $folder empty {stop 1e-3 every 0}
} -returnCodes error -match glob -result {model run empty failed: FATAL: *every 0 steps is empty}

test build-missing-tool {a missing simulator fails the build} -setup {
    set path $env(PATH)
    set env(PATH) ""
    array unset ::auto_execs
} -body {
    model::build [file join $folder missing]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {missing tool: iverilog}

# Conversion gain
test gain-known {the ideal channel gives (-10)(1)(0.4)(-10)/2 = 20 V/V} -body {
    format %.3f [model::channel_gain $image $ideal $folder]
} -result 20.000

test gain-negative-k {a negative multiplier gain gives a negative conversion gain} -body {
    format %.3f [model::channel_gain $image [dict replace $ideal mult_k -1] $folder]
} -result -20.000

test gain-negative-drive {a negative drive gives a negative conversion gain} -body {
    format %.3f [model::channel_gain $image $ideal $folder {drive -1}]
} -result -20.000

test gain-typical {the typical file lands in the planned band of 38 to 40 V/V} -body {
    set gain [model::channel_gain $image $typical $folder]
    expr {$gain > 38 && $gain < 40}
} -result 1

# Noise record
#
# These runs take a 1 us step to stay short, and the gain that sets the
# expected density is taken at the same step.
test noise-density {half a second of noise lands within 15 % of sqrt(2) G e_n} -body {
    set gain [model::channel_gain $image $typical $folder {step 1e-6}]
    set noise [records::noise $image $typical $folder 0.5 {step 1e-6}]
    set expected [expr {sqrt(2) * $gain * [dict get $typical preamp_noise]}]
    set deviation [records::deviation [dict get $noise density] $expected]
    puts [format "noise density %+.1f %% from sqrt(2) G e_n" $deviation]
    expr {abs($deviation) <= $records::noise_tolerance}
} -result 1

test noise-repeatable {two runs with the same seed give the same record} -body {
    set settings {step 1e-6 amp 0 stop 0.02}
    set first [model::run $image $typical $folder repeat $settings]
    set second [model::run $image $typical $folder repeat $settings]
    list [expr {$first eq $second}] [llength $first]
} -result {1 2001}

test noise-seed {another seed gives another record} -body {
    set first [model::run $image $typical $folder seed_one {step 1e-6 amp 0 stop 0.02}]
    set second [model::run $image $typical $folder seed_two {step 1e-6 amp 0 stop 0.02 seed 2}]
    expr {$first ne $second}
} -result 1

# Linearity surface
proc bumped_grid {bump_at} {
    set rows {}
    set last [expr {11 * 11 - 1}]
    for {set j 0} {$j < 11} {incr j} {
        for {set i 0} {$i < 11} {incr i} {
            set amplitude [expr {0.02 * ($i - 5) / 5.0}]
            set reference [expr {0.4 * ($j - 5) / 5.0}]
            set dc [expr {100.0 * $amplitude * $reference}]
            if {$j * 11 + $i == ($bump_at eq "first" ? 0 : $last)} {
                set dc [expr {$dc + 8e-3}]
            }
            lappend rows [list $amplitude $reference $dc]
        }
    }
    return $rows
}

test surface-both-orders {a 1 % bump at the first or the last point leaves 1 % less its leverage of 0.0599, over the refitted full scale} -body {
    lmap end {first last} {format %.4f [dict get [records::surface [bumped_grid $end] 0.02 0.4] nonlinearity]}
} -result {0.9396 0.9396}

test surface-deviations {the table places the bump at its own point} -body {
    set deviations [dict get [records::surface [bumped_grid last] 0.02 0.4] deviations]
    list [format %.4f [lindex $deviations end 2]] [format %.4f [lindex $deviations 0 2]]
} -result {0.9396 -0.0599}

# Spectral figures
test amplitude-harmonic {a 20 kHz ripple of 39 mV over whole carrier cycles} -body {
    set rows {}
    for {set n 0} {$n <= 20000} {incr n} {
        set time [expr {$n * 1e-6}]
        lappend rows [list $time [expr {0.76 + 0.039 * cos(4 * acos(-1) * 1e4 * $time + 0.3) + 0.001 * sin(2 * acos(-1) * 6e4 * $time)}]]
    }
    lmap frequency {2e4 4e4 6e4} {format %.5f [measure::amplitude $rows $frequency 1e-4 200]}
} -result {0.03900 0.00000 0.00100}

test amplitude-not-harmonic {a frequency off the carrier's harmonics fails} -body {
    measure::amplitude {{0 0} {1e-4 0}} 15e3 1e-4 1
} -returnCodes error -result {15e3 Hz is not a harmonic of the carrier}

test spectrum-white {white noise of 1 mV RMS at 100 kHz gives 20 nV^2/Hz} -body {
    expr {srand(5)}
    set rows {}
    for {set n 0} {$n < 65536} {incr n} {
        set gaussian [expr {sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
        lappend rows [list [expr {$n * 1e-5}] [expr {0.5 + 1e-3 * $gaussian}]]
    }
    set density [measure::spectrum $rows 1024]
    set average [expr {[measure::band_power $density 1000 40000] / 39000 * 1e12}]
    expr {abs($average - 20.0) < 0.6}
} -result 1

test spectrum-uneven {an unevenly sampled record fails} -body {
    measure::spectrum [lmap n {0 1 2 3 4 5 6 7 9} {list [expr {$n * 1e-5}] 0}] 8
} -returnCodes error -match glob -result {record is not evenly sampled at *}

test spectrum-short {a record shorter than one segment fails} -body {
    measure::spectrum {{0 0} {1e-5 0}} 8
} -returnCodes error -result {record of 2 samples is shorter than one segment of 8}

test records-noise-figure {a .noise figure that is no number fails} -body {
    records::write [file join $cases typical.params] 22.3nV
} -returnCodes error -result {the .noise input density is '22.3nV', a positive number of nV/rtHz wanted}

cleanupTests

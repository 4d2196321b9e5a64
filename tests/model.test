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

# Write a copy of the typical file with one line replaced by others, or dropped
proc variant {name pattern replacement} {
    global cases folder
    set lines [split [measure::slurp [file join $cases typical.params]] \n]
    set index [lsearch -regexp $lines $pattern]
    set lines [lreplace $lines $index $index {*}$replacement]
    set path [file join $folder $name.params]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# Parameter files
test params-typical {a whole file gives every name once} -body {
    list [dict size $typical] [llength $model::names] [dict get $typical mult_k] [dict get $typical lowpassq_gain]
} -result {39 39 0.76 -12.8}

test params-missing-file {a missing parameter file fails} -body {
    model::read_params [file join $cases absent.params]
} -returnCodes error -match glob -result {no parameter file *absent.params}

test params-missing-name {a file without one name fails} -body {
    model::read_params [variant missing_name {^mult_cubic_y } {}]
} -returnCodes error -match glob -result {*: no parameter mult_cubic_y}

test params-garbled {a value that is no number fails} -body {
    model::read_params [variant garbled {^mult_k } {{mult_k = 0.7.6}}]
} -returnCodes error -match glob -result {*line 10: mult_k is '0.7.6', not a number}

test params-hexadecimal {a hexadecimal value, which the testbench cannot read, fails} -body {
    model::read_params [variant hexadecimal {^mult_k } {{mult_k = 0x10}}]
} -returnCodes error -match glob -result {*line 10: mult_k is '0x10', not a number}

test params-duplicate {a name given twice fails} -body {
    model::read_params [variant duplicate {^mult_k } {{mult_k = 0.76} {mult_k = 0.70}}]
} -returnCodes error -match glob -result {*line 11: parameter mult_k is given twice}

test params-unknown {a name that the model lacks fails} -body {
    model::read_params [variant unknown {^mult_k } {{mult_k = 0.76} {mult_gain = 0.70}}]
} -returnCodes error -match glob -result {*line 11: unknown parameter mult_gain}

test params-negative-noise {a negative density fails} -body {
    model::read_params [variant negative {^lowpassq_flicker } {{lowpassq_flicker = -5e-6}}]
} -returnCodes error -match glob -result {*: lowpassq_flicker must not be negative}

test params-exponent {a flicker exponent of 2, which no sum of sections gives, fails} -body {
    model::read_params [variant exponent {^lowpass_flicker_exponent } {{lowpass_flicker_exponent = 2}}]
} -returnCodes error -match glob -result {*: lowpass_flicker_exponent must lie between 0 and 2}

# Testbench checks of its own
test bench-missing-setting {the testbench stops with an error when a parameter is not passed} -body {
    set arguments [list +record=[file join $folder missing.txt] +step=1e-7 +start=0 +stop=1e-4 +every=10 +seed=1]
    foreach name $model::stimuli {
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

# Conversion gain of each path
test gain-known {the ideal channel gives (-10)(1)(0.4)(-10)/2 = 20 V/V on each path} -body {
    lmap path {i q} {format %.3f [model::channel_gain $image $ideal $folder {} $path]}
} -result {20.000 20.000}

test gain-paths-apart {doubling the quadrature multiplier's gain doubles OUTQ alone} -body {
    set params [dict replace $ideal multq_k 2]
    lmap path {i q} {format %.3f [model::channel_gain $image $params $folder {} $path]}
} -result {20.000 40.000}

test gain-crosstalk {a 1 MHz preamp pole lags x by atan(0.01), so each path reads 0.01 of the other's 0.4 V: -4 and +4 mV} -body {
    set params [dict replace $ideal preamp_pole_hz 1e6]
    set in_phase [model::dc $image $params $folder in_phase {amp 0.02}]
    set in_quadrature [model::dc $image $params $folder in_quadrature [list amp 0.02 phase [measure::stimulus lead]]]
    list [format %.3f [expr {[dict get $in_phase q] * 1e3}]] [format %.3f [expr {[dict get $in_quadrature i] * 1e3}]]
} -result {-4.000 4.000}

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

# Known answers of the poles, the third-order terms and the offsets
test pole-lowpass-beat {a 10.5 kHz input through a 1 kHz pole beats at 0.4 V / sqrt(1.25)} -body {
    format %.5f [model::beat_amplitude $image [dict replace $ideal lowpass_pole_hz 1000] $folder]
} -result 0.35777

test pole-lowpass-corner {the beat against the gain gives the corner back} -body {
    lmap pole {1000 2000} {
        set corner [model::lowpass_corner $image [dict replace $ideal lowpass_pole_hz $pole] $folder]
        expr {abs($corner / $pole - 1) <= 0.001}
    }
} -result {1 1}

test pole-preamp {a 20 kHz preamp pole leaves cos(lag)/sqrt(1.25) = 0.8 of 20 V/V in phase, within 0.3 %} -body {
    set gain [model::channel_gain $image [dict replace $ideal preamp_pole_hz 20e3] $folder]
    list [expr {abs($gain / 16.0 - 1) <= 0.003}] [format %.3f $gain]
} -result {1 16.000}

test cubic-x {mult_cubic_x = 1 alone gives 20 (1 + 3/4 0.2^2) = 20.6 V/V} -body {
    format %.2f [model::channel_gain $image [dict replace $ideal mult_cubic_x 1] $folder]
} -result 20.60

test cubic-y {mult_cubic_y = 1 alone gives 20 (1 + 3/4 0.4^2) = 22.4 V/V} -body {
    format %.2f [model::channel_gain $image [dict replace $ideal mult_cubic_y 1] $folder]
} -result 22.40

# DC at zero input in mV, both paths
proc rest_mv {params {settings {}}} {
    global image folder
    set dc [model::dc $image $params $folder rest [dict merge {amp 0} $settings]]
    lmap path {i q} {format %.3f [expr {[dict get $dc $path] * 1e3}]}
}

test offset-ports {x and y offsets of 10 and 20 mV give (-10)(0.01)(0.02) = -2 mV} -body {
    rest_mv [dict replace $ideal mult_x_offset 0.01 mult_y_offset 0.02]
} -result {-2.000 0.000}

test offset-ports-apart {a DC input of 20 mV with the reference at rest reads the y offset: (-10)(-0.2 + 0.01)(0.02) = 38 mV} -body {
    rest_mv [dict replace $ideal mult_x_offset 0.01 mult_y_offset 0.02] {amp 0.02 fin 0 phase 90 vref 0}
} -result {38.000 0.000}

test offset-output {an output offset of 1 mV gives -10 mV} -body {
    rest_mv [dict replace $ideal mult_out_offset 0.001]
} -result {-10.000 0.000}

test offset-quadrature {the quadrature multiplier's output offset moves OUTQ alone} -body {
    rest_mv [dict replace $ideal multq_out_offset 0.001]
} -result {0.000 -10.000}

test offset-preamp {a preamp output offset of 10 mV with y offsets of 20 mV gives -2 mV on both paths} -body {
    rest_mv [dict replace $ideal preamp_offset 0.01 mult_y_offset 0.02 multq_y_offset 0.02]
} -result {-2.000 -2.000}

test offset-lowpass {lowpass input offsets of 1 and -1 mV give -10 and 10 mV} -body {
    rest_mv [dict replace $ideal lowpass_offset 0.001 lowpassq_offset -0.001]
} -result {-10.000 10.000}

test even-y {a y^2 term of 0.1 per volt gives (-10)(0.1)(0.4^2/2) = -80 mV at zero input} -body {
    rest_mv [dict replace $ideal mult_yy 0.1]
} -result {-80.000 0.000}

test even-x {an x^2 term of 0.1 per volt shifts the full-scale DC by (-10)(0.1)(0.2^2/2) = -20 mV} -body {
    lindex [rest_mv [dict replace $ideal mult_xx 0.1] {amp 0.02}] 0
} -result 380.000

# Mode pins
test mode-off {with EN low every output sits at VSS} -body {
    set rows [model::run $image $ideal $folder off {stop 1e-3 en_at 1}]
    lsort -unique [lmap row $rows {format %.6f [expr {abs([lindex $row 1]) + abs([lindex $row 2]) + abs([lindex $row 3])}]}]
} -result 0.000000

test mode-wake {EN rising at 1 ms with a 0.2 ms delay brings VREFO up at 1.2 ms, and the cycle means of the 1 kHz lowpass are within 1 % from 0.786 ms later, so the last one off ends 0.900 ms after EN} -body {
    set params [dict replace $ideal lowpass_pole_hz 1000 wake_s 0.2e-3]
    set rows [model::run $image $params $folder wake {stop 4e-3 en_at 1e-3 amp 0.02}]
    set vrefo [measure::trace $rows 3]
    list [format %.2f [measure::value_at $vrefo 1.19e-3]] [format %.2f [measure::value_at $vrefo 1.21e-3]] \
        [format %.3f [expr {[measure::settling [measure::trace $rows 1] [measure::period] 1e-3 0.4 0.01] * 1e3}]]
} -result {0.00 1.65 0.900}

test mode-quadrature-off {with ENQ low OUTQ is parked on VREFO and OUT keeps its 0.4 V} -body {
    set dc [model::dc $image $ideal $folder q_off {amp 0.02 phase 45 enq_fall 0}]
    list [format %.4f [dict get $dc i]] [format %.4f [dict get $dc q]]
} -result {0.2828 0.0000}

# Noise records
#
# These runs take a 1 us step to stay short, and the gain that sets the
# expected density is taken at the same step.
test noise-preamp {half a second of preamp noise lands within 15 % of sqrt(2) G e_n near DC} -body {
    set params [dict merge $typical {lowpass_noise 0 lowpass_flicker 0}]
    set gain [model::channel_gain $image $params $folder {step 1e-6}]
    set density [records::noise $image $params $folder preamp {length 0.5 step 1e-6 sample 10e-6 segment 4096 settings {}}]
    set pole [dict get $params lowpass_pole_hz]
    lassign [records::band $density 40 [list apply {{level pole f} {expr {$level / sqrt(1 + ($f / $pole) ** 2)}}} \
        [expr {sqrt(2) * $gain * [dict get $params preamp_noise]}] $pole]] measured expected
    set deviation [records::deviation $measured $expected]
    puts [format "preamp noise %+.1f %% from sqrt(2) G e_n" $deviation]
    expr {abs($deviation) <= $records::noise_tolerance}
} -result 1

# Density of the lowpass noise alone, through a lowpass of gain -10 and a
# 1 MHz pole, over ten seconds at a 100 us step
#
# The step is too long for the carrier, so the poles are made exact at 100 Hz.
proc lowpass_density {white flicker exponent} {
    global image ideal folder
    set params [dict replace $ideal lowpass_pole_hz 1e6 \
        lowpass_noise $white lowpass_flicker $flicker lowpass_flicker_exponent $exponent]
    set rows [model::run $image $params $folder flicker {step 1e-4 every 1 start 0 stop 10 amp 0 vref 0 fref 100}]
    return [measure::spectrum [measure::trace $rows 1] 4096]
}

# Deviation in percent of a density band from 10 sqrt(white^2 + flicker^2 / f^exponent)
proc flicker_deviation {density frequency white flicker exponent} {
    lassign [records::band $density $frequency [list apply {{white flicker exponent f} {
        expr {10 * sqrt($white ** 2 + $flicker ** 2 / $f ** $exponent)}
    }} $white $flicker $exponent]] measured expected
    return [records::deviation $measured $expected]
}

test noise-flicker {a flicker density of 1 uV at 1 Hz comes out as 10 uV / sqrt(f) within 10 %} -body {
    set density [lowpass_density 0 1e-6 1]
    lmap frequency {10 100 1000} {
        set deviation [flicker_deviation $density $frequency 0 1e-6 1]
        puts [format "flicker at %g Hz %+.1f %%" $frequency $deviation]
        expr {abs($deviation) <= 10}
    }
} -result {1 1 1}

test noise-flicker-steep {an exponent of 1.5 over a white floor keeps its slope within 10 %} -body {
    set density [lowpass_density 20e-9 1e-6 1.5]
    lmap frequency {10 100 1000} {
        set deviation [flicker_deviation $density $frequency 20e-9 1e-6 1.5]
        puts [format "steep flicker at %g Hz %+.1f %%" $frequency $deviation]
        expr {abs($deviation) <= 10}
    }
} -result {1 1 1}

test carrier-unresolved {a carrier at half the step rate fails} -body {
    model::run $image $ideal $folder unresolved {step 5e-5 stop 1e-3}
} -returnCodes error -match glob -result {model run unresolved failed: FATAL: *carrier of 10000 Hz at or above half the rate of a 5e-05 s step}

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

test noise-paths-apart {the two lowpass filters draw from streams of their own} -body {
    set rows [model::run $image $typical $folder streams {step 1e-6 amp 0 vref 0 stop 0.02}]
    expr {[measure::trace $rows 1] ne [measure::trace $rows 2]}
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

test surface-model {a 3 by 3 grid of the ideal channel fits k = (-10)(-10)/2 = 50 per volt with no deviation} -setup {
    set points $records::points
    set records::points 3
} -body {
    set surface [records::linearity $image $ideal $folder]
    list [format %.3f [dict get $surface k]] [format %.3f [dict get $surface nonlinearity]]
} -cleanup {
    set records::points $points
} -result {50.000 0.000}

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

test records-missing-sweep {a model bench folder without its rest .noise fails} -setup {
    set bench [file join $folder bench]
    file mkdir $bench
    file copy -force [file join $cases typical.params] [file join $bench model.params]
} -body {
    records::write $bench
} -returnCodes error -match glob -result {no data file *noise_rest.txt}

cleanupTests

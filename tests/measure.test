# Measurement script tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set pi [expr {acos(-1)}]
set scratch [makeDirectory scratch]

# Write rows to a scratch file
proc write_rows {name rows} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# Sample a carrier record with uneven steps
proc carrier_record {function cycles} {
    set period 1e-4
    set rows {}
    set time 0.0
    set step 0
    while {$time < $cycles * $period} {
        lappend rows [list $time [$function $time]]
        set time [expr {$time + ($step % 3 == 0 ? 0.7e-6 : 1.9e-6)}]
        incr step
    }
    lappend rows [list [expr {$cycles * $period}] [$function [expr {$cycles * $period}]]]
    return $rows
}

proc demodulated {time} {
    expr {0.5 + 0.3 * sin(2 * $::pi * 1e4 * $time) + 0.1 * cos(4 * $::pi * 1e4 * $time)}
}

proc ramp {time} {
    expr {1e3 * $time}
}

# Cycle average
test cycle-mean-known {mean of a DC level with carrier and 2f ripple} -body {
    format %.5f [measure::cycle_mean [carrier_record demodulated 80] 1e-4 40]
} -result 0.50000

test cycle-mean-window {a ramp gives the mean of the last 40 cycles, not the first} -body {
    format %.4f [measure::cycle_mean [carrier_record ramp 80] 1e-4 40]
} -result 6.0000

test cycle-mean-stop {an explicit stop moves the window} -body {
    format %.4f [measure::cycle_mean [carrier_record ramp 80] 1e-4 40 6e-3]
} -result 4.0000

test cycle-mean-short {a record shorter than the window fails} -body {
    measure::cycle_mean [carrier_record ramp 30] 1e-4 40
} -returnCodes error -match glob -result {window * is not inside the record*}

test ripple-known {2f ripple peak to peak} -body {
    proc two_f {time} {expr {0.2 + 0.05 * sin(4 * $::pi * 1e4 * $time)}}
    format %.3f [measure::ripple_pp [carrier_record two_f 80] 1e-4 40]
} -result 0.100

# Log check
test log-clean {a log with gmin stepping and a singular-matrix warning passes} -body {
    measure::check_log "Doing analysis at TEMP = 27\nWarning: singular matrix:  check node x.rn2\nNote: Dynamic gmin stepping completed"
} -result {}

test log-timestep {a run stopped by a small timestep fails} -body {
    measure::check_log "Doing analysis at TEMP = 27\nError: Timestep too small; time = 1e-3"
} -returnCodes error -match glob -result {ngspice: Error: Timestep too small*}

test log-transient-op {a transient operating point that finished passes} -body {
    measure::check_log "Doing analysis at TEMP = 27\nNote: Transient op started\nNote: Transient op finished successfully"
} -result {}

test log-transient-op-unfinished {a transient operating point that never finished fails} -body {
    measure::check_log "Doing analysis at TEMP = 27\nNote: Transient op started\nNote: Transient op started\nNote: Transient op finished successfully"
} -returnCodes error -result {ngspice: 2 transient operating points started and 1 finished}

test log-empty {a log with no analysis fails} -body {
    measure::check_log "Circuit: loop gain"
} -returnCodes error -result {ngspice ran no analysis}

# Table reading
test read-table {reads numbers} -body {
    measure::read_table [write_rows good.txt {{0 1.5} {1e-3 -2}}] 2
} -result {{0 1.5} {1e-3 -2}}

test read-missing {a missing file fails} -body {
    measure::read_table [file join $scratch absent.txt] 2
} -returnCodes error -match glob -result {no data file*}

test read-garbled {a garbled line fails} -body {
    measure::read_table [write_rows garbled.txt {{0 1} {1e-3 nan} {2e-3 1}}] 2
} -returnCodes error -match glob -result {*'nan' is not a number}

test read-short-row {a row with too few columns fails} -body {
    measure::read_table [write_rows short.txt {{0 1} {1e-3} {2e-3 1}}] 2
} -returnCodes error -match glob -result {*1 columns, 2 wanted}

test read-empty {an empty file fails} -body {
    measure::read_table [write_rows empty.txt {}] 2
} -returnCodes error -match glob -result {*fewer than two rows}

# Build a 9 by 9 grid about zero
proc grid {function} {
    set rows {}
    for {set i -4} {$i <= 4} {incr i} {
        for {set j -4} {$j <= 4} {incr j} {
            set x [expr {$i * 0.1}]
            set y [expr {$j * 0.1}]
            lappend rows [list $x $y [$function $x $y]]
        }
    }
    return $rows
}

proc ideal {x y} {expr {0.8 * $x * $y + 0.01}}
proc bowed {x y} {expr {0.8 * $x * $y + 0.01 + 0.1 * ($x * $x - 0.6 / 9)}}
proc inverted {x y} {expr {-0.8 * $x * $y}}

# Four-quadrant fit
test fit-ideal {an ideal multiplier has no deviation} -body {
    lassign [measure::fit_kxy [grid ideal] 0.4 0.4] k c nonlinearity
    format "%.4f %.4f %.4f" $k $c $nonlinearity
} -result {0.8000 0.0100 0.0000}

test fit-bowed {a square term orthogonal to x*y gives a known deviation} -body {
    lassign [measure::fit_kxy [grid bowed] 0.4 0.4] k c nonlinearity
    format "%.4f %.3f" $k $nonlinearity
} -result {0.8000 7.292}

test fit-inverted {a negative gain is judged by its magnitude} -body {
    lassign [measure::fit_kxy [grid inverted] 0.4 0.4] k c nonlinearity
    format "%.4f %.4f" $k $nonlinearity
} -result {-0.8000 0.0000}

test fit-degenerate {a grid with one port at zero fails} -body {
    measure::fit_kxy {{0 0.1 1} {0 0.2 1} {0 0.3 1} {0 0.4 1}} 0.4 0.4
} -returnCodes error -match glob -result {*does not span*}

# Rejection
test rejection-known {in-phase 0.8 V against 10 mV from the 30 kHz runs} -body {
    format %.2f [measure::rejection_db 1.0 1.8 1.006 0.992]
} -result 38.06

test rejection-order {swapping the in-phase and 30 kHz figures changes the answer} -body {
    format %.2f [measure::rejection_db 1.0 1.006 1.8 0.992]
} -result -42.50

test rejection-no-signal {no in-phase DC fails} -body {
    measure::rejection_db 1.0 1.0 1.006 0.992
} -returnCodes error -match glob -result {*no DC}

# Return ratio of an integrator with a second pole at the unity frequency
proc return_ratio {sign} {
    set rows {}
    for {set n 0} {$n <= 600} {incr n} {
        set r [expr {pow(10, -3 + $n * 0.01)}]
        set real [expr {-1.0 / (1 + $r * $r)}]
        set imaginary [expr {-1.0 / ($r * (1 + $r * $r))}]
        lappend rows [list [expr {1e6 * $r}] [expr {$sign * $real}] [expr {$sign * $imaginary}]]
    }
    return $rows
}

# Return ratio with DC gain 1000 and poles at 1 kHz and 100 kHz
proc two_pole {} {
    set rows {}
    for {set n 0} {$n <= 600} {incr n} {
        set f [expr {pow(10, $n * 0.01)}]
        set a [expr {1.0}]
        set b [expr {$f / 1e3}]
        set c [expr {1.0}]
        set d [expr {$f / 1e5}]
        set denominator_real [expr {$a * $c - $b * $d}]
        set denominator_imaginary [expr {$a * $d + $b * $c}]
        set magnitude [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
        lappend rows [list $f [expr {1000 * $denominator_real / $magnitude}] [expr {-1000 * $denominator_imaginary / $magnitude}]]
    }
    return $rows
}

# Phase margin
test margin-integrator {integrator and second pole at crossover: 180 - 90 - atan(0.786)} -body {
    format %.2f [measure::phase_margin [return_ratio 1]]
} -result 51.83

test margin-two-pole {two real poles, the second well inside the crossover} -body {
    expr {abs([measure::phase_margin [two_pole]] - 18.150) < 0.02}
} -result 1

test margin-swapped-sign {a return ratio of the wrong sign fails} -body {
    measure::phase_margin [return_ratio -1]
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-no-crossing {a loop that never reaches one fails} -body {
    measure::phase_margin [lrange [return_ratio 1] 0 200]
} -returnCodes error -match glob -result {*never falls to one}

test crossover-integrator {the integrator with a pole at 1 MHz crosses at 0.786 MHz} -body {
    format %.3f [expr {[measure::crossover [return_ratio 1]] / 1e6}]
} -result 0.786

# Least of several
test least-both-orders {the least is found whichever comes first} -body {
    list [measure::least {61.5 57.25 70}] [measure::least {70 57.25 61.5}]
} -result {57.25 57.25}

test least-garbled {a word among the figures fails} -body {
    measure::least {61.5 none 70}
} -returnCodes error -match glob -result {'none' is not a number}

test least-empty {no figures fail} -body {
    measure::least {}
} -returnCodes error -result {no figures to compare}

# Typical header
set header {* slow_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=3 reltol=1e-4
.temp -40
.param vdd=3.0}

test typical-header {process and supply turn typical, temperature and seed stay} -body {
    measure::typical_header $header 3.3
} -result {* slow_cold
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.option seed=3 reltol=1e-4
.temp -40
.param vdd=3.3}

test typical-header-missing {a header without hv models fails} -body {
    measure::typical_header ".temp 27\n.param vdd=3.3" 3.3
} -returnCodes error -match glob -result {*0 hv MOS model lines*}

test stimulus-known {the bench sources give the amplitude and the carrier} -body {
    list [measure::stimulus amp] [measure::stimulus fref] [measure::stimulus vref]
} -result {0.02 10000.0 0.2}

test period-known {the carrier period is one over the reference frequency} -body {
    measure::period
} -result 0.0001

test stimulus-missing {a name that the sources lack fails} -body {
    measure::stimulus nokey
} -returnCodes error -match glob -result {no stimulus nokey in *}

test stimulus-garbled {a value that is no number fails} -body {
    set saved $measure::sources
    set measure::sources [write_rows garbled_sources.sp {{.param amp=twenty fref=10k}}]
    set code [catch {measure::stimulus amp} message]
    set measure::sources $saved
    list $code $message
} -result {1 {stimulus amp is 'twenty', not a number}}

test printed-known {a printed figure is read by its name} -body {
    measure::printed "margin_a_mv = 12.5\nmargin_b_mv = 7" margin_b_mv
} -result 7

test printed-missing {a figure that was not printed fails} -body {
    measure::printed "margin_a_mv = 12.5" margin_b_mv
} -returnCodes error -result {no figure margin_b_mv in the log}

test printed-garbled {a figure printed as nan fails} -body {
    measure::printed "margin_a_mv = nan" margin_a_mv
} -returnCodes error -result {figure margin_a_mv is 'nan', not a number}

test header-params {only the parameter lines of a header are kept, in order} -body {
    measure::header_params ".lib models.lib mos_tt\n.param vdd=3.0\n.temp 27\n.param cload=20p"
} -result ".param vdd=3.0\n.param cload=20p"

test header-params-none {a header without parameters gives nothing} -body {
    measure::header_params ".lib models.lib mos_tt\n.temp 27"
} -result {}

# Grid of the fitted terms with chosen coefficients, the even-order ones x^2, y^2, x^2 y, x y^2
proc multiplier_grid {constant along_x along_y k cubic_x cubic_y {even {0 0 0 0}}} {
    lassign $even xx yy xxy xyy
    set rows {}
    for {set i -4} {$i <= 4} {incr i} {
        for {set j -4} {$j <= 4} {incr j} {
            set x [expr {0.1 * $i}]
            set y [expr {0.1 * $j}]
            lappend rows [list $x $y [expr {$constant + $along_x * $x + $along_y * $y + $k * $x * $y
                + $cubic_x * $x ** 3 * $y + $cubic_y * $x * $y ** 3
                + $xx * $x * $x + $yy * $y * $y + $xxy * $x * $x * $y + $xyy * $x * $y * $y}]]
        }
    }
    return $rows
}

# Round every value of a dict for comparison, with no sign on a zero
proc rounded {values} {
    dict map {name value} $values {format %.6f [expr {abs($value) < 5e-7 ? 0.0 : $value}]}
}

test solve-known {a 3 by 3 system that needs a row swap} -body {
    lmap value [measure::solve {{0 2 1} {1 1 1} {2 1 0}} {5 4 4}] {format %.6f $value}
} -result {1.000000 2.000000 1.000000}

test solve-singular {a singular system fails} -body {
    measure::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {the system is singular}

test fit-multiplier-known {gain, offsets and cubic factors from an exact grid} -body {
    rounded [measure::fit_multiplier [multiplier_grid 0.002 -0.004 0.008 0.8 0.08 -0.16]]
} -result {k 0.800000 x_offset 0.010000 y_offset -0.005000 out_offset 0.002040 cubic_x 0.100000 cubic_y -0.200000 xx 0.000000 yy 0.000000 xxy 0.000000 xyy 0.000000}

test fit-multiplier-even {the even-order terms come back each on its own, and move nothing else} -body {
    rounded [measure::fit_multiplier [multiplier_grid 0.002 -0.004 0.008 0.8 0.08 -0.16 {0.01 -0.02 0.03 -0.04}]]
} -result {k 0.800000 x_offset 0.010000 y_offset -0.005000 out_offset 0.002040 cubic_x 0.100000 cubic_y -0.200000 xx 0.010000 yy -0.020000 xxy 0.030000 xyy -0.040000}

test fit-multiplier-swapped {a negative gain turns every factor's sign as it should} -body {
    rounded [measure::fit_multiplier [multiplier_grid -0.002 0.004 -0.008 -0.8 -0.08 0.16]]
} -result {k -0.800000 x_offset 0.010000 y_offset -0.005000 out_offset -0.002040 cubic_x 0.100000 cubic_y -0.200000 xx 0.000000 yy 0.000000 xxy 0.000000 xyy 0.000000}

test fit-multiplier-short {a grid of fewer points than terms fails} -body {
    measure::fit_multiplier {{0 0 0} {0.1 0.1 0.01} {0.2 0.2 0.04}}
} -returnCodes error -result {the grid holds 3 points, at least 10 wanted}

test fit-multiplier-flat {a grid along one port alone does not span the terms} -body {
    measure::fit_multiplier [lmap i {1 2 3 4 5 6 7 8 9 10 11} {list [expr {0.1 * $i}] 0.0 0.0}]
} -returnCodes error -result {the system is singular}

# Rows of a first-order step of 1 V with a 1 ms time constant from 1 ms, 10 us apart
proc first_order_step {} {
    lmap n [lsearch -all [lrepeat 1001 0] 0] {
        set time [expr {$n * 1e-5}]
        list $time [expr {$time < 1e-3 ? 0.0 : 1 - exp(-($time - 1e-3) / 1e-3)}]
    }
}

test rises-to-known {a 1 ms step reaches 0.5 at ln(2) ms after its start} -body {
    format %.3f [expr {([measure::rises_to [first_order_step] 1e-3 0.5] - 1e-3) * 1e3}]
} -result 0.693

test rises-to-never {a trace that never reaches the level fails} -body {
    measure::rises_to [first_order_step] 1e-3 2
} -returnCodes error -result {the trace never reaches 2 after 1e-3 s}

test settling-known {a 1 ms step stays within 1 % of 1 V after the last cycle whose mean is off by more, which ends at 4.6 ms as ln(100) is 4.61} -body {
    format %.1f [expr {[measure::settling [first_order_step] 1e-4 1e-3 1.0 0.01] * 1e3}]
} -result 4.6

test settling-never {a record still outside the band at its end fails} -body {
    measure::settling [first_order_step] 1e-4 1e-3 1.0 0.0001
} -returnCodes error -result {the last cycle after the edge at 1e-3 s is still off by more than 0.01 %}

test cycle-rms-known {a sine of 1 V peak has an RMS of 0.7071 V over whole cycles} -body {
    set rows [lmap n [lsearch -all [lrepeat 2001 0] 0] {list [expr {$n * 1e-6}] [expr {sin(2 * acos(-1) * 1e4 * $n * 1e-6)}]}]
    format %.4f [measure::cycle_rms $rows 1e-4 10]
} -result 0.7071

# Rows of frequency and density of white plus flicker, 10 points a decade from 1 Hz to 1 kHz
proc flicker_density {white flicker exponent} {
    lmap n [lsearch -all [lrepeat 31 0] 0] {
        set frequency [expr {10 ** ($n / 10.0)}]
        list $frequency [expr {sqrt($white ** 2 + $flicker ** 2 / $frequency ** $exponent)}]
    }
}

test fit-flicker-known {white, flicker and exponent come back from an exact density} -body {
    set fit [measure::fit_flicker [flicker_density 80e-9 5e-6 1.15]]
    list [format %.2f [expr {[dict get $fit white] * 1e9}]] [format %.3f [expr {[dict get $fit flicker] * 1e6}]] [dict get $fit exponent]
} -result {80.00 5.000 1.15}

test fit-flicker-pure {a density without a white floor gives a white term of zero} -body {
    set fit [measure::fit_flicker [flicker_density 0 1e-6 1]]
    list [format %.2f [expr {[dict get $fit white] * 1e9}]] [format %.3f [expr {[dict get $fit flicker] * 1e6}]] [dict get $fit exponent]
} -result {0.00 1.000 1.0}

test fit-flicker-short {two points do not fix three terms} -body {
    measure::fit_flicker {{1 1e-6} {10 3e-7}}
} -returnCodes error -result {the density holds 2 points, at least 3 wanted}

test fit-flicker-zero {a zero density fails} -body {
    measure::fit_flicker {{1 1e-6} {10 0} {100 1e-7}}
} -returnCodes error -result {density point (10 Hz, 0) is not positive}

test preamp-response-known {gain -20 with a 20 kHz pole reads -16 + 8j at 10 kHz} -body {
    lmap value [measure::preamp_response -16 8 10e3] {format %.3f $value}
} -result {-20.000 20000.000}

test preamp-response-leading {a leading phase fails} -body {
    measure::preamp_response -16 -8 10e3
} -returnCodes error -result {the stage is not inverting with a lagging phase at 10e3 Hz (-16, -8)}

test two-sign-gain-known {0.79 V and -0.76 V from 20 mV give 38.75 V/V} -body {
    format %.2f [measure::two_sign_gain 0.79 -0.76 0.02]
} -result 38.75

test two-sign-gain-order {swapping the runs turns the sign} -body {
    format %.2f [measure::two_sign_gain -0.76 0.79 0.02]
} -result -38.75

test two-sign-gain-zero {runs without amplitude fail} -body {
    measure::two_sign_gain 0.79 -0.76 0
} -returnCodes error -result {the runs have no amplitude}

# Rows of a first-order response of gain and corner, 40 points a decade
proc first_order {gain corner} {
    set rows {}
    for {set n 0} {$n <= 160} {incr n} {
        set frequency [expr {10.0 * 10 ** ($n / 40.0)}]
        set ratio [expr {$frequency / $corner}]
        set denominator [expr {1 + $ratio * $ratio}]
        lappend rows [list $frequency [expr {$gain / $denominator}] [expr {-$gain * $ratio / $denominator}]]
    }
    return $rows
}

test lowpass-known {an inverting 1 kHz pole of gain 12.8} -body {
    lassign [measure::lowpass_response [first_order -12.8 1000]] gain corner
    list [format %.3f $gain] [format %.0f $corner]
} -result {-12.799 1000}

test lowpass-swapped {a non-inverting response gives a positive gain} -body {
    lassign [measure::lowpass_response [first_order 12.8 1000]] gain corner
    list [format %.3f $gain] [format %.0f $corner]
} -result {12.799 1000}

test lowpass-factor-two {a corner twice as high is found twice as high} -body {
    format %.0f [lindex [measure::lowpass_response [first_order -12.8 2000]] 1]
} -result 2000

test lowpass-flat {a response that never falls by 3 dB fails} -body {
    measure::lowpass_response [first_order -12.8 1e7]
} -returnCodes error -result {the transfer never falls by 3 dB}

test lowpass-low-corner {a corner below the lowest frequency fails} -body {
    measure::lowpass_response [first_order -12.8 5]
} -returnCodes error -result {the transfer is not real at the lowest frequency, so the corner lies too low}

test flat-span-known {the span stops at the first point off by more than the tolerance on each side} -body {
    measure::flat_span {0 19.7 19.9 20.0 20.1 20.3 0} 3 0.01
} -result {2 4}

test flat-span-ends {a span that reaches both ends of the values returns them} -body {
    measure::flat_span {20.0 20.0 20.0} 1 0.01
} -result {0 2}

test flat-span-skew {a drop on one side only stops that side} -body {
    list [measure::flat_span {20 20 20 5} 1 0.01] [measure::flat_span {5 20 20 20} 2 0.01]
} -result {{0 2} {1 3}}

test flat-span-outside {a middle point outside the values fails} -body {
    measure::flat_span {1 2 3} 3 0.01
} -returnCodes error -result {middle point 3 lies outside the 3 values}

test flat-span-zero {a zero middle value fails} -body {
    measure::flat_span {1 0 1} 1 0.01
} -returnCodes error -result {the middle value is zero}

cleanupTests

# Long records of the real-number model

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] runs.tcl]

namespace eval records {
    namespace export noise surface linearity spectrum write
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Let the lowpass settle before any record starts
    variable settle 10e-3

    # Step of the one-second records, 100 points a carrier cycle
    variable long_step 1e-6

    # Noise records, each density taken over the bins from half to twice its frequency
    #
    # One second holds some five independent looks at the band from 5 to 20 Hz,
    # a spread of about 10 % in density, so each record lasts ten seconds. A
    # 10 us step still gives ten exact samples of each carrier cycle, and the
    # expected density takes the gain at the same step.
    variable noise_records {
        rest {length 10 step 10e-6 sample 100e-6 segment 8192 settings {vref 0}}
        running {length 10 step 10e-6 sample 100e-6 segment 8192 settings {}}
    }
    variable noise_points {10 100 1000}
    variable noise_tolerance 15

    # Linearity grid, judged against the specification's 2 % limit
    variable points 11
    variable nonlinearity_limit 2.0

    # Full-scale spectrum
    variable spectrum_length 0.1
    variable spectrum_sample 1e-6
    variable harmonics {2 4 6}
    variable ripple_tolerance 5

    # Bridge signal read back as magnitude and phase
    variable angle 30
    variable angle_length 1.0
    variable magnitude_tolerance 0.5
    variable phase_tolerance 0.1
}

# Record the output noise with zero input and give its density
#
# The record is a dict of its length, step, sample interval, Welch segment
# and further model settings.
proc records::noise {image params folder name record} {
    variable settle
    set step [dict get $record step]
    set settings [dict merge [dict get $record settings] [dict create step $step amp 0 start $settle \
        stop [expr {$settle + [dict get $record length]}] every [expr {round([dict get $record sample] / $step)}]]]
    set rows [model::run $image $params $folder $name $settings]
    return [measure::spectrum [measure::trace $rows 1] [dict get $record segment]]
}

# Relative spread of a band's power over some bins of a record's Welch segments, overlapping by half
proc records::spread {record bins} {
    set samples [expr {round([dict get $record length] / [dict get $record sample])}]
    set segment [dict get $record segment]
    set segments [expr {($samples - $segment) / ($segment / 2) + 1}]
    return [expr {1.0 / sqrt($bins * $segments)}]
}

# Read a density in V/rtHz at a frequency from rows of a .noise sweep, between its points on log scales
proc records::interpolate {sweep frequency} {
    foreach row [lrange $sweep 1 end] previous [lrange $sweep 0 end-1] {
        lassign $previous f0 d0
        lassign $row f1 d1
        if {$frequency >= $f0 && $frequency <= $f1} {
            set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [expr {exp(log($d0) + $share * log($d1 / $d0))}]
        }
    }
    error "$frequency Hz lies outside the .noise sweep"
}

# Density over the bins from half to twice a frequency, measured and from a command that gives the expected one
proc records::band {density frequency expected} {
    set low [expr {$frequency / 2.0}]
    set high [expr {$frequency * 2.0}]
    set resolution [expr {[lindex $density 1 0] - [lindex $density 0 0]}]
    set power [measure::band_power $density $low $high]
    set wanted 0.0
    set bins 0
    foreach row $density {
        set bin [lindex $row 0]
        if {$bin >= $low && $bin <= $high} {
            set wanted [expr {$wanted + [{*}$expected $bin] ** 2 * $resolution}]
            incr bins
        }
    }
    set width [expr {$bins * $resolution}]
    return [list [expr {sqrt($power / $width)}] [expr {sqrt($wanted / $width)}] $bins]
}

# Fit k*a*r to a grid of a, r and DC, and give every deviation in percent of full scale
proc records::surface {rows amplitude_scale reference_scale} {
    lassign [measure::fit_kxy $rows $amplitude_scale $reference_scale] k offset nonlinearity
    set full_scale [expr {abs($k * $amplitude_scale * $reference_scale)}]
    set deviations [lmap row $rows {
        lassign $row amplitude reference dc
        list $amplitude $reference [expr {100.0 * ($dc - $k * $amplitude * $reference - $offset) / $full_scale}]
    }]
    return [dict create k $k offset $offset nonlinearity $nonlinearity deviations $deviations]
}

# Run the DC grid of in-phase amplitude by reference amplitude
proc records::linearity {image params folder} {
    variable points
    set amplitude_scale [measure::stimulus amp]
    set reference_scale [expr {2 * [measure::stimulus vref]}]
    set rows {}
    for {set j 0} {$j < $points} {incr j} {
        set reference [expr {$reference_scale * (2.0 * $j / ($points - 1) - 1)}]
        for {set i 0} {$i < $points} {incr i} {
            set amplitude [expr {$amplitude_scale * (2.0 * $i / ($points - 1) - 1)}]
            set settings [dict merge $model::quiet [dict create amp $amplitude vref [expr {$reference / 2}]]]
            lappend rows [list $amplitude $reference \
                [dict get [model::dc $image $params $folder linearity_${i}_$j $settings] i]]
        }
    }
    return [surface $rows $amplitude_scale $reference_scale]
}

# Record the output at full scale and take DC and the ripple harmonics over whole cycles
proc records::spectrum {image params folder} {
    variable settle
    variable spectrum_length
    variable spectrum_sample
    variable harmonics
    set period [measure::period]
    set cycles [expr {round($spectrum_length / $period)}]
    set settings [dict create start $settle stop [expr {$settle + $cycles * $period}] \
        every [expr {round($spectrum_sample / $model::step)}]]
    set rows [model::run $image $params $folder spectrum $settings]

    set figures [dict create cycles $cycles dc [measure::cycle_mean $rows $period $cycles]]
    foreach harmonic $harmonics {
        dict set figures $harmonic [measure::amplitude $rows [expr {$harmonic / $period}] $period $cycles]
    }
    return $figures
}

# Compare a figure with its expected value, in percent
proc records::deviation {figure expected} {
    return [expr {100.0 * ($figure / $expected - 1)}]
}

# Judge a deviation against its tolerance and count the misses
proc records::verdict {deviation tolerance} {
    variable misses
    if {abs($deviation) <= $tolerance} {
        return met
    }
    incr misses
    return missed
}

# The model's own figures at the record step and at the long step
proc records::gains {image params folder} {
    variable long_step
    set gains [dict create]
    foreach path {i q} {
        dict set gains $path [model::channel_gain $image $params $folder {} $path]
        dict set gains ${path}_long [model::channel_gain $image $params $folder [list step $long_step] $path]
    }
    foreach path {i q} {
        puts [format "gain_%s_vv = %.4f" $path [dict get $gains $path]]
    }
    return $gains
}

# Section: conversion gain of each path
proc records::gain_lines {gains} {
    set amplitude [measure::stimulus amp]
    return [list [format "The model's conversion gain G is %.3f V/V on OUT and %.3f V/V on OUTQ, from runs of %g mV of both signs without noise, in phase and %g degrees ahead, averaged over the last %d of %d carrier cycles." \
        [dict get $gains i] [dict get $gains q] [expr {$amplitude * 1e3}] [measure::stimulus lead] $measure::cycles $model::carrier_cycles] ""]
}

# Section: output noise at rest and with the reference running, against the transistors' .noise at rest
proc records::noise_lines {image params folder sweep gains} {
    variable noise_records
    variable noise_points
    variable noise_tolerance
    variable settle
    set lines [list "## Output noise" ""]
    lappend lines [format "Each record is of OUT less VREFO with zero input and noise seed %d, after %g ms of settling. Its density was estimated by Welch's method with Hann windows that overlap by half. Each figure is the density over the bins from half to twice its frequency, against the expected density over the same bins, and meets its comparison within %g %%. The spread is one sigma of the measured density, half the relative spread of the band's power over its bins and segments." \
        $model::seed [expr {$settle * 1e3}] $noise_tolerance]
    lappend lines "" "With both carriers at rest the multiplier passes no preamp noise, so the record holds the lowpass noise alone: the white and flicker terms fitted to the transistors' .noise of OUT less VREFO with both carriers at rest. It is compared with that .noise. With the reference running, the preamp's own density is mixed to DC as well, and the expected density adds sqrt(2) G e_n through the lowpass pole to the .noise at rest, with G at the record's step." ""
    lappend lines "| Record | Length, step, sample | Frequency | Model | Spread | Expected | Deviation | Verdict |" "|---|---|---|---|---|---|---|---|"

    set pole [dict get $params lowpass_pole_hz]
    set step [dict get $noise_records running step]
    set gain [model::channel_gain $image $params $folder [list step $step]]
    set mixed [expr {2 * ($gain * [dict get $params preamp_noise]) ** 2}]
    foreach {name expected} [list \
            rest [list records::interpolate $sweep] \
            running [list apply {{sweep mixed pole f} {
                expr {sqrt([records::interpolate $sweep $f] ** 2 + $mixed / (1 + ($f / $pole) ** 2))}
            }} $sweep $mixed $pole]] {
        set record [dict get $noise_records $name]
        set density [noise $image $params $folder noise_$name $record]
        foreach frequency $noise_points {
            lassign [band $density $frequency $expected] measured wanted bins
            set deviation [deviation $measured $wanted]
            set verdict [verdict $deviation $noise_tolerance]
            puts [format "noise %s at %g Hz: %.4g uV/rtHz, %s" $name $frequency [expr {$measured * 1e6}] $verdict]
            lappend lines [format "| %s | %g s, %g us, %g us | %g Hz | %.4g uV/rtHz | ±%.1f %% | %.4g uV/rtHz | %+.1f %% | %s |" \
                [dict get {rest "carriers at rest" running "reference running"} $name] \
                [dict get $record length] [expr {[dict get $record step] * 1e6}] [expr {[dict get $record sample] * 1e6}] \
                $frequency [expr {$measured * 1e6}] [expr {50.0 * [spread $record $bins]}] [expr {$wanted * 1e6}] $deviation $verdict]
        }
    }
    return [concat $lines {""}]
}

# Section: the DC linearity surface of the in-phase path
proc records::linearity_lines {image params folder} {
    variable nonlinearity_limit
    variable points
    set amplitude [measure::stimulus amp]
    set surface [linearity $image $params $folder]
    set nonlinearity [dict get $surface nonlinearity]
    set verdict [verdict $nonlinearity $nonlinearity_limit]
    puts [format "nonlinearity_pct = %.4f, %s" $nonlinearity $verdict]
    set lines [list "## Linearity surface" ""]
    lappend lines [format "The DC output was taken without noise over a grid of %d in-phase amplitudes to %g mV by %d reference amplitudes to %g V differential peak, each from a run of %d carrier cycles. The best fit k·a·r + c has k = %.4f per volt and c = %.3f mV. The worst deviation from it is %.3f %% of full-scale output, against the specification's limit of %g %% (%s). The table gives every deviation in percent of full scale." \
        $points [expr {$amplitude * 1e3}] $points [expr {2 * [measure::stimulus vref]}] $model::carrier_cycles \
        [dict get $surface k] [expr {[dict get $surface offset] * 1e3}] $nonlinearity $nonlinearity_limit $verdict]
    lappend lines ""
    set deviations [dict get $surface deviations]
    set header "| Reference \\ amplitude |"
    set rule "|---|"
    foreach row [lrange $deviations 0 [expr {$points - 1}]] {
        append header [format " %+g mV |" [expr {[lindex $row 0] * 1e3}]]
        append rule "---|"
    }
    lappend lines $header $rule
    for {set j 0} {$j < $points} {incr j} {
        set row [lrange $deviations [expr {$j * $points}] [expr {($j + 1) * $points - 1}]]
        set line [format "| %+.2f V |" [lindex $row 0 1]]
        foreach point $row {
            append line [format " %+.3f |" [lindex $point 2]]
        }
        lappend lines $line
    }
    return [concat $lines {""}]
}

# Section: the full-scale spectrum, its 2f ripple against G through the lowpass pole
proc records::spectrum_lines {image params folder gains} {
    variable harmonics
    variable ripple_tolerance
    variable settle
    set amplitude [measure::stimulus amp]
    set period [measure::period]
    set spectrum [spectrum $image $params $folder]
    set pole [dict get $params lowpass_pole_hz]
    set ripple [dict get $spectrum [lindex $harmonics 0]]
    set expected [expr {abs([dict get $gains i] * $amplitude) / sqrt(1 + ([lindex $harmonics 0] / $period / $pole) ** 2)}]
    set deviation [deviation $ripple $expected]
    set verdict [verdict $deviation $ripple_tolerance]
    puts [format "ripple_mv = %.4f, %s" [expr {$ripple * 1e3}] $verdict]
    set lines [list "## Full-scale spectrum" ""]
    lappend lines [format "The output was recorded with %g mV in phase and the model's own noise for %d carrier cycles after %g ms of settling, and each amplitude is taken over those whole cycles. The 2f ripple is compared with G times the amplitude, taken through the model's lowpass pole at %g Hz, and meets its comparison within %g %%. The higher harmonics are given for information." \
        [expr {$amplitude * 1e3}] [dict get $spectrum cycles] [expr {$settle * 1e3}] $pole $ripple_tolerance]
    lappend lines "" "| Component | Amplitude | Expected | Deviation | Verdict |" "|---|---|---|---|---|"
    lappend lines [format "| DC | %.3f mV | | | |" [expr {[dict get $spectrum dc] * 1e3}]]
    lappend lines [format "| %g kHz ripple | %.4f mV | %.4f mV | %+.2f %% | %s |" \
        [expr {[lindex $harmonics 0] / $period / 1e3}] [expr {$ripple * 1e3}] [expr {$expected * 1e3}] $deviation $verdict]
    foreach harmonic [lrange $harmonics 1 end] {
        lappend lines [format "| %g kHz | %.4g mV | | | |" [expr {$harmonic / $period / 1e3}] [expr {[dict get $spectrum $harmonic] * 1e3}]]
    }
    return [concat $lines {""}]
}

# Section: a bridge signal at an angle, read back as magnitude and phase from both outputs
#
# Each output less its zero-input DC is divided by its path's gain, and the
# phase is atan2(Q, I), which holds over the whole circle. The preamp pole
# lags both paths alike, so the phase is expected that much behind the angle.
proc records::quadrature_lines {image params folder gains} {
    variable angle
    variable angle_length
    variable settle
    variable long_step
    variable magnitude_tolerance
    variable phase_tolerance
    set amplitude [measure::stimulus amp]
    set period [measure::period]
    set cycles [expr {round($angle_length / $period)}]
    set settings [dict create phase $angle step $long_step start $settle \
        stop [expr {$settle + $cycles * $period}] every 10]
    set rows [model::run $image $params $folder quadrature $settings]
    set rest [model::dc $image $params $folder rest_long [dict merge $model::quiet {amp 0} [list step $long_step]]]
    foreach {path column} {i 1 q 2} {
        set dc [measure::cycle_mean [measure::trace $rows $column] $period $cycles]
        set part($path) [expr {($dc - [dict get $rest $path]) / [dict get $gains ${path}_long]}]
    }
    set magnitude [expr {hypot($part(i), $part(q))}]
    set phase [expr {atan2($part(q), $part(i)) * 180 / acos(-1)}]
    set lag [expr {atan([measure::stimulus fin] / [dict get $params preamp_pole_hz]) * 180 / acos(-1)}]
    set magnitude_deviation [deviation $magnitude $amplitude]
    set magnitude_verdict [verdict $magnitude_deviation $magnitude_tolerance]
    set phase_deviation [expr {$phase - ($angle - $lag)}]
    set phase_verdict [verdict $phase_deviation $phase_tolerance]
    puts [format "quadrature magnitude %.4f mV, %s; phase %.3f deg, %s" [expr {$magnitude * 1e3}] $magnitude_verdict $phase $phase_verdict]
    set lines [list "## Magnitude and phase" ""]
    lappend lines [format "A bridge signal of %g mV at %g degrees to REF was recorded on OUT and OUTQ for %d carrier cycles (%g s) with the model's own noise, a step of %g us and %g ms of settling. Each output's DC over those whole cycles, less its zero-input DC, is divided by its path's gain at the same step (%.4f V/V on OUT, %.4f V/V on OUTQ), and the phase is atan2 of the two. The preamp pole lags both paths by %.3f degrees, so the phase is expected that much behind the angle. The magnitude meets its comparison within %g %% and the phase within %g degrees." \
        [expr {$amplitude * 1e3}] $angle $cycles [expr {$cycles * $period}] [expr {$long_step * 1e6}] [expr {$settle * 1e3}] \
        [dict get $gains i_long] [dict get $gains q_long] $lag $magnitude_tolerance $phase_tolerance]
    lappend lines "" "| Figure | Read back | Expected | Deviation | Verdict |" "|---|---|---|---|---|"
    lappend lines [format "| magnitude | %.4f mV | %g mV | %+.3f %% | %s |" [expr {$magnitude * 1e3}] [expr {$amplitude * 1e3}] $magnitude_deviation $magnitude_verdict]
    lappend lines [format "| phase | %.3f deg | %.3f deg | %+.3f deg | %s |" $phase [expr {$angle - $lag}] $phase_deviation $phase_verdict]
    return [concat $lines {""}]
}

# Run every record of a model bench folder and write the report, naming the folder as given
#
# The folder holds the bench's model.params and its .noise of OUT less VREFO
# with both carriers at rest, noise_rest.txt.
proc records::write {bench {name ""} {report ""}} {
    variable root
    if {$name eq ""} {
        set name $bench
    }
    if {$report eq ""} {
        set report [file join $root doc records.md]
    }
    set params [model::read_params [file join $bench model.params]]
    set sweep [measure::read_table [file join $bench noise_rest.txt] 2]

    # Build the model
    set revision [runs::revision]
    set folder [file join $root build model-runs records]
    set image [model::build $folder]
    variable misses 0
    set failures 0

    # Run each record, those after the gains with the gains
    set lines {}
    if {[catch {gains $image $params $folder} gains]} {
        puts "gains did not run: $gains"
        lappend lines "The conversion gain runs did not run ($gains), so no record below has its expected figures." ""
        set gains ""
        incr failures
    } else {
        lappend lines {*}[gain_lines $gains]
    }
    foreach {title command} [list \
            "output noise" [list noise_lines $image $params $folder $sweep $gains] \
            "linearity surface" [list linearity_lines $image $params $folder] \
            "full-scale spectrum" [list spectrum_lines $image $params $folder $gains] \
            "magnitude and phase" [list quadrature_lines $image $params $folder $gains]] {
        if {[catch {
            if {$gains eq ""} {
                error "no conversion gain"
            }
            {*}$command
        } section]} {
            puts "$title did not run: $section"
            lappend lines "## [string totitle $title 0 0]" "" "The $title record did not run ($section)." ""
            incr failures
        } else {
            lappend lines {*}$section
        }
    }

    # List the parameters
    lappend lines "## Parameters" "" "The model ran with these parameters, in SI units." "" "| Parameter | Value |" "|---|---|"
    dict for {parameter value} $params {
        lappend lines [format "| %s | %.6g |" $parameter $value]
    }

    # Write the report
    set lines [linsert $lines 0 "# Model records" "" "This file is written by `make records` (scripts/records.tcl) and is not edited by hand. It comes from commit $revision and the model bench folder $name, whose model.params and .noise of OUT less VREFO at rest it reads, run in the real-number model under Icarus Verilog with a step of [format %g [expr {$model::step * 1e9}]] ns unless a record names another. You can write it again with `make records`, which runs the model bench at one corner (RECORD_CORNER)." ""]
    set handle [open $report w]
    puts $handle [join $lines \n]
    close $handle
    puts "wrote $report: $misses missed, $failures did not run"
    return [expr {$misses + $failures}]
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/records.tcl MODEL_BENCH_FOLDER"
        exit 2
    }
    set bench [file normalize [lindex $argv 0]]
    set name [lindex $argv 0]
    cd $records::root
    exit [expr {[records::write $bench $name] > 0}]
}

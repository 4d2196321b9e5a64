# Long records of the real-number model

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] runs.tcl]

namespace eval records {
    namespace export noise surface linearity spectrum write
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Let the lowpass settle before any record starts
    variable settle 10e-3

    # Noise record
    variable noise_length 1.0
    variable noise_sample 10e-6
    variable segment 4096
    variable near_dc {10 200}
    variable band 1000
    variable noise_tolerance 15

    # Linearity grid, judged against the specification's 2 % limit
    variable points 11
    variable nonlinearity_limit 2.0

    # Full-scale spectrum
    variable spectrum_length 0.1
    variable spectrum_sample 1e-6
    variable harmonics {2 4 6}
    variable ripple_tolerance 5
}

# Record output noise with zero input and the reference running
#
# The density near DC is referred to DC through the model's own lowpass pole,
# so that a band of some width can be averaged. The RMS is the power from the
# first bin to the band edge.
proc records::noise {image params folder length {settings {}}} {
    variable settle
    variable noise_sample
    variable segment
    variable near_dc
    variable band
    set step [expr {[dict exists $settings step] ? [dict get $settings step] : $model::step}]
    dict set settings amp 0
    dict set settings start $settle
    dict set settings stop [expr {$settle + $length}]
    dict set settings every [expr {round($noise_sample / $step)}]
    set rows [model::run $image $params $folder noise $settings]

    # Estimate the density and the lowpass shape at the same bins
    set density [measure::spectrum $rows $segment]
    set pole [dict get $params lowpass_pole_hz]
    set shape [lmap row $density {
        list [lindex $row 0] [expr {1.0 / (1.0 + ([lindex $row 0] / $pole) ** 2)}]
    }]
    set resolution [lindex $density 1 0]

    lassign $near_dc low high
    return [dict create \
        density [expr {sqrt([measure::band_power $density $low $high] / [measure::band_power $shape $low $high])}] \
        rms [expr {sqrt([measure::band_power $density $resolution $band])}] \
        shape_rms [expr {sqrt([measure::band_power $shape $resolution $band])}] \
        resolution $resolution]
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
            set settings [dict create preamp_noise 0 amp $amplitude vref [expr {$reference / 2}]]
            lappend rows [list $amplitude $reference \
                [model::dc $image $params $folder linearity_${i}_$j $settings]]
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

# Run every record from a parameter file and write the report, naming the file as given
proc records::write {path noise_nv {name ""} {report ""}} {
    variable root
    variable noise_length
    variable noise_tolerance
    variable nonlinearity_limit
    variable ripple_tolerance
    variable near_dc
    variable band
    variable settle
    variable noise_sample
    variable points
    variable harmonics
    if {$name eq ""} {
        set name $path
    }
    if {$report eq ""} {
        set report [file join $root doc records.md]
    }
    if {![model::number $noise_nv] || $noise_nv <= 0} {
        error "the .noise input density is '$noise_nv', a positive number of nV/rtHz wanted"
    }
    set input_noise [expr {$noise_nv * 1e-9}]

    # Build the model and read the parameters
    set revision [runs::revision]
    set folder [file join $root build model-runs records]
    set image [model::build $folder]
    set params [model::read_params $path]
    set period [measure::period]
    set amplitude [measure::stimulus amp]
    variable misses 0
    set failures 0
    set lines {}

    # Measure the conversion gain
    if {[catch {model::channel_gain $image $params $folder} gain]} {
        puts "gain did not run: $gain"
        lappend lines "The conversion gain run did not run ($gain), so no record below has its expected figures."
        unset gain
        incr failures
    } else {
        puts [format "gain_vv = %.4f" $gain]
        lappend lines [format "The model's conversion gain G is %.3f V/V, from in-phase runs of %g mV of both signs without noise, averaged over the last %d of %d carrier cycles." \
            $gain [expr {$amplitude * 1e3}] $measure::cycles $model::carrier_cycles]
    }
    lappend lines ""

    # Record the output noise
    lappend lines "## Output noise" ""
    if {[catch {
        if {![info exists gain]} {
            error "no conversion gain"
        }
        set noise [noise $image $params $folder $noise_length]
    } error]} {
        puts "noise did not run: $error"
        lappend lines "The noise record did not run ($error)."
        incr failures
    } else {
        lassign $near_dc low high
        lappend lines [format "The output (OUT less VREFO) was recorded for %g s with zero input and the reference running, with noise seed %d, sampled every %g us after %g ms of settling. Its density was estimated by Welch's method with Hann windows of %.2f Hz resolution. The density near DC is the average from %g to %g Hz, referred to DC through the model's lowpass pole. The RMS is taken from the first bin to %g Hz. The expected output density is sqrt(2) times G times the input density, because the sine reference folds both sidebands of the carrier onto DC. A figure meets its comparison within %g %% of the expected one." \
            $noise_length $model::seed [expr {$noise_sample * 1e6}] [expr {$settle * 1e3}] [dict get $noise resolution] $low $high $band $noise_tolerance]
        lappend lines "" "| Figure | Measured | Input density | Expected | Deviation | Verdict |" "|---|---|---|---|---|---|"
        foreach {source density} [list "model preamp_noise" [dict get $params preamp_noise] ".noise input figure" $input_noise] {
            set expected_density [expr {sqrt(2) * abs($gain) * $density}]
            foreach {figure measured expected unit scale} [list \
                    "density near DC" [dict get $noise density] $expected_density uV/rtHz 1e6 \
                    "RMS to $band Hz" [dict get $noise rms] [expr {$expected_density * [dict get $noise shape_rms]}] uV 1e6] {
                set deviation [deviation $measured $expected]
                set verdict [verdict $deviation $noise_tolerance]
                puts [format "noise %s against %s: %.4g %s, %s" $figure $source [expr {$measured * $scale}] $unit $verdict]
                lappend lines [format "| %s | %.4g %s | %.2f nV/rtHz (%s) | %.4g %s | %+.1f %% | %s |" \
                    $figure [expr {$measured * $scale}] $unit [expr {$density * 1e9}] $source \
                    [expr {$expected * $scale}] $unit $deviation $verdict]
            }
        }
    }
    lappend lines ""

    # Run the linearity surface
    lappend lines "## Linearity surface" ""
    if {[catch {linearity $image $params $folder} surface]} {
        puts "linearity did not run: $surface"
        lappend lines "The linearity grid did not run ($surface)."
        incr failures
    } else {
        set nonlinearity [dict get $surface nonlinearity]
        set verdict [verdict $nonlinearity $nonlinearity_limit]
        puts [format "nonlinearity_pct = %.4f, %s" $nonlinearity $verdict]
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
    }
    lappend lines ""

    # Record the full-scale spectrum
    lappend lines "## Full-scale spectrum" ""
    if {[catch {
        if {![info exists gain]} {
            error "no conversion gain"
        }
        set spectrum [spectrum $image $params $folder]
    } error]} {
        puts "spectrum did not run: $error"
        lappend lines "The spectrum record did not run ($error)."
        incr failures
    } else {
        set pole [dict get $params lowpass_pole_hz]
        set ripple [dict get $spectrum [lindex $harmonics 0]]
        set expected [expr {abs($gain * $amplitude) / sqrt(1 + ([lindex $harmonics 0] / $period / $pole) ** 2)}]
        set deviation [deviation $ripple $expected]
        set verdict [verdict $deviation $ripple_tolerance]
        puts [format "ripple_mv = %.4f, %s" [expr {$ripple * 1e3}] $verdict]
        lappend lines [format "The output was recorded with %g mV in phase and the model's own noise for %d carrier cycles after %g ms of settling, and each amplitude is taken over those whole cycles. The 2f ripple is compared with G times the amplitude, taken through the model's lowpass pole at %g Hz, and meets its comparison within %g %%. The higher harmonics are given for information." \
            [expr {$amplitude * 1e3}] [dict get $spectrum cycles] [expr {$settle * 1e3}] $pole $ripple_tolerance]
        lappend lines "" "| Component | Amplitude | Expected | Deviation | Verdict |" "|---|---|---|---|---|"
        lappend lines [format "| DC | %.3f mV | | | |" [expr {[dict get $spectrum dc] * 1e3}]]
        lappend lines [format "| %g kHz ripple | %.4f mV | %.4f mV | %+.2f %% | %s |" \
            [expr {[lindex $harmonics 0] / $period / 1e3}] [expr {$ripple * 1e3}] [expr {$expected * 1e3}] $deviation $verdict]
        foreach harmonic [lrange $harmonics 1 end] {
            lappend lines [format "| %g kHz | %.4g mV | | | |" [expr {$harmonic / $period / 1e3}] [expr {[dict get $spectrum $harmonic] * 1e3}]]
        }
    }

    # List the parameters
    lappend lines "" "## Parameters" "" "The model ran with these parameters, in SI units." "" "| Parameter | Value |" "|---|---|"
    dict for {parameter value} $params {
        lappend lines [format "| %s | %.6g |" $parameter $value]
    }

    # Write the report
    set lines [linsert $lines 0 "# Model records" "" "This file is written by `make records` (scripts/records.tcl) and is not edited by hand. It comes from commit $revision and the parameter file $name, run in the real-number model under Icarus Verilog with a step of [format %g [expr {$model::step * 1e9}]] ns. The .noise input figure given to it was $noise_nv nV/rtHz. You can write it again with `make records`, which takes both from the model and noise benches at one corner (RECORD_CORNER)." ""]
    set handle [open $report w]
    puts $handle [join $lines \n]
    close $handle
    puts "wrote $report: $misses missed, $failures did not run"
    return [expr {$misses + $failures}]
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/records.tcl PARAMS NOISE_NV"
        exit 2
    }
    lassign $argv path noise_nv
    set params [file normalize $path]
    cd $records::root
    exit [expr {[records::write $params $noise_nv $path] > 0}]
}

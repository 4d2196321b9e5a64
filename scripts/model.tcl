# Real-number model runs

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    namespace export build read_params run dc channel_gain beat_amplitude lowpass_corner
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Parameters of the preamp, each path's multiplier and each path's lowpass
    variable names {preamp_gain preamp_pole_hz preamp_offset preamp_noise vrefo wake_s wake_q_s}
    foreach block {mult multq} {
        foreach term {k x_offset y_offset out_offset cubic_x cubic_y xx yy xxy xyy} {
            lappend names ${block}_$term
        }
    }
    foreach block {lowpass lowpassq} {
        foreach term {gain pole_hz offset noise flicker flicker_exponent} {
            lappend names ${block}_$term
        }
    }
    variable stimuli {vexc amp drive phase fin fref vref lead}

    # Mode pins, each high from the start unless a run moves its edges
    variable modes {en_at 0 enq_fall 1e9 enq_rise 1e9}

    # Settings that silence every noise source
    variable quiet {preamp_noise 0 lowpass_noise 0 lowpass_flicker 0 lowpassq_noise 0 lowpassq_flicker 0}

    # Model time step, 1000 points a carrier cycle
    #
    # The step must be an even number of femtoseconds, the simulator's
    # resolution, so that the half-step tick of the model and the whole steps
    # of the testbench stay aligned over a long record.
    variable step 100e-9

    # Record every tenth step unless a run asks otherwise
    variable every 10
    variable seed 1
    variable carrier_cycles 80

    # Beat of the input against the carrier, for the lowpass corner
    variable beat 500
}

# Compile the model and its testbench into a folder of its own
proc model::build {folder} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    puts "building the model in $folder"
    file mkdir $folder
    set image [file join $folder lahar.vvp]
    if {[catch {exec iverilog -g2012 -o $image -s bench \
            [file join $root model lahar.sv] [file join $root model bench.sv] 2>@1} output]} {
        error "iverilog failed: $output"
    }
    return $image
}

# Read a parameter file of name = value lines into a dict
proc model::read_params {path} {
    variable names
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set params [dict create]
    set number 0
    foreach line [split [measure::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path line $number: '$line' is not a name = value line"
        }
        if {$name ni $names} {
            error "$path line $number: unknown parameter $name"
        }
        if {[dict exists $params $name]} {
            error "$path line $number: parameter $name is given twice"
        }
        if {![number $value]} {
            error "$path line $number: $name is '$value', not a number"
        }
        dict set params $name $value
    }

    # Check every name and the signs that the equations need
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$path: no parameter $name"
        }
    }
    foreach name {preamp_pole_hz lowpass_pole_hz lowpassq_pole_hz} {
        if {[dict get $params $name] <= 0} {
            error "$path: $name must be positive"
        }
    }
    foreach name {preamp_noise lowpass_noise lowpass_flicker lowpassq_noise lowpassq_flicker wake_s wake_q_s} {
        if {[dict get $params $name] < 0} {
            error "$path: $name must not be negative"
        }
    }
    foreach name {lowpass_flicker_exponent lowpassq_flicker_exponent} {
        set exponent [dict get $params $name]
        if {$exponent <= 0 || $exponent >= 2} {
            error "$path: $name must lie between 0 and 2"
        }
    }
    return $params
}

# Tell a decimal number, as both Tcl and the testbench read it
proc model::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Run one record and return its rows of time, OUT - VREFO, OUTQ - VREFO and VREFO
#
# Settings override a stimulus constant or a parameter by its name, and set
# the record with start, stop, every (steps between samples), step and seed.
proc model::run {image params folder name {settings {}}} {
    variable names
    variable stimuli
    variable step
    variable every
    variable seed
    variable modes

    # Merge the settings over the defaults
    set values [dict merge [dict create step $step every $every seed $seed start 0 stop ""] $modes]
    foreach stimulus $stimuli {
        dict set values $stimulus [measure::stimulus $stimulus]
    }
    set values [dict merge $values $params]
    dict for {key value} $settings {
        if {![dict exists $values $key]} {
            error "unknown model setting $key"
        }
        dict set values $key $value
    }
    foreach parameter $names {
        if {![dict exists $values $parameter]} {
            error "model run $name has no parameter $parameter"
        }
    }
    dict for {key value} $values {
        if {![number $value]} {
            error "model setting $key is '$value', not a number"
        }
    }

    # Run the testbench
    puts "running $name"
    set record [file join $folder $name.txt]
    file delete $record
    set arguments [list +record=$record]
    dict for {key value} $values {
        lappend arguments +$key=$value
    }
    set failed [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    set complaint [regexp -line {^.*(FATAL|ERROR|[Ee]rror|[Ww]arning).*$} $output line]
    if {$failed || $complaint} {
        if {!$complaint} {
            set line [lindex [split [string trim $output] \n] end]
        }
        error "model run $name failed: [string trim $line]"
    }

    # Check that the record reached its stop time
    set rows [measure::read_table $record 4]
    set last [lindex $rows end 0]
    if {abs($last - [dict get $values stop]) > [dict get $values step]} {
        error "model run $name stopped at $last s, not at [dict get $values stop] s"
    }
    return $rows
}

# DC of each path over the last whole cycles of a run as long as the transistor channel's
proc model::dc {image params folder name {settings {}}} {
    variable carrier_cycles
    set period [measure::period]
    set stop [expr {$carrier_cycles * $period}]
    dict set settings start [expr {$stop - ($measure::cycles + 1) * $period}]
    dict set settings stop $stop
    set rows [run $image $params $folder $name $settings]
    return [dict create \
        i [measure::cycle_mean [measure::trace $rows 1] $period $measure::cycles] \
        q [measure::cycle_mean [measure::trace $rows 2] $period $measure::cycles]]
}

# Conversion gain of one path from runs of both signs, without noise
#
# The in-phase path takes the bridge signal in phase with REF, and the
# quadrature path takes it leading by the quadrature carrier's lead.
proc model::channel_gain {image params folder {settings {}} {path i}} {
    variable quiet
    set phase [dict get {i 0 q 1} $path]
    set settings [dict merge [dict create amp [measure::stimulus amp] drive [measure::stimulus drive] \
        phase [expr {$phase * [measure::stimulus lead]}]] $quiet $settings]

    # Run the drive with both signs
    set drive [dict get $settings drive]
    foreach {run sign} {plus 1 minus -1} {
        dict set settings drive [expr {$sign * $drive}]
        set dc($run) [dict get [dc $image $params $folder gain_${path}_$run $settings] $path]
    }
    return [measure::two_sign_gain $dc(plus) $dc(minus) [dict get $settings amp]]
}

# Amplitude of the in-phase beat with the input a beat above the carrier, without noise
#
# The beat is taken over its whole cycles after the first half of the run.
proc model::beat_amplitude {image params folder {settings {}}} {
    variable quiet
    variable beat
    variable carrier_cycles
    set period [expr {1.0 / $beat}]
    set stop [expr {$carrier_cycles * [measure::period]}]
    set cycles [expr {int($stop / 2 / $period)}]
    set settings [dict merge [dict create fin [expr {[measure::stimulus fref] + $beat}] \
        start [expr {$stop - $cycles * $period}] stop $stop] $quiet $settings]
    set rows [run $image $params $folder beat $settings]
    return [measure::amplitude [measure::trace $rows 1] $beat $period $cycles]
}

# Lowpass corner of the in-phase path, from its beat against its conversion gain
proc model::lowpass_corner {image params folder} {
    variable beat
    set level [expr {[beat_amplitude $image $params $folder] \
        / abs([channel_gain $image $params $folder] * [measure::stimulus amp])}]
    if {$level >= 1 || $level <= 0} {
        error "the beat is [format %.4f $level] of the conversion gain, so no corner follows"
    }
    return [expr {$beat / sqrt(1 / $level ** 2 - 1)}]
}

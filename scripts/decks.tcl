# Decks of the command benches

source [file join [file dirname [info script]] measure.tcl]

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Run ngspice on a deck in its own folder and return the checked log
proc deck::simulate {path} {
    set log [file rootname $path].log
    puts "running [file tail $path]"
    set here [pwd]
    cd [file dirname $path]
    set failed [catch {exec ngspice -b $path -o $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on [file tail $path]: $message"
    }
    set text [measure::slurp $log]
    measure::check_log $text
    return $text
}

# Write a deck and simulate it
proc deck::write_and_simulate {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return [simulate $path]
}

# Put a bench deck under a corner's header, with its includes made absolute
#
# The header's parameters are repeated ahead of the control block, so that a
# corner's values override the defaults of benches/sources.sp.
proc deck::from_bench {bench header netlist} {
    set lines [split [string trimright [measure::slurp $bench] \n] \n]
    set out [list "[lindex $lines 0], block run" $header ".include $netlist"]
    set controls 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            set line ".include [file normalize [file join [file dirname $bench] $name]]"
        } elseif {[regexp -nocase {^\.control\s*$} $line]} {
            lappend out [measure::header_params $header]
            incr controls
        }
        lappend out $line
    }
    if {$controls != 1} {
        error "$bench has $controls control blocks, one wanted"
    }
    return [join $out \n]
}

# Traces of OUT and OUTQ less VREFO, and of VREFO, in runs that each set some stimulus constants
#
# Runs is a list of names and settings. A constant that one run sets is set
# in every run, to its value in the bench sources where a run does not name it.
proc deck::channel_runs {folder name header netlist runs} {
    variable root
    set text [list "channel runs $name" $header ".include $netlist"]
    foreach level {spice/lahar.spice spice/preamp.spice spice/lowpass.spice benches/rig.sp} {
        lappend text ".include [file join $root $level]"
    }
    lappend text [measure::header_params $header] "vdd vdd 0 {vdd}" .control \
        "set num_threads=1" "set wr_singlescale" "option interp=0"
    set keys [lsort -unique [concat {*}[lmap {run settings} $runs {dict keys $settings}]]]
    foreach {run settings} $runs {
        lappend text "" "* run $run"
        foreach key $keys {
            set value [expr {[dict exists $settings $key] ? [dict get $settings $key] : [measure::stimulus $key]}]
            lappend text "alterparam $key=$value"
        }
        lappend text reset {tran $&tstep $&tstop 0 $&tstep} "rusage trantime" \
            "wrdata ${name}_$run.txt v(out)-v(vrefo) v(outq)-v(vrefo) v(vrefo)"
        file delete -force [file join $folder ${name}_$run.txt]
    }
    lappend text .endc .end
    set log [write_and_simulate [file join $folder $name.sp] [join $text \n]]
    measure::print_cpu $log [lmap {run settings} $runs {string cat ${name}_$run}]

    set result [dict create]
    foreach {run settings} $runs {
        dict set result $run [measure::read_columns [file join $folder ${name}_$run.txt] {i q vrefo}]
    }
    return $result
}

# DC of OUT and OUTQ less VREFO over the last cycles of each run's traces
proc deck::traces_dc {runs} {
    set period [measure::period]
    set result [dict create]
    dict for {run traces} $runs {
        foreach path {i q} {
            dict set result $run $path [measure::cycle_mean [dict get $traces $path] $period $measure::cycles]
        }
    }
    return $result
}

# DC of OUT and OUTQ less VREFO in runs that each set some stimulus constants
proc deck::channel_dc {folder name header netlist runs} {
    return [traces_dc [channel_runs $folder $name $header $netlist $runs]]
}

# Conversion gain of the channel from runs with both signs of drive
proc deck::channel_gain {folder name header netlist} {
    set dc [channel_dc $folder $name $header $netlist {plus {drive 1} minus {drive -1}}]
    return [measure::two_sign_gain [dict get $dc plus i] [dict get $dc minus i] [measure::stimulus amp]]
}

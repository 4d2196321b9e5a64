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

# Conversion gain of the channel from runs with both signs of drive
proc deck::channel_gain {folder name header netlist} {
    variable root
    set text [list "gain run $name" $header ".include $netlist"]
    foreach level {spice/lahar.spice spice/preamp.spice spice/lowpass.spice benches/rig.sp} {
        lappend text ".include [file join $root $level]"
    }
    lappend text [measure::header_params $header]
    lappend text [string map [list NAME $name] {
vdd vdd 0 {vdd}
.control
set num_threads=1
set wr_singlescale
option interp=0
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata NAME_plus.txt v(out)-v(vrefo)
alterparam drive=-1
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata NAME_minus.txt v(out)-v(vrefo)
.endc
.end}]
    foreach run {plus minus} {
        file delete -force [file join $folder ${name}_$run.txt]
    }
    set log [write_and_simulate [file join $folder $name.sp] [join $text \n]]
    measure::print_cpu $log [list ${name}_plus ${name}_minus]

    set period [measure::period]
    foreach run {plus minus} {
        set rows [measure::read_table [file join $folder ${name}_$run.txt] 2]
        set dc($run) [measure::cycle_mean $rows $period $measure::cycles]
    }
    return [expr {($dc(plus) - $dc(minus)) / (2 * [measure::stimulus amp])}]
}

# Parallel fingers of an extracted netlist merged into one device
#
# Usage: tclsh scripts/reduce.tcl EXTRACTED.spice > REDUCED.spice
#
# Magic writes each finger of a kit transistor as a device of its own,
# which makes the channel's transient runs three times slower. Fingers
# with the same four nets, model and sizes are one device with m fingers.
# The kit's transistors are symmetric, so a finger with drain and source
# swapped is the same device once its drain and source areas are swapped
# too. The mismatch of a device falls with the root of m*w*l, so a merged
# device keeps the spread of its fingers taken together. Every other line
# (capacitors, resistors, comments) passes unchanged.

source [file join [file dirname [info script]] measure.tcl]

set transistors {sg13_hv_nmos sg13_hv_pmos}

# Canonical terminals and sizes
proc finger {fields} {
    lassign $fields name d g s b model
    set sizes [dict create]
    foreach pair [lrange $fields 6 end] {
        lassign [split $pair =] key value
        dict set sizes [string tolower $key] $value
    }
    set m [expr {[dict exists $sizes m] ? [dict get $sizes m] : 1}]
    dict unset sizes m
    if {[string compare $s $d] < 0} {
        lassign [list $s $d] d s
        foreach {one other} {ad as pd ps} {
            if {[dict exists $sizes $one] && [dict exists $sizes $other]} {
                set swap [dict get $sizes $one]
                dict set sizes $one [dict get $sizes $other]
                dict set sizes $other $swap
            }
        }
    }
    set pairs {}
    foreach key [lsort [dict keys $sizes]] {
        lappend pairs $key=[dict get $sizes $key]
    }
    return [list $name [list $d $g $s $b $model {*}$pairs] $m]
}

# Read and merge
proc reduce {lines transistors} {
    set out {}
    set groups {}
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt"} {
            set inside 1
            set groups [dict create]
        } elseif {$word eq ".ends"} {
            dict for {key group} $groups {
                lassign $group name m
                set tail [expr {$m == 1 ? "" : " m=$m"}]
                lappend out "$name [join $key { }]$tail"
            }
            set inside 0
        } elseif {$inside && [string match -nocase x* $word]
                  && [lindex $fields 5] in $transistors} {
            lassign [finger $fields] name key m
            if {[dict exists $groups $key]} {
                lassign [dict get $groups $key] name count
                set m [expr {$count + $m}]
            }
            dict set groups $key [list $name $m]
            continue
        }
        lappend out $line
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "reduce.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/reduce.tcl EXTRACTED.spice"
        exit 2
    }
    set lines [split [string trimright [measure::slurp [lindex $argv 0]] \n] \n]
    if {[lsearch -glob $lines +*] >= 0} {
        puts stderr "reduce: continuation lines are not read: [lindex $argv 0]"
        exit 1
    }
    puts "* [file rootname [file tail [lindex $argv 0]]]: parallel fingers merged by scripts/reduce.tcl"
    puts [join [reduce $lines $transistors] \n]
}

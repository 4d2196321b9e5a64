# Command-bench deck tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts decks.tcl]

set scratch [makeDirectory decks]
set header ".lib models.lib mos_ff\n.temp 105\n.param vdd=3.6"

# Write a bench deck into the scratch folder
proc bench_deck {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test from-bench-known {includes made absolute and the corner's parameters ahead of the control block} -body {
    set path [bench_deck one.sp "block title\n.include ../spice/level.spice\nr1 a 0 1k\n.control\nop\n.endc\n.end"]
    split [deck::from_bench $path $header /cells.spice] \n
} -result [list "block title, block run" .lib\ models.lib\ mos_ff .temp\ 105 .param\ vdd=3.6 \
    ".include /cells.spice" ".include [file normalize [file join $scratch .. spice level.spice]]" \
    "r1 a 0 1k" ".param vdd=3.6" .control op .endc .end]

test from-bench-two-controls {a deck with two control blocks fails} -body {
    deck::from_bench [bench_deck two.sp "title\n.control\n.endc\n.control\n.endc\n.end"] $header /cells.spice
} -returnCodes error -match glob -result {*has 2 control blocks, one wanted}

test from-bench-no-control {a deck without a control block fails} -body {
    deck::from_bench [bench_deck none.sp "title\nr1 a 0 1k\n.end"] $header /cells.spice
} -returnCodes error -match glob -result {*has 0 control blocks, one wanted}

test from-bench-missing {a missing bench deck fails} -body {
    deck::from_bench [file join $scratch absent.sp] $header /cells.spice
} -returnCodes error -match glob -result {no file *absent.sp}

test simulate-missing {a deck that ngspice cannot run fails} -body {
    deck::simulate [file join $scratch absent.sp]
} -returnCodes error -match glob -result {*}

cleanupTests

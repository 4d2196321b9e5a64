# Crossing runs of the shortest benches

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] runs.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config crossings/lahar.toml
set benches {linearity loop_multiplier loop_preamp loop_preamp_cm loop_lowpass loop_vrefo noise}
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 4}]
set report doc/crossings.md

# Read the corners that the crossing configuration adds
set crossings [regexp -all -inline -line {^name = "(\w+)"$} [measure::slurp $config]]
set crossings [lmap {line name} $crossings {set name}]
if {[llength $crossings] == 0} {
    error "$config names no corner"
}

# Find the stretch rows, which gate nothing
set stretch {}
foreach file {signoff/lahar.limits.toml signoff/lahar.toml} {
    foreach block [lrange [split [string map {{[[spec]]} \x01} [measure::slurp $file]] \x01] 1 end] {
        if {[regexp -line {^name = "(\w+)"} $block -> name] && [regexp -line {^stretch = true} $block]} {
            lappend stretch $name
        }
    }
}

# Name the commit before the runs start
set revision [runs::revision]

# Run every bench at every crossing
set commands [dict create]
foreach crossing $crossings {
    foreach bench $benches {
        dict set commands "$bench at $crossing" \
            [list signoff sim $config $bench --corner $crossing --out build/crossings/$crossing.$bench]
    }
}
set results [runs::simulate $commands $jobs]

# Judge each run from its row lines
set lines {}
set misses 0
set failures 0
foreach crossing $crossings {
    foreach bench $benches {
        set run [dict get $results "$bench at $crossing"]
        set rows [regexp -all -inline -line {^row (\w+), (.*)$} [dict get $run text]]
        set figures {}
        set verdict met
        foreach {line name text} $rows {
            lappend figures "$name $text"
            if {[regexp {^(met|measured) } $text] || $name in $stretch} {
                continue
            }
            set verdict "not met"
        }
        if {[dict get $run code] != 0 || [llength $rows] == 0} {
            set verdict "did not run"
            set error [runs::last_line $run]
            lappend figures "error: [string map {| /} $error]"
            incr failures
        } elseif {$verdict ne "met"} {
            incr misses
        }
        puts "$bench at $crossing: $verdict"
        lappend lines "| $bench | $crossing | [join $figures {<br>}] | $verdict | `[join [lrange [dict get $run command] 0 5]]` |"
    }
}

# Write the record
set handle [open $report w]
puts $handle "# Crossing runs"
puts $handle ""
puts $handle "This file is written by `make crossings` (scripts/crossings.tcl) and is not edited by hand."
puts $handle "Each bench ran once at each crossing that the corners of the specification leave out, from commit $revision, with the corners of crossings/lahar.toml. The multiplier is its extracted layout and the other cells are schematics. Each row line gives the worst figure over the bench's points, and a stretch row gates nothing."
puts $handle ""
puts $handle "| Bench | Crossing | Rows | Verdict | Run |"
puts $handle "|---|---|---|---|---|"
puts $handle [join $lines \n]
close $handle

puts "wrote $report: [expr {[llength $crossings] * [llength $benches]}] runs, $misses with a missed row, $failures that did not run"
exit [expr {$misses + $failures > 0}]

# Layout rules script tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases rules writer.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech klayout tech]
set script [file join $root scripts rules.py]
set folder [file join $root build tests rules]
file delete -force $folder
file mkdir $folder

# Run the rules script and return its exit code and output
proc run_rules {path args} {
    set status [catch {exec $::python $::script $path {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "rules script did not run: $output"
        }
        set code [lindex $reason 2]
    }
    puts "rules on [file tail $path]: exit $code"
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in:\n$output"
    }
    return $value
}

# Write a case and return its exit code and one figure
proc judge {name elements figure {base 1}} {
    set path [case::write [file join $::folder $name.gds] $elements $base]
    lassign [run_rules $path top] code output
    list $code [figure $output $figure]
}

# Latch-up distance

test lu-under {N+ area 19.99 um from a tie passes} -body {
    judge lu_under [concat [case::nplus 0 0 2 2] [case::tie 19.99 0 21 2]] lu_b_um
} -result {0 19.990}

test lu-over {N+ area 20.01 um from a tie fails} -body {
    judge lu_over [concat [case::nplus 0 0 2 2] [case::tie 20.01 0 21 2]] lu_b_um
} -result {1 20.010}

# Compare a diagonal distance within 2 nm, the grid and circle error
proc near {result code distance} {
    lassign $result got figure
    list [expr {$got == $code}] [expr {abs($figure - $distance) <= 0.002}]
}

test lu-diagonal-under {a tie corner 14.1 um away on both axes is 19.940 um away} -body {
    near [judge lu_diagonal_under [concat [case::nplus 0 0 1 1] [case::tie 14.1 14.1 15 15]] lu_b_um] \
        0 [expr {14.1 * sqrt(2)}]
} -result {1 1}

test lu-diagonal-over {a tie corner 14.2 um away on both axes is 20.082 um away} -body {
    near [judge lu_diagonal_over [concat [case::nplus 0 0 1 1] [case::tie 14.2 14.2 15 15]] lu_b_um] \
        1 [expr {14.2 * sqrt(2)}]
} -result {1 1}

test lu-diamond-under {a diamond tie whose near corner leaves 19.996 um passes} -body {
    near [judge lu_diamond_under [concat [case::nplus 0 0 1 1] [case::diamond 20.49 0.5 0.5]] lu_b_um] \
        0 [expr {hypot(19.99, 0.5)}]
} -result {1 1}

test lu-diamond-over {a diamond tie whose near corner leaves 20.026 um fails} -body {
    near [judge lu_diamond_over [concat [case::nplus 0 0 1 1] [case::diamond 20.52 0.5 0.5]] lu_b_um] \
        1 [expr {hypot(20.02, 0.5)}]
} -result {1 1}

test lu-stripe {an N+ stripe fails on its far end although its near end touches the reach of a tie} -body {
    judge lu_stripe [concat [case::nplus 0 0 30 1] [case::tie 31 0 32 1]] lu_b_um
} -result {1 31.000}

test lu-abutted {an abutted tie covers the N+ part of the same Activ} -body {
    judge lu_abutted [list {box Activ 0 0 20.99 1} {box pSD 0 -0.5 1 1.5}] lu_b_um
} -result {0 19.990}

test lu-subcell {a tie in a placed subcell counts at its placed position} -body {
    set path [gds::write [file join $folder lu_subcell.gds] [dict create \
        top [list {box Activ 0 0 2 2} {place tied 19.99 0} {box Metal1 0 5 0.2 8}] \
        tied [case::tie 0 0 1 2]]]
    lassign [run_rules $path top] code output
    list $code [figure $output lu_b_um]
} -result {0 19.990}

test lu-turned {a tie in a subcell turned by 90 degrees counts where it lands} -body {
    set path [gds::write [file join $folder lu_turned.gds] [dict create \
        top [list {box Activ 0 0 2 2} {place tied 20.99 0 90} {box Metal1 0 5 0.2 8}] \
        tied [case::tie 0 0 2 1]]]
    lassign [run_rules $path top] code output
    list $code [figure $output lu_b_um]
} -result {0 19.990}

test lu-array {the second tie of an arrayed subcell counts} -body {
    set path [gds::write [file join $folder lu_array.gds] [dict create \
        top [list {box Activ 0 0 2 2} {array tied -50 0 2 1 69.99 10} {box Metal1 0 5 0.2 8}] \
        tied [case::tie 0 0 1 2]]]
    lassign [run_rules $path top] code output
    list $code [figure $output lu_b_um]
} -result {0 19.990}

test lu-nwell-tie {P+ Activ inside NWell is no substrate tie} -body {
    judge lu_nwell_tie [concat [case::nplus 0 0 2 2] [case::tie 5 0 6 2] {{box NWell 4 -1 7 3} {box Metal1 0 5 0.2 8}}] lu_b_um 0
} -result {1 none}

test lu-nwell-tap {N+ Activ inside NWell is no N+ area} -body {
    judge lu_nwell_tap [concat [case::nplus 100 0 102 2] {{box NWell 99 -1 103 3}}] lu_b_um
} -result {0 1.500}

test lu-nsd-block {Activ under nSD block is no N+ area} -body {
    judge lu_nsd_block [concat [case::nplus 100 0 102 2] {{box nSD.block 99 -1 103 3}}] lu_b_um
} -result {0 1.500}

test lu-pwell-block {N+ Activ under PWell block is outside the substrate} -body {
    judge lu_pwell_block [concat [case::nplus 100 0 102 2] {{box PWell.block 99 -1 103 3}}] lu_b_um
} -result {0 1.500}

test lu-no-tie {N+ area without any tie fails} -body {
    judge lu_no_tie [concat [case::nplus 0 0 2 2] {{box Metal1 0 5 0.2 8}}] lu_b_um 0
} -result {1 none}

# Space beside wide lines

# rule, layer, space, width and run bounds, neighbour width
set spacing {
    M1.e Metal1 0.22 0.3 1 0.2
    M1.f Metal1 0.6 10 10 0.2
    M2.e Metal2 0.24 0.39 1 0.2
    M2.f Metal2 0.6 10 10 0.2
    M3.e Metal3 0.24 0.39 1 0.2
    M3.f Metal3 0.6 10 10 0.2
    M4.e Metal4 0.24 0.39 1 0.2
    M4.f Metal4 0.6 10 10 0.2
    M5.e Metal5 0.24 0.39 1 0.2
    M5.f Metal5 0.6 10 10 0.2
    TM2.bR TopMetal2 5 5 50 2
}

foreach {rule layer space width run neighbour} $spacing {
    set name [string map {. _} [string tolower $rule]]
    set wide [expr {$width + 0.2}]
    set under [expr {$space - 0.01}]
    set long [expr {$run + 1}]
    set short [expr {$run - 0.01}]
    set over [expr {$run + 0.01}]

    test $name-under "$rule space just under [format %g $space] um beside a wide line fails" -body {
        judge ${name}_under [case::pair $layer $wide $under $neighbour $long] ${name}_um
    } -result [list 1 [format %.3f $under]]

    test $name-at "$rule space at [format %g $space] um beside a wide line passes" -body {
        judge ${name}_at [case::pair $layer $wide $space $neighbour $long] ${name}_um
    } -result [list 0 [format %.3f $space]]

    test $name-narrow "$rule leaves two lines exactly [format %g $width] um wide alone" -body {
        judge ${name}_narrow [case::pair $layer $width $under $width $long] ${name}_um
    } -result {0 none}

    test $name-run-below "$rule leaves a run of [format %g $short] um alone" -body {
        judge ${name}_run_below [case::pair $layer $wide $under $neighbour $short] ${name}_um
    } -result {0 none}

    test $name-run-above "$rule catches a run of [format %g $over] um" -body {
        judge ${name}_run_above [case::pair $layer $wide $under $neighbour $over] ${name}_um
    } -result [list 1 [format %.3f $under]]
}

test m1-notch {a notch inside one Metal1 shape counts as space} -body {
    judge m1_notch {{box Metal1 0 0 6 0.5} {box Metal1 0 0.5 0.2 0.91} {box Metal1 0 0.71 3 0.91}} m1_e_um
} -result {1 0.210}

test m1-fingers {a notch between two wide fingers of one Metal1 shape counts as space} -body {
    judge m1_fingers {{box Metal1 0 0 5 1} {box Metal1 0.5 1 1 4} {box Metal1 1.2 1 1.7 4}} m1_e_um
} -result {1 0.200}

test m1-neck {the notches beside a short neck between two wide parts are judged by their own run} -body {
    judge m1_neck {{box Metal1 0 0 5 2} {box Metal1 5 0.9 5.15 1.1} {box Metal1 5.15 0 10 2}} m1_e_um
} -result {0 none}

test tm2-inductor {TopMetal2 inside IND is no wide line} -body {
    judge tm2_inductor [concat [case::pair TopMetal2 5.2 4.99 2 51] {{box IND -1 -1 154 14}}] tm2_br_um
} -result {0 none}

# Inputs that stop the check

test no-nplus {a layout without N+ area cannot be checked} -body {
    set path [gds::write [file join $folder no_nplus.gds] [dict create top [case::pair Metal1 0.5 0.3 0.2 2]]]
    lindex [run_rules $path top] 1
} -match glob -result {*rules cannot run: no N+ area*}

test no-metal {a layout without Metal1 cannot be checked} -body {
    set path [gds::write [file join $folder no_metal.gds] [dict create top [concat [case::nplus 0 0 1 1] [case::tie 2 0 3 1]]]]
    run_rules $path top
} -match glob -result {2 *rules cannot run: no Metal1 shapes*}

test expected-metal {a layer named as expected must hold shapes} -body {
    set path [case::write [file join $folder expected_metal.gds] {}]
    run_rules $path top --expect Metal1,Metal2
} -match glob -result {2 *rules cannot run: no Metal2 shapes*}

test missing-file {a missing GDS file fails} -body {
    run_rules [file join $folder absent.gds] top
} -match glob -result {2 *rules cannot run: no GDS file*}

test garbled-file {a file of text fails} -body {
    set path [file join $folder garbled.gds]
    set handle [open $path w]
    puts $handle "HEADER 600\nBGNLIB\nthis is no stream"
    close $handle
    run_rules $path top
} -match glob -result {2 *rules cannot run:*is not a GDS II stream*}

test truncated-file {a stream cut short fails} -body {
    set whole [case::write [file join $folder whole.gds] [case::nplus 0 0 1 1]]
    set handle [open $whole rb]
    set data [read $handle]
    close $handle
    set path [file join $folder truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    run_rules $path top
} -match glob -result {2 *rules cannot run: cannot read*}

test missing-top {a missing top cell fails} -body {
    set path [case::write [file join $folder missing_top.gds] [case::nplus 0 0 1 1]]
    run_rules $path multiplier
} -match glob -result {2 *rules cannot run:*no cell multiplier*}

test no-arguments {a call without a GDS file fails} -body {
    set status [catch {exec $python $script 2>@1} output]
    list $status [string match {*rules cannot run: give a GDS file*} $output]
} -result {1 1}

# Agreement with the kit

proc kit_value {values key} {
    if {![regexp "\"$key\":\\s*(\[0-9.\]+)" $values -> value]} {
        error "kit has no value $key"
    }
    return $value
}

test kit-layers {every layer number matches the kit layer properties} -body {
    set handle [open [file join $kit sg13g2.lyp]]
    set properties [read $handle]
    close $handle
    set wrong {}
    foreach {- name source} [regexp -all -inline -line {^layer (\S+) (\S+)$} [exec $python $script --list]] {
        set kit_name [expr {[string match *.* $name] ? $name : "$name.drawing"}]
        if {![regexp "<name>[string map {. \\.} $kit_name]</name>\\s*<source>(\[^<@\]+)" $properties -> number]
                || $number ne $source} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test kit-bounds {every bound matches the kit rule values} -body {
    set handle [open [file join $kit drc rule_decks sg13g2_tech_default.json]]
    set values [read $handle]
    close $handle
    set listing [exec $python $script --list]
    set wrong {}
    regexp -line {^rule LU.b distance (\S+)$} $listing -> distance
    if {$distance != [kit_value $values LU_b]} {
        lappend wrong LU.b
    }
    foreach {- rule space width run} [regexp -all -inline -line {^rule (\S+) \S+ space (\S+) width (\S+) run (\S+)$} $listing] {
        set key [regsub {^M[2-5]} [string map {. _} $rule] Mn]
        if {$space != [kit_value $values $key] || $width != [kit_value $values ${key}_w]
                || $run != [kit_value $values ${key}_cr]} {
            lappend wrong $rule
        }
    }
    list [llength [regexp -all -inline -line {^rule } $listing]] $wrong
} -result {12 {}}

cleanupTests

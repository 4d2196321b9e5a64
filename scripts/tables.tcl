# Operating-condition tables for the datasheet

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] runs.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config signoff/lahar.toml
set corners {tt slow_cold fast_hot}
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 4}]
set report doc/conditions.md

set bridges {175 500 1000 2500}
set scales {0.9 1.0 1.1}
set loads {10p 20p}
set loops {loop_lowpass pm_deg OUT loop_vrefo pm_deg VREFO}

# Name each run after its bench, corner and point
proc run_key {bench corner point} {
    return "$bench $corner [join $point ,]"
}

proc run_command {bench corner point} {
    set command [list signoff sim $::config $bench --corner $corner \
        --out build/tables/[string map {= _ , _ " " _} [run_key $bench $corner $point]]]
    foreach setting $point {
        lappend command --at $setting
    }
    return $command
}

# Read a figure from the logs of every point of a run
proc run_figures {results bench corner point name} {
    set key [run_key $bench $corner $point]
    set run [dict get $results $key]

    # Take the figures whatever the run's rows say, since a point off the design can miss one
    set out [lindex [dict get $run command] 7]
    set values {}
    foreach folder [glob -nocomplain -type d -directory $out/spec/$bench *] {
        set found 0
        foreach log [glob -nocomplain -directory $folder command.log post.log run.log] {
            set text [measure::slurp $log]
            if {[regexp -line "^$name = " $text]} {
                lappend values [measure::printed $text $name]
                set found 1
                break
            }
        }
        if {!$found} {
            error "$key printed no $name in $folder: [runs::last_line $run]"
        }
    }
    if {[llength $values] == 0} {
        error "$key left no run folder"
    }
    return $values
}

# Read the figure of a run of one point
proc run_figure {results bench corner point name} {
    set values [run_figures $results $bench $corner $point $name]
    if {[llength $values] != 1} {
        error "[run_key $bench $corner $point] gave [llength $values] values of $name, one wanted"
    }
    return [lindex $values 0]
}

# Collect every run
set commands [dict create]
foreach corner $corners {
    foreach bridge $bridges {
        set point [list rbridge=$bridge]
        dict set commands [run_key channel $corner $point] [run_command channel $corner $point]
    }
    foreach scale $scales {
        set point [list ibias_fixed=1 ibias_scale=$scale]
        foreach bench {channel linearity} {
            dict set commands [run_key $bench $corner $point] [run_command $bench $corner $point]
        }
    }
    foreach {bench name node} $loops {
        foreach load $loads {
            set point [list cload=$load]
            dict set commands [run_key $bench $corner $point] [run_command $bench $corner $point]
        }
    }
}
set results [runs::simulate $commands $jobs]

# Write the tables
set revision [runs::revision]
set lines {}
lappend lines "# Operating conditions" ""
lappend lines "This file is written by `make tables` (scripts/tables.tcl) from `signoff sim $config` runs at commit $revision, and is not edited by hand. The multiplier is its extracted layout and the other cells are schematics, as in the channel's configuration." ""

lappend lines "## Conversion gain against the bridge source resistance" ""
lappend lines "The bridge source resistance is given per side. The design point is 500 Ohm, two 1 kOhm arms." ""
lappend lines "| Source resistance | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"
foreach bridge $bridges {
    set cells [lmap corner $corners {format %.2f [run_figure $results channel $corner [list rbridge=$bridge] gain_vv]}]
    lappend lines "| $bridge Ohm | [join $cells { V/V | }] V/V |"
}
lappend lines ""

lappend lines "## Gain and nonlinearity with a fixed IBIAS" ""
lappend lines "IBIAS is a fixed current of 10 uA times the scale, not a V/R current of the rppd film. The nonlinearity is the worse of 3.0 V and 3.6 V." ""
lappend lines "| IBIAS | [join [lmap corner $corners {string cat "gain at $corner"}] { | }] | [join [lmap corner $corners {string cat "nonlinearity at $corner"}] { | }] |"
lappend lines "|---[string repeat |--- [expr {2 * [llength $corners]}]]|"
foreach scale $scales {
    set point [list ibias_fixed=1 ibias_scale=$scale]
    set gains [lmap corner $corners {format "%.2f V/V" [run_figure $results channel $corner $point gain_vv]}]
    set errors [lmap corner $corners {format "%.2f %%" [tcl::mathfunc::max {*}[run_figures $results linearity $corner $point nonlinearity_pct]]}]
    lappend lines "| [format %.1f [expr {10 * $scale}]] uA | [join $gains { | }] | [join $errors { | }] |"
}
lappend lines ""

lappend lines "## Phase margin against load capacitance" ""
lappend lines "The specified load is 2 pF on OUT and on VREFO." ""
lappend lines "| Loop | Load | [join $corners { | }] |" "|---|---[string repeat |--- [llength $corners]]|"
foreach {bench name node} $loops {
    foreach load $loads {
        set cells [lmap corner $corners {format "%.1f deg" [run_figure $results $bench $corner [list cload=$load] $name]}]
        lappend lines "| $bench | $load on $node | [join $cells { | }] |"
    }
}

set handle [open $report w]
puts $handle [join $lines \n]
close $handle
puts "wrote $report from [dict size $commands] runs"

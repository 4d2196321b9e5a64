# Operating-condition tables for the datasheet

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] runs.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config signoff/lahar.toml
set corners {tt slow_cold fast_hot}
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 4}]
set report doc/conditions.md
set out build/tables

set bridges {175 500 1000 2500}
set scales {0.9 1.0 1.1}

# Collect every run
set commands [dict create]
foreach corner $corners {
    foreach bridge $bridges {
        set point [list rbridge=$bridge]
        dict set commands [runs::key channel $corner $point] [runs::command $config $out channel $corner $point]
    }
    foreach scale $scales {
        set point [list ibias_fixed=1 ibias_scale=$scale]
        foreach bench {channel linearity} {
            dict set commands [runs::key $bench $corner $point] [runs::command $config $out $bench $corner $point]
        }
    }
}
set revision [runs::revision]
set results [runs::simulate $commands $jobs]
runs::finished $results

# Write the tables
set lines {}
lappend lines "# Operating conditions" ""
lappend lines "This file is written by `make tables` (scripts/tables.tcl) from `signoff sim $config` runs at commit $revision, and is not edited by hand. The multiplier is its extracted layout and the other cells are schematics, as in the channel's configuration." ""

lappend lines "## Conversion gain against the bridge source resistance" ""
lappend lines "The bridge source resistance is given per side. The design point is 500 Ohm, two 1 kOhm arms." ""
lappend lines "| Source resistance | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"
foreach bridge $bridges {
    set cells [lmap corner $corners {format %.2f [runs::figure $out channel $corner [list rbridge=$bridge] gain_vv]}]
    lappend lines "| $bridge Ohm | [join $cells { V/V | }] V/V |"
}
lappend lines ""

lappend lines "## Gain and nonlinearity with a fixed IBIAS" ""
lappend lines "IBIAS is a fixed current of 10 uA times the scale, not a V/R current of the rppd film. The nonlinearity is the worse of 3.0 V and 3.6 V." ""
lappend lines "| IBIAS | [join [lmap corner $corners {string cat "gain at $corner"}] { | }] | [join [lmap corner $corners {string cat "nonlinearity at $corner"}] { | }] |"
lappend lines "|---[string repeat |--- [expr {2 * [llength $corners]}]]|"
foreach scale $scales {
    set point [list ibias_fixed=1 ibias_scale=$scale]
    set gains [lmap corner $corners {format "%.2f V/V" [runs::figure $out channel $corner $point gain_vv]}]
    set errors [lmap corner $corners {format "%.2f %%" [tcl::mathfunc::max {*}[runs::figures $out linearity $corner $point nonlinearity_pct]]}]
    lappend lines "| [format %.1f [expr {10 * $scale}]] uA | [join $gains { | }] | [join $errors { | }] |"
}
lappend lines "" "The phase margins against load capacitance are in doc/margins.md, written by `make plots`."

set handle [open $report w]
puts $handle [join $lines \n]
close $handle
puts "wrote $report from [dict size $commands] runs"

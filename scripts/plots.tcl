# Datasheet curves and input range

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] runs.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config plots/lahar.toml
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 4}]
set corners {tt slow_cold fast_hot}
set out build/plots
set data build/plots/data
set pictures doc/plots
file mkdir $data $pictures

set temperatures {-40 -5 27 65 105}
set bridges {175 350 500 1000 2500}
set loads {2p 5p 10p 20p 50p}
set range_corners {slow_cold 3.0 fast_hot 3.6}
set range_step 0.1

# Step the bridge common mode from one step above VSS to one below VDD, as shifts from VDD/2
proc range_shifts {vdd} {
    set shifts {}
    for {set step 1} {$step < round($vdd / $::range_step)} {incr step} {
        lappend shifts [format %.2f [expr {$step * $::range_step - $vdd / 2}]]
    }
    return $shifts
}

# Queue one run
proc add_run {bench corner point} {
    global commands
    dict set commands [runs::key $bench $corner $point] [runs::command $::config $::out $bench $corner $point]
}

# Find the one run folder of a run
proc run_folder {bench corner point} {
    set folders [runs::folders $::out $bench $corner $point]
    if {[llength $folders] != 1} {
        error "[runs::key $bench $corner $point] left [llength $folders] run folders, one wanted"
    }
    return [lindex $folders 0]
}

# DC of each drive level of a transfer run
proc transfer_levels {corner point levels} {
    set folder [run_folder transfer $corner $point]
    set period [measure::period]
    set values {}
    for {set index 0} {$index < $levels} {incr index} {
        set rows [measure::read_table [file join $folder transfer_$index.txt] 2]
        lappend values [measure::cycle_mean $rows $period $measure::cycles]
    }
    return $values
}

# Gain from a two-level transfer run
proc transfer_gain {corner point} {
    lassign [transfer_levels $corner [concat levels=2 $point] 2] minus plus
    return [measure::two_sign_gain $plus $minus [measure::stimulus amp]]
}

# Write rows of numbers for gnuplot
proc write_data {name rows} {
    set path [file join $::data $name.dat]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# Write a generated table under doc/
proc write_table {name title text header lines} {
    set path doc/$name.md
    set handle [open $path w]
    puts $handle "# $title\n\n$text\n\n$header"
    puts $handle [join $lines \n]
    close $handle
    puts "wrote $path"
}

# Draw one plot with gnuplot
proc draw {name script} {
    set path [file join $::pictures $name.png]
    set text "set terminal pngcairo noenhanced size 640,400 font 'sans,10'\nset output '$path'\nset grid\nset key top left\n$script\n"
    exec gnuplot << $text
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    puts "wrote $path"
}

# Collect every run
set commands [dict create]
foreach corner $corners {
    add_run transfer $corner {levels=5}
    add_run noise $corner {}
}
add_run linearity tt {vdd=3.3}
add_run modes tt {}
foreach temperature $temperatures {
    add_run transfer tt [list levels=2 temp=$temperature]
}
foreach bridge $bridges {
    add_run transfer tt [list levels=2 rbridge=$bridge]
}
foreach corner $corners {
    foreach bench {loop_lowpass loop_vrefo} {
        foreach load $loads {
            add_run $bench $corner [list cload=$load]
        }
    }
}
foreach {corner vdd} $range_corners {
    foreach shift [range_shifts $vdd] {
        add_run preamp $corner [list vdd=$vdd cm_shift=$shift]
    }
}
set revision [runs::revision]
set results [runs::simulate $commands $jobs]
runs::finished $results

# Draw the transfer at the three corners
set amplitude [measure::stimulus amp]
set columns {}
foreach corner $corners {
    lappend columns [transfer_levels $corner {levels=5} 5]
}
set rows {}
for {set index 0} {$index < 5} {incr index} {
    set row [list [expr {1e3 * $amplitude * (2 * $index / 4.0 - 1)}]]
    foreach column $columns {
        lappend row [lindex $column $index]
    }
    lappend rows $row
}
set path [write_data transfer $rows]
draw transfer "set xlabel 'in-phase amplitude (mV peak)'\nset ylabel 'OUT - VREFO (V)'
plot '$path' using 1:2 with linespoints title 'tt', '' using 1:3 with linespoints title 'slow_cold', '' using 1:4 with linespoints title 'fast_hot'"

# Draw the gain against temperature
set path [write_data gain_temperature [lmap temperature $temperatures {
    list $temperature [transfer_gain tt [list temp=$temperature]]
}]]
draw gain_temperature "set xlabel 'temperature (C)'\nset ylabel 'conversion gain (V/V)'\nset key top right
plot '$path' using 1:2 with linespoints title 'tt, 3.3 V'"

# Draw the gain against the bridge source resistance
set path [write_data gain_bridge [lmap bridge $bridges {
    list $bridge [transfer_gain tt [list rbridge=$bridge]]
}]]
draw gain_bridge "set xlabel 'bridge source resistance per side (Ohm)'\nset ylabel 'conversion gain (V/V)'\nset xrange \[0:2600\]\nset key top right
plot '$path' using 1:2 with linespoints title 'tt, 3.3 V'"

# Draw the multiplier output against X for five values of Y, at nominal IBIAS
set folders [lsearch -all -inline -not -glob [runs::folders $out linearity tt {vdd=3.3}] *ibias_scale*]
if {[llength $folders] != 1} {
    error "the linearity run left [llength $folders] folders at nominal IBIAS, one wanted"
}
set grid [measure::read_table [file join [lindex $folders 0] linearity_grid.txt] 4]
set plots {}
foreach y {-0.4 -0.2 0.0 0.2 0.4} {
    set rows {}
    foreach row $grid {
        lassign $row scale sx sy output
        if {abs($sy - $y) < 1e-6} {
            lappend rows [list $sx $output]
        }
    }
    if {[llength $rows] == 0} {
        error "the multiplier grid holds no Y of $y V"
    }
    set path [write_data multiplier_y$y $rows]
    lappend plots "'$path' using 1:2 with linespoints title 'Y = $y V'"
}
draw multiplier "set xlabel 'X, XP - XN (V)'\nset ylabel 'OP - ON (V)'\nplot [join $plots {, }]"

# Draw the input noise density at two corners
set plots {}
foreach corner {tt fast_hot} {
    set rows [measure::read_table [file join [run_folder noise $corner {}] noise_density.txt] 2]
    set path [write_data noise_$corner $rows]
    lappend plots "'$path' using 1:2 with lines title '$corner'"
}
draw noise "set xlabel 'frequency (Hz)'\nset ylabel 'input noise (nV/rtHz)'\nset logscale x\nset xrange \[1000:100000\]\nset key top right\nplot [join $plots {, }]"

# Draw the loop margins against load, and write them as a table
set plots {}
set lines {}
foreach {bench node} {loop_lowpass OUT loop_vrefo VREFO} {
    foreach load $loads {
        lappend lines "| $bench | $load on $node | [join [lmap corner $corners {
            format "%.1f deg" [runs::figure $out $bench $corner [list cload=$load] pm_deg]
        }] { | }] |"
    }
    foreach corner {tt fast_hot} {
        set rows [lmap load $loads {
            list [string trimright $load p] [runs::figure $out $bench $corner [list cload=$load] pm_deg]
        }]
        set path [write_data ${bench}_$corner $rows]
        lappend plots "'$path' using 1:2 with linespoints title '$node, $corner'"
    }
}
draw margins "set xlabel 'load capacitance (pF)'\nset ylabel 'phase margin (deg)'\nset logscale x\nset key bottom left\nplot [join $plots {, }], 55 with lines dashtype 2 title 'limit'"
write_table margins "Phase margin against load capacitance" \
    "This file is written by `make plots` (scripts/plots.tcl) from `signoff sim $config` runs of the loop_lowpass and loop_vrefo benches at commit $revision, and is not edited by hand. The specified load is 2 pF on OUT and on VREFO. The multiplier is its extracted layout and the other cells are schematics." \
    "| Loop | Load | [join $corners { | }] |\n|---|---[string repeat |--- [llength $corners]]|" $lines

# Draw the wake-up from EN rising against the always-on run
set modes_folder [run_folder modes tt {}]
set wake [measure::read_columns [file join $modes_folder modes_wake.txt] {i q vrefo}]
set level [measure::cycle_mean [dict get [measure::read_columns [file join $modes_folder modes_on.txt] {i q supply}] i] [measure::period] $measure::cycles]
set path [write_data wake [lmap sample [dict get $wake i] vrefo [dict get $wake vrefo] {
    list [expr {[lindex $sample 0] * 1e3}] [lindex $sample 1] [lindex $vrefo 1] $level
}]]
draw wake "set xlabel 'time (ms), EN rising at [expr {[measure::stimulus wake_at] * 1e3}] ms'\nset ylabel 'volts'\nset key bottom right
plot '$path' using 1:2 with lines title 'OUT - VREFO', '' using 1:3 with lines title 'VREFO', '' using 1:4 with lines dashtype 2 title 'OUT - VREFO, always on'"

# Find the input common-mode range, where the preamp gain holds within 1 %
set lines {}
set plots {}
foreach {corner vdd} $range_corners {
    set shifts [range_shifts $vdd]
    set levels [lmap shift $shifts {expr {$vdd / 2 + $shift}}]
    set gains [lmap shift $shifts {
        set point [list vdd=$vdd cm_shift=$shift]
        expr {hypot([runs::figure $out preamp $corner $point preamp_re], [runs::figure $out preamp $corner $point preamp_im])}
    }]
    lassign [measure::flat_span $gains [lsearch -exact $shifts 0.00] 0.01] first last
    set low [format "%.2f V" [lindex $levels $first]]
    set high [format "%.2f V" [lindex $levels $last]]
    if {$first == 0} {
        append low ", the lowest level run"
    }
    if {$last == [llength $levels] - 1} {
        append high ", the highest level run"
    }
    lappend lines [format "| %s | %.1f V | %.2f V | %s | %s |" $corner $vdd [expr {$vdd / 2}] $low $high]
    set path [write_data range_$corner [lmap level $levels gain $gains {list $level $gain}]]
    lappend plots "'$path' using 1:2 with linespoints title '$corner, $vdd V'"
}
draw input_range "set xlabel 'bridge common mode (V)'\nset ylabel 'preamp gain at 10 kHz (V/V)'\nset key bottom left\nplot [join $plots {, }]"

write_table input_range "Input common-mode range" \
    "This file is written by `make plots` (scripts/plots.tcl) from `signoff sim $config preamp` runs at commit $revision, and is not edited by hand. The bridge common mode was stepped by $range_step V from $range_step V above VSS to $range_step V below VDD, and the range is the span of steps where the preamp gain at 10 kHz stays within 1 % of its value at VDD/2. The multiplier is its extracted layout and the other cells are schematics." \
    "| Corner | Supply | VDD/2 | Lowest | Highest |\n|---|---|---|---|---|" $lines
puts "plots drawn from [dict size $commands] runs"

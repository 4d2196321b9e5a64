# Loop gain by Tian's double injection

source [file join [file dirname [info script]] measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)

# Find the ports of a subckt in any of the given netlist texts
proc subckt_ports {texts model} {
    foreach text $texts {
        set joined [regsub -all {\n\+} $text " "]
        foreach line [split $joined \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string tolower [lindex $words 0]] eq ".subckt"
                    && [string equal -nocase [lindex $words 1] $model]} {
                return [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            }
        }
    }
    error "no subckt $model to look up a port in"
}

# Find the one instance of a model in a subckt of the cells, by its pins
#
# An extracted cell has its devices renumbered, so a loop is broken at the
# instance whose first terminals match the pattern (glob, * for any). With
# either set, a two-terminal pattern may match in both orders.
proc device_on {subckt model pattern {either 0}} {
    set inside 0
    set found {}
    set patterns [list $pattern]
    if {$either} { lappend patterns [lreverse $pattern] }
    foreach line [split [regsub -all {\n\+} [measure::slurp $::env(SIGNOFF_NETLIST)] " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
            continue
        }
        if {$first eq ".ends"} { set inside 0 }
        if {!$inside || ![string match x* $first]} { continue }
        set at [lsearch -exact -nocase $words $model]
        if {$at < 1} { continue }
        set terminals [lrange $words 1 [expr {$at - 1}]]
        foreach candidate $patterns {
            set match 1
            foreach want $candidate have $terminals {
                if {$want ne "" && ![string match -nocase $want $have]} { set match 0 }
            }
            if {$match} { lappend found [lindex $words 0]; break }
        }
    }
    if {[llength $found] != 1} {
        error "found [llength $found] $model in $subckt on [join $pattern], one wanted"
    }
    return [lindex $found 0]
}

# Split a net at one instance and add the two injection sources
#
# The instance's pins on the net move to NET__probe. With side driver the
# instance drives the net, so NET__probe is the driven side (a) and NET the
# loaded side (b); with side load it is the other way round. Each source's
# magnitude is the sum of the parameters of the loops that share it.
#
# A port name moves only the pin on that port of the instance's subckt. A
# unity follower has its inverting input and its output on one net, and its
# subckt can be shared with other loops, so it is split at its own pin.
proc insert_probe {text subckt instance net side tag voltages currents {port ""} {library {}}} {
    set lines [split $text \n]
    set inside 0
    set found 0
    set out {}
    foreach line $lines {
        regsub {\s\$\s.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set probe "${net}__probe"
            if {$side eq "driver"} {
                lassign [list $probe $net] driven loaded
            } else {
                lassign [list $net $probe] driven loaded
            }
            lappend out "vprobe_$tag $loaded $driven dc 0 ac {[join $voltages +]}"
            lappend out "iprobe_$tag 0 $driven dc 0 ac {[join $currents +]}"
            set inside 0
        } elseif {$inside && [string equal -nocase $first $instance]} {
            set model_index [expr {[llength $words] - 1}]
            while {$model_index > 1 && [string match *=* [lindex $words $model_index]]} {
                incr model_index -1
            }
            set pins [lrange $words 1 [expr {$model_index - 1}]]
            if {$port ne ""} {
                set model [lindex $words $model_index]
                set ports [subckt_ports [list $text {*}$library] $model]
                set position [lsearch -exact -nocase $ports $port]
                if {$position < 0} {
                    error "subckt $model has no port $port"
                }
                if {[llength $ports] != [llength $pins]} {
                    error "instance $instance has [llength $pins] pins and $model [llength $ports] ports"
                }
                if {![string equal -nocase [lindex $pins $position] $net]} {
                    error "port $port of $instance is on [lindex $pins $position], not on $net"
                }
                set selected [list [expr {$position + 1}]]
            } else {
                set selected {}
                for {set index 1} {$index < $model_index} {incr index} {
                    if {[string equal -nocase [lindex $words $index] $net]} {
                        lappend selected $index
                    }
                }
            }
            if {[llength $selected] == 0} {
                error "instance $instance in $subckt has no pin on $net"
            }
            foreach index $selected {
                lset words $index "${net}__probe"
            }
            set line [join $words " "]
            incr found
        }
        lappend out $line
    }
    if {$found != 1} {
        error "found $found instances $instance in subckt $subckt, one wanted"
    }
    return [join $out \n]
}

# Read the loop description
set spec [file normalize [lindex $argv 0]]
set arguments [lrange $argv 1 end]
source $spec
set template [file join [file dirname $spec] $deck]

# Collect the probes, one per split net, with the loops that share each
set sites [dict create]
set parameters {}
foreach {name loop} $loops {
    set signs [dict get {single {1} dm {1 -1} cm {1 1}} [dict get $loop mode]]
    set index 0
    foreach probe [dict get $loop probes] sign $signs {
        lassign $probe file subckt path instance net side port
        set site [list $file $subckt $instance $net $side $port]
        if {![dict exists $sites $site]} {
            dict set sites $site tag probe[dict size $sites]
            dict set sites $site voltages {}
            dict set sites $site currents {}
        }
        set tag [dict get $sites $site tag]
        dict with sites $site {
            lappend voltages probe_v_${name}_$index
            lappend currents probe_i_${name}_$index
        }
        dict set nodes $name $index [list "$path.${net}__probe" $side "v.$path.vprobe_$tag" $sign]
        lappend parameters probe_v_${name}_$index probe_i_${name}_$index
        incr index
    }
}

# Write the edited netlists
set replacements {}
set edits [dict create]
dict for {site settings} $sites {
    dict lappend edits [lindex $site 0] [list {*}[lrange $site 1 end] [dict get $settings tag] [dict get $settings voltages] [dict get $settings currents]]
}
set library [list [measure::slurp $env(SIGNOFF_NETLIST)]]
foreach {file changes} $edits {
    set source [expr {$file eq "cells" ? $env(SIGNOFF_NETLIST) : [file join $root $file]}]
    set text [measure::slurp $source]
    foreach change $changes {
        lassign $change subckt instance net side port tag voltages currents
        set text [insert_probe $text $subckt $instance $net $side $tag $voltages $currents $port $library]
    }
    set copy [file join $folder probed_[file tail $source]]
    set handle [open $copy w]
    puts $handle $text
    close $handle
    dict set replacements [file normalize $source] $copy
}

# Write the deck
set deck_path [file join $folder loop.sp]
set handle [open $deck_path w]
puts $handle "loop gain [file rootname [file tail $spec]]"
puts $handle [measure::slurp $env(SIGNOFF_HEADER)]
set cells [file normalize $env(SIGNOFF_NETLIST)]
puts $handle ".include [expr {[dict exists $replacements $cells] ? [dict get $replacements $cells] : $cells}]"
puts $handle ".param [join [lmap parameter $parameters {string cat $parameter =0}] { }]"
foreach line [lrange [split [measure::slurp $template] \n] 1 end] {
    if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
        set included [file normalize [file join [file dirname $template] $name]]
        if {[dict exists $replacements $included]} {
            set included [dict get $replacements $included]
        }
        set line ".include $included"
    } elseif {[regexp -nocase {^\.end\s*$} $line]} {
        continue
    }
    puts $handle $line
}

# Let the corner's parameters override the deck's own defaults
puts $handle [measure::header_params [measure::slurp $env(SIGNOFF_HEADER)]]

# Run each loop at each operating point, voltage then current injection
puts $handle ".control\nset num_threads=1\nset wr_singlescale"

# Check the operating state before any loop is judged
if {![info exists checks]} {
    set checks {}
}
if {[llength $checks]} {
    puts $handle "op"
    foreach {name expression low high} $checks {
        puts $handle "let check_$name = $expression"
        puts $handle "print check_$name"
    }
}
set analysis 0
set results {}
foreach {point settings} $points {
    foreach {name loop} $loops {
        set probes [dict get $nodes $name]
        # Take the net beyond the probe from the probe's own voltage, since it can be a port
        foreach {index probe} $probes {
            lassign $probe node side current sign
            if {$side eq "driver"} {
                lappend drive_v "v($node)*$sign"
                lappend load_v "(v($node)+$sign)*$sign"
            } else {
                lappend drive_v "(v($node)-$sign)*$sign"
                lappend load_v "v($node)*$sign"
            }
            lappend branch "i($current)*$sign"
        }
        set count [dict size $probes]
        foreach step {voltage current} {
            foreach parameter $parameters {
                puts $handle "alterparam $parameter=0"
            }
            foreach {index probe} $probes {
                set sign [lindex $probe 3]
                set kind [expr {$step eq "voltage" ? "v" : "i"}]
                puts $handle "alterparam probe_${kind}_${name}_$index=$sign"
            }
            foreach {parameter value} $settings {
                puts $handle "alterparam $parameter=$value"
            }
            puts $handle "reset\nac dec 20 1 10g"
            incr analysis
            if {$step eq "voltage"} {
                puts $handle "let tv = -([join $drive_v +])/([join $load_v +])"
                set voltage_plot ac$analysis
            } else {
                puts $handle "let ib = -([join $branch +])/$count"
                puts $handle "let ti = (1 - ib)/ib"
                puts $handle "let t = ($voltage_plot.tv*ti - 1)/($voltage_plot.tv + ti + 2)"
                puts $handle "wrdata loop_${name}_$point.txt t"
            }
        }
        set drive_v {}
        set load_v {}
        set branch {}
        lappend results $name $point
    }
}
puts $handle ".endc\n.end"
close $handle

# Run ngspice
puts "running [dict size $loops] loops at [dict size $points] points"
cd $folder
set log [file join $folder loop.log]
if {[catch {exec ngspice -b $deck_path -o $log 2>@1} message]} {
    error "ngspice failed: $message"
}
measure::check_log [measure::slurp $log]

# Hold the operating state to its window
set text [measure::slurp $log]
foreach {name expression low high} $checks {
    if {![regexp -line "^check_$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "the operating point check $name printed no value"
    }
    if {$value < $low || $value > $high} {
        error "the operating point is wrong: $name = $value, outside $low to $high"
    }
    puts [format "op_%s = %.5f" $name $value]
}

# Judge every loop at every point
set margins {}
foreach {name point} $results {
    set rows [measure::read_table [file join $folder loop_${name}_$point.txt] 3]
    set margin [measure::phase_margin $rows]
    set unity [measure::crossover $rows]
    puts [format "pm_%s_%s = %.3f" $name $point $margin]
    puts [format "fc_%s_%s_mhz = %.4f" $name $point [expr {$unity / 1e6}]]
    lappend margins $margin
}
puts [format "pm_deg = %.3f" [measure::least $margins]]

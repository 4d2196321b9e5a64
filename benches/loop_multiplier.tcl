# Multiplier regulator loops

# Find the sensing transistor of a drain by its pins
# An extracted multiplier has its devices renumbered, so the one PMOS whose
# gate is on the drain is looked up instead of named.
proc sensing {drain} {
    set inside 0
    set found {}
    foreach line [split [measure::slurp $::env(SIGNOFF_NETLIST)] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] multiplier]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first] && [string equal -nocase [lindex $words 2] $drain]
                && [lsearch -nocase $words sg13_hv_pmos] == 5} {
            lappend found [lindex $words 0]
        }
    }
    if {[llength $found] != 1} {
        error "found [llength $found] PMOS with the gate on $drain, one wanted"
    }
    return [lindex $found 0]
}

# Break each loop at the gate of its sensing transistor
set deck loop_multiplier.sp
set loops {}
foreach letter {a b c d} {
    set drain D[string toupper $letter]
    lappend loops $letter [list mode single probes [list [list cells multiplier xdut [sensing $drain] $drain load]]]
}

# Judge at rest and at the four corners of the grid
set points {
    rest {sx 0 sy 0}
    pp {sx 0.4 sy 0.4}
    pn {sx 0.4 sy -0.4}
    np {sx -0.4 sy 0.4}
    nn {sx -0.4 sy -0.4}
}

# Hold the drains on VDA at rest before the loops are judged
set checks {
    drain_a {v(xdut.da)-v(vda)} -0.15 0.15
    drain_d {v(xdut.dd)-v(vda)} -0.15 0.15
}

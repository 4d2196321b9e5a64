# Multiplier regulator loops

# Break each loop at the gate of its sensing transistor, the PMOS gated by the drain
set deck loop_multiplier.sp
set loops {}
foreach letter {a b c d} {
    set drain D[string toupper $letter]
    lappend loops $letter [list mode single probes [list [list cells multiplier xdut [device_on multiplier sg13_hv_pmos [list * $drain]] $drain load]]]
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

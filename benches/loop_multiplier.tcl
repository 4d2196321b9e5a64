# Multiplier regulator loops

# Break each loop at the gate of its sensing transistor
set deck loop_multiplier.sp
set loops {
    a {mode single probes {{cells multiplier xdut XMRA2 DA load}}}
    b {mode single probes {{cells multiplier xdut XMRB2 DB load}}}
    c {mode single probes {{cells multiplier xdut XMRC2 DC load}}}
    d {mode single probes {{cells multiplier xdut XMRD2 DD load}}}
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

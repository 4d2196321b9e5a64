# VREFO follower loop

# Break the loop at the follower's own inverting input pin
set deck loop_vrefo.sp
set loops {
    follower {mode single probes {{spice/lahar.spice lahar xdut xbuf VREFO load INN}}}
}

# Take the VREFO load capacitance from the run's parameters
set points [list rest [list cvrefo [expr {[info exists env(SIGNOFF_CVREFO)] ? $env(SIGNOFF_CVREFO) : "2p"}]]]

# Hold VREFO on the divider tap before the loop is judged
set checks {
    reference {v(vrefo)-v(xdut.vmid)} -0.01 0.01
    output {v(out)-v(vrefo)} -0.05 0.05
}

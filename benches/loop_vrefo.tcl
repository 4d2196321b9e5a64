# VREFO follower loop

# Break the loop at the follower's own inverting input pin
set deck loop_vrefo.sp
set loops {
    follower {mode single probes {{spice/lahar.spice lahar xdut xbuf VREFO load INN}}}
}

set points {rest {}}

# Hold VREFO on the divider tap before the loop is judged
set checks {
    reference {v(vrefo)-v(xdut.vmid)} -0.01 0.01
    output {v(out)-v(vrefo)} -0.05 0.05
}

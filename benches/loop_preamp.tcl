# Preamp differential or common-mode loop

# Take the loop from the command line, dm or cm
set mode [lindex $arguments 0]
if {$mode ni {dm cm}} {
    error "loop_preamp.tcl wants dm or cm, not '$mode'"
}

# Break both outputs between the second stage and its series resistor
set deck loop_preamp.sp
set loops [list $mode [list mode $mode probes [list \
    [list cells ota_fd xdut.xpre.xota [device_on ota_fd rppd {OP OUTP} 1] OUTP driver] \
    [list cells ota_fd xdut.xpre.xota [device_on ota_fd rppd {ON OUTN} 1] OUTN driver]]]]
set points {rest {}}

# Hold the outputs on VCMI before the loop is judged
set checks {
    output_cm {(v(xdut.xp)+v(xdut.xn))/2-v(xdut.vcmi)} -0.05 0.05
    output_dm {v(xdut.xp)-v(xdut.xn)} -0.05 0.05
}

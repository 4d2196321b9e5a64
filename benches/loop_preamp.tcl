# Preamp differential loop

# Break both outputs between the second stage and its series resistor
set deck loop_preamp.sp
set loops {
    differential {mode dm probes {
        {cells ota_fd xdut.xpre.xota XR5 OUTP driver}
        {cells ota_fd xdut.xpre.xota XR6 OUTN driver}
    }}
}
set points {rest {}}

# Hold the outputs on VCMI before the loop is judged
set checks {
    output_cm {(v(xdut.xp)+v(xdut.xn))/2-v(xdut.vcmi)} -0.05 0.05
    output_dm {v(xdut.xp)-v(xdut.xn)} -0.05 0.05
}

# Lowpass amplifier loop

# Break the loop at the inverting input gate of the amplifier
set deck loop_lowpass.sp
set loops {
    lowpass {mode single probes {{spice/lowpass.spice lowpass xlpf XOTA NM load}}}
}
set points {rest {sx 0 sy 0}}

# Hold the output on VREFO before the loop is judged
set checks {
    output {v(out)-v(vrefo)} -0.05 0.05
}

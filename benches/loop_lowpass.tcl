# Lowpass amplifier loop

# Break each path's loop at the inverting input gate of its amplifier
# The probe sits in the shared lowpass subckt, so both paths are injected
# together. The other path reaches the judged one only through VREFO, which
# the follower holds.
set deck loop_lowpass.sp
set loops {
    lowpass {mode single probes {{spice/lowpass.spice lowpass xlpf XOTA NM load}}}
    lowpass_q {mode single probes {{spice/lowpass.spice lowpass xlpfq XOTA NM load}}}
}
set points {rest {sx 0 sy 0}}

# Hold both outputs on VREFO before the loops are judged
set checks {
    output {v(out)-v(vrefo)} -0.05 0.05
    output_q {v(outq)-v(vrefo)} -0.05 0.05
}

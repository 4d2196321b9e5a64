# Preamp common-mode loop

# Break both outputs between the second stage and its series resistor
set deck loop_preamp.sp
set loops {
    common {mode cm probes {
        {cells ota_fd xdut.xpre.xota XR5 OUTP driver}
        {cells ota_fd xdut.xpre.xota XR6 OUTN driver}
    }}
}
set points {rest {}}

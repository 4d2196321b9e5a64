# Loop test description, one follower split at its inverting pin
set deck loop_follower.sp
set loops {
    main {mode single probes {{cells followers xw xb out1 load inn}}}
}
set points {rest {}}
set checks {
    twin {v(out2)} 4.9 5.0
}

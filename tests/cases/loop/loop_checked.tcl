# Loop test description with an operating point window that the circuit misses
set deck loop_test.sp
set loops {
    main {mode single probes {{cells amp xa ro out driver}}}
}
set points {rest {}}
set checks {
    output {v(out)} 1 2
}

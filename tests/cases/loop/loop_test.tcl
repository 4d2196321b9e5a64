# Loop test description
set deck loop_test.sp
set loops {
    main {mode single probes {{cells amp xa ro out driver}}}
}
set points {rest {}}

# Loop test description, fully differential
set deck loop_pair.sp
set loops {
    differential {mode dm probes {{cells famp xf rop op driver} {cells famp xf ron on driver}}}
}
set points {rest {}}

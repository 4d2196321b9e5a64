# Loop test description, common mode of a pair with no common-mode gain
set deck loop_pair.sp
set loops {
    differential {mode dm probes {{cells famp xf rop op driver} {cells famp xf ron on driver}}}
    common {mode cm probes {{cells famp xf rop op driver} {cells famp xf ron on driver}}}
}
set points {rest {}}

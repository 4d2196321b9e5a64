preamp loops in the channel
.include ../spice/lahar.spice
.include ../spice/preamp.spice
.include ../spice/lowpass.spice

* supply and bias current
vdd vdd 0 {vdd}
.include sources.sp

* balanced bridge, rbridge per side about vdd/2
vexc exc 0 {vdd/2}
rbp exc inp {rbridge}
rbn exc inn {rbridge}

* both carriers at rest, 1k each side
rrefp refcm refp {rcarrier}
rrefn refcm refn {rcarrier}
rrefqp refcm refqp {rcarrier}
rrefqn refcm refqn {rcarrier}

xdut vdd 0 inp inn refp refn refqp refqn refcm ibias out outq vrefo en enq lahar
cload out 0 {cload}
cloadq outq 0 {cload}
.end

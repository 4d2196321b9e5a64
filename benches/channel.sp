channel at one corner
.include ../spice/lahar.spice
.include ../spice/preamp.spice
.include ../spice/lowpass.spice
.include rig.sp

* supply ramped from zero, so every loop starts up
vdd vdd 0 pwl(0 0 50u {vdd})

.control
set num_threads=1
set wr_singlescale
option interp=0

* run in phase, positive
tran 1u 8m 0 1u
let output = v(out) - v(vrefo)
let supply = -i(vdd)
wrdata channel_plus.txt output supply

* run in phase, negative
alterparam drive=-1
reset
tran 1u 8m 0 1u
let output = v(out) - v(vrefo)
let supply = -i(vdd)
wrdata channel_minus.txt output supply

* run in quadrature
alterparam drive=1
alterparam phase=90
reset
tran 1u 8m 0 1u
let output = v(out) - v(vrefo)
let supply = -i(vdd)
wrdata channel_quadrature.txt output supply
.endc
.end

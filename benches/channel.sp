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
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
let supply = -i(vdd)
let bias = i(v.xdut.vmbias)
let follower = i(v.xdut.vmbuf)
let preamp = i(v.xdut.vmpre)
let multiplier = i(v.xdut.vmmul)
let multiplier_q = i(v.xdut.vmmulq)
let lowpass = i(v.xdut.vmlpf)
let lowpass_q = i(v.xdut.vmlpfq)
let ibias = i(vibias)
wrdata channel_plus.txt output output_q supply bias follower preamp multiplier multiplier_q lowpass lowpass_q ibias

* run in phase, negative
alterparam drive=-1
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
wrdata channel_minus.txt output output_q

* run in quadrature
alterparam drive=1
alterparam phase=$&lead
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
wrdata channel_quadrature.txt output output_q

* run in quadrature, negative
alterparam drive=-1
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
wrdata channel_quadrature_minus.txt output output_q

* run in phase with the bridge excitation up before the supply
alterparam drive=1
alterparam phase=0
alterparam excitation_first=1
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
wrdata channel_first.txt output output_q

* run in phase with the quadrature pins open, both signs
alterparam excitation_first=0
alterparam rcarrierq=1e12
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
wrdata channel_open_plus.txt output
alterparam drive=-1
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
wrdata channel_open_minus.txt output
.endc
.end

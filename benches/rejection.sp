rejection of a 30 kHz input
.include ../spice/lahar.spice
.include ../spice/preamp.spice
.include ../spice/lowpass.spice
.include rig.sp

* supply and bias current, settled from the operating point
vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
option interp=0

* run with no input
alterparam drive=0
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata rejection_zero.txt v(out)-v(vrefo) v(outq)-v(vrefo)

* run 10 kHz in phase
alterparam drive=1
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata rejection_inphase.txt v(out)-v(vrefo) v(outq)-v(vrefo)

* run 10 kHz in quadrature
alterparam phase=$&lead
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata rejection_quadrature.txt v(out)-v(vrefo) v(outq)-v(vrefo)

* run 30 kHz at 0 degrees
alterparam fin=30k
alterparam phase=0
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata rejection_at0.txt v(out)-v(vrefo) v(outq)-v(vrefo)

* run 30 kHz at 90 degrees
alterparam phase=$&lead
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata rejection_at90.txt v(out)-v(vrefo) v(outq)-v(vrefo)
.endc
.end

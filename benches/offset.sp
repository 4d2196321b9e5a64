output offset referred to the bridge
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
wrdata offset_zero.txt v(out)-v(vrefo) v(outq)-v(vrefo)

* run on the diagonal for both gains of this sample
alterparam drive=1
alterparam phase=$&diagonal
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata offset_diagonal.txt v(out)-v(vrefo) v(outq)-v(vrefo)
.endc
.end

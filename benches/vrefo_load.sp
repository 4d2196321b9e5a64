VREFO under the user load at full scale
.include ../spice/lahar.spice
.include ../spice/preamp.spice
.include ../spice/lowpass.spice
.include rig.sp

* supply and bias current, settled from the operating point
vdd vdd 0 {vdd}

* user load, 1 TOhm stands for none like rshunt
.param rvrefo=1e12
rvrefo vrefo 0 {rvrefo}

.control
set num_threads=1
set wr_singlescale
option interp=0

* run in phase without the load
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata vrefo_free.txt v(vrefo)

* run in phase with 100 kOhm
alterparam rvrefo=100k
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
wrdata vrefo_loaded.txt v(vrefo)
.endc
.end

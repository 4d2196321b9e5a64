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
tran 1u 8m 0 1u
wrdata offset_zero.txt v(out)-v(vrefo)

* run in phase for this sample's gain
alterparam drive=1
reset
tran 1u 8m 0 1u
wrdata offset_plus.txt v(out)-v(vrefo)
.endc
.end

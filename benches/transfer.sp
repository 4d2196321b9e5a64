channel transfer over the in-phase amplitude
.include ../spice/lahar.spice
.include ../spice/preamp.spice
.include ../spice/lowpass.spice
.include rig.sp

* supply ramped from zero, and the count of drive levels from -1 to +1
vdd vdd 0 pwl(0 0 50u {vdd})
.param levels=5
.csparam levels={levels}

.control
set num_threads=1
set wr_singlescale
option interp=0

* run each drive level
let index = 0
while index < levels
  let level = 2 * index / (levels - 1) - 1
  alterparam drive = $&level
  reset
  tran $&tstep $&tstop 0 $&tstep
  rusage trantime
  let output = v(out) - v(vrefo)
  set name = transfer_{$&index}.txt
  wrdata $name output
  let index = index + 1
end
.endc
.end

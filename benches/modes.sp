power-down and quadrature-off modes
.include ../spice/lahar.spice
.include ../spice/preamp.spice
.include ../spice/lowpass.spice
.include rig.sp

* supply ramped from zero
vdd vdd 0 pwl(0 0 50u {vdd})

* run lengths: off, wake, steady and ENQ toggle
.param off_stop=1m wake_stop=5m toggle_stop=12m
.csparam off_stop={off_stop} wake_stop={wake_stop} toggle_stop={toggle_stop}

.control
set num_threads=1
set wr_singlescale
option interp=0

* channel off until EN rises, with the bridge in phase
alterparam en_level=0
alterparam en_rise=$&wake_at
reset
tran $&tstep $&wake_stop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
let supply = -i(vdd)
let ibias = i(vibias)
let inp = i(vpinp)
let inn = i(vpinn)
let refp = i(vrefp)
let refn = i(vrefn)
let refqp = i(vrefqp)
let refqn = i(vrefqn)
wrdata modes_wake.txt output output_q v(vrefo) supply ibias inp inn refp refn refqp refqn

* channel off with ENQ low, and with ENQ open
alterparam en_rise=1
alterparam enq_level=0
reset
tran $&tstep $&off_stop 0 $&tstep
rusage trantime
let supply = -i(vdd)
let ibias = i(vibias)
let inp = i(vpinp)
let inn = i(vpinn)
let refp = i(vrefp)
let refn = i(vrefn)
let refqp = i(vrefqp)
let refqn = i(vrefqn)
wrdata modes_off_low.txt supply ibias inp inn refp refn refqp refqn
alterparam enq_level=1
alterparam rmodeq=1e12
reset
tran $&tstep $&off_stop 0 $&tstep
rusage trantime
let supply = -i(vdd)
let ibias = i(vibias)
let inp = i(vpinp)
let inn = i(vpinn)
let refp = i(vrefp)
let refn = i(vrefn)
let refqp = i(vrefqp)
let refqn = i(vrefqn)
wrdata modes_off_open.txt supply ibias inp inn refp refn refqp refqn

* always on, in phase
alterparam en_level=1
alterparam en_rise=0
alterparam rmodeq=1k
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
let supply = -i(vdd)
wrdata modes_on.txt output output_q supply

* quadrature path off, REFQ open, then tied to VSS and to VDD
alterparam enq_level=0
alterparam rcarrierq=1e12
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
let supply = -i(vdd)
wrdata modes_q_open.txt output output_q supply
alterparam rtieq=1k
alterparam refq_tie=0
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
let supply = -i(vdd)
wrdata modes_q_vss.txt output output_q supply
alterparam refq_tie=1
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
let supply = -i(vdd)
wrdata modes_q_vdd.txt output output_q supply

* ENQ toggled in phase and far from it
alterparam enq_level=1
alterparam rcarrierq=1k
alterparam rtieq=1e12
alterparam refq_tie=0
alterparam enq_fall=$&fall_at
alterparam enq_rise=$&rise_at
reset
tran $&tstep $&toggle_stop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
wrdata modes_toggle.txt output output_q v(vrefo)
alterparam phase=$&far
reset
tran $&tstep $&toggle_stop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
wrdata modes_toggle_far.txt output output_q v(vrefo)

* always on, far from phase
alterparam enq_fall=1
alterparam enq_rise=2
reset
tran $&tstep $&tstop 0 $&tstep
rusage trantime
let output = v(out) - v(vrefo)
let output_q = v(outq) - v(vrefo)
wrdata modes_on_far.txt output output_q
.endc
.end

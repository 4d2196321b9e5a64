preamp gain, offset and noise in the channel
.include ../spice/lahar.spice
.include ../spice/preamp.spice
.include ../spice/lowpass.spice

* supply and bias current
vdd vdd 0 {vdd}
.include sources.sp
.csparam fin={fin}

* noiseless bridge halves of rbridge about vdd/2 plus cm_shift, driven by one source
vin sig 0 dc 0 ac 1
vcm cm 0 {vdd/2 + cm_shift}
ebp bps 0 vol='v(cm) + 0.5*v(sig)'
ebn bns 0 vol='v(cm) - 0.5*v(sig)'
rbp bps inp {rbridge} noisy=0
rbn bns inn {rbridge} noisy=0

* in-phase carrier held at +400 mV differential, quadrature carrier at rest
vrefp refps refcm dc {vref}
vrefn refns refcm dc {-vref}
rrefp refps refp {rcarrier}
rrefn refns refn {rcarrier}
rrefqp refcm refqp {rcarrier}
rrefqn refcm refqn {rcarrier}

* channel, both multipliers loading the preamp as in use
xdut vdd 0 inp inn refp refn refqp refqn refcm ibias out outq vrefo en enq lahar
cload out 0 {cload}
cloadq outq 0 {cload}
cvrefo vrefo 0 {cload}

.control
set num_threads=1

* output offset at rest, XP less XN
op
let preamp_offset_mv = 1e3 * (v(xdut.xp) - v(xdut.xn))
print preamp_offset_mv

* gain at the carrier, XP less XN per volt of bridge
ac lin 1 $&fin $&fin
let preamp_re = real(v(xdut.xp) - v(xdut.xn))
let preamp_im = imag(v(xdut.xp) - v(xdut.xn))
print preamp_re preamp_im

* input noise density at the carrier, bridge excluded
* A single-point run leaves its spectrum as the current plot.
noise v(xdut.xp, xdut.xn) vin lin 1 $&fin $&fin
let preamp_nv = inoise_spectrum * 1e9
print preamp_nv
.endc
.end

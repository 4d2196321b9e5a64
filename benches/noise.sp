input noise with the reference at its peak
.include ../spice/lahar.spice
.include ../spice/preamp.spice
.include ../spice/lowpass.spice

* supply and bias current
vdd vdd 0 {vdd}
.include sources.sp

* noiseless bridge halves of rbridge about vdd/2, driven by one source
vin sig 0 dc 0 ac 1
ebp bps 0 vol='vdd/2 + 0.5*v(sig)'
ebn bns 0 vol='vdd/2 - 0.5*v(sig)'
rbp bps inp {rbridge} noisy=0
rbn bns inn {rbridge} noisy=0

* carriers held at +400 mV differential, the in-phase one unless swapped
.param carrier_i=1 carrier_q=0
vrefp refps refcm dc {carrier_i*vref}
vrefn refns refcm dc {-carrier_i*vref}
rrefp refps refp {rcarrier}
rrefn refns refn {rcarrier}
vrefqp refqps refcm dc {carrier_q*vref}
vrefqn refqns refcm dc {-carrier_q*vref}
rrefqp refqps refqp {rcarrier}
rrefqn refqns refqn {rcarrier}

xdut vdd 0 inp inn refp refn refqp refqn refcm ibias out outq vrefo en enq lahar
cload out 0 {cload}
cloadq outq 0 {cload}

.control
set num_threads=1
noise v(out,vrefo) vin lin 1 10k 10k
let input_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
print input_nv output_nv

* quadrature path, its carrier at the peak and the other at rest
alterparam carrier_i=0
alterparam carrier_q=1
reset
noise v(outq,vrefo) vin lin 1 10k 10k
let input_q_nv = inoise_spectrum * 1e9
print input_q_nv

* A single-point run leaves its spectrum as the current plot, and a sweep
* leaves its integrated noise after the spectrum.

* density from 1 kHz to 100 kHz, for the datasheet
alterparam carrier_i=1
alterparam carrier_q=0
reset
noise v(out,vrefo) vin dec 20 1k 100k
setplot previous
let density_nv = inoise_spectrum * 1e9
set wr_singlescale
wrdata noise_density.txt density_nv

* output density of each path with both carriers at rest, for the model
alterparam carrier_i=0
reset
noise v(out,vrefo) vin dec 10 1 10k
setplot previous
wrdata noise_rest.txt onoise_spectrum
reset
noise v(outq,vrefo) vin dec 10 1 10k
setplot previous
wrdata noise_rest_q.txt onoise_spectrum
.endc
.end

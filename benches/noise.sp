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

* reference held at +400 mV differential
vrefp refps refcm dc {vref}
vrefn refns refcm dc {-vref}
rrefp refps refp 1k
rrefn refns refn 1k

xdut vdd 0 inp inn refp refn refcm ibias out vrefo lahar
cload out 0 {cload}

.control
set num_threads=1
noise v(out,vrefo) vin lin 1 10k 10k
setplot noise1
let input_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
print input_nv output_nv

* density from 1 kHz to 100 kHz, for the datasheet
noise v(out,vrefo) vin dec 20 1k 100k
setplot noise2
let density_nv = inoise_spectrum * 1e9
set wr_singlescale
wrdata noise_density.txt density_nv
.endc
.end

lowpass gain and pole
.include ../spice/lowpass.spice
.include sources.sp

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ibias ibpre ibmul iblpf ibref ibmulq iblpfq vcmi vda refcm vmid bias
xbuf vdd 0 vmid vrefo vrefo ibref follower
rpre vdd ibpre 100k
rmulq vdd ibmulq 100k
rlpfq vdd iblpfq 100k

* multiplier as the source, X driven about VCMI, Y held at its peak
vx sx 0 dc 0 ac 1
exp xps vcmi sx 0 0.5
exn xns vcmi sx 0 -0.5
vyp yps refcm dc {vref}
vyn yns refcm dc {-vref}
rxp xps xp 100
rxn xns xn 100
ryp yps yp 1k
ryn yns yn 1k
xmul vdd 0 xp xn yp yn op on vda ibmul multiplier

* lowpass and its converter loads
xdut vdd 0 op on out vrefo iblpf lowpass
cload out 0 {cload}
cvrefo vrefo 0 {cload}

.control
set num_threads=1
set wr_singlescale

* output reference at rest
op
let vrefo_v = v(vrefo)
print vrefo_v

* transfer from the lowpass inputs to OUT less VREFO
ac dec 40 10 100k
let ratio = (v(out) - v(vrefo)) / (v(op) - v(on))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata lowpass_ac.txt ratio_re ratio_im
.endc
.end

lowpass gain, pole and offset of both paths
.include ../spice/lowpass.spice
.include sources.sp

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ibias ibpre ibmul iblpf ibref ibmulq iblpfq vcmi vda refcm vmid en enq off offq onq bias
xbuf vdd 0 vmid vrefo vrefo ibref off follower
rpre vdd ibpre 100k

* multipliers as the sources, X driven about VCMI, Y held at its peak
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
xmulq vdd 0 xp xn yp yn oqp oqn vda ibmulq multiplier

* lowpass filters and their converter loads
xdut vdd 0 op on out vrefo iblpf off lowpass
xdutq vdd 0 oqp oqn outq vrefo iblpfq offq lowpass
cload out 0 {cload}
cloadq outq 0 {cload}
cvrefo vrefo 0 {cload}

.control
set num_threads=1
set wr_singlescale

* output reference, and each path's input and output at rest
op
let vrefo_v = v(vrefo)
let rest_in_mv = 1e3 * (v(op) - v(on))
let rest_out_mv = 1e3 * (v(out) - v(vrefo))
let rest_in_q_mv = 1e3 * (v(oqp) - v(oqn))
let rest_out_q_mv = 1e3 * (v(outq) - v(vrefo))
print vrefo_v rest_in_mv rest_out_mv rest_in_q_mv rest_out_q_mv

* transfer from each lowpass's inputs to its output less VREFO
ac dec 40 10 100k
let ratio = (v(out) - v(vrefo)) / (v(op) - v(on))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata lowpass_ac.txt ratio_re ratio_im
let ratio_q = (v(outq) - v(vrefo)) / (v(oqp) - v(oqn))
let ratio_q_re = real(ratio_q)
let ratio_q_im = imag(ratio_q)
wrdata lowpass_q_ac.txt ratio_q_re ratio_q_im
.endc
.end

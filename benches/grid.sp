multiplier dc grids of both paths, for the model
.include ../spice/lowpass.spice
.include sources.sp

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ibias ibpre ibmul iblpf ibref ibmulq iblpfq vcmi vda refcm vmid en enq off offq onq bias
xbuf vdd 0 vmid vrefo vrefo ibref off follower
rpre vdd ibpre 100k

* ports about VCMI and REFCM, 100 Ohm sources, one Y for both multipliers
vx sx 0 dc 0
vy sy 0 dc 0
exp xps vcmi sx 0 0.5
exn xns vcmi sx 0 -0.5
eyp yps refcm sy 0 0.5
eyn yns refcm sy 0 -0.5
rxp xps xp 100
rxn xns xn 100
ryp yps yp 100
ryn yns yn 100

* each multiplier loaded by its lowpass
xmul vdd 0 xp xn yp yn op on vda ibmul multiplier
xmulq vdd 0 xp xn yp yn oqp oqn vda ibmulq multiplier
xlpf vdd 0 op on out vrefo iblpf off lowpass
xlpfq vdd 0 oqp oqn outq vrefo iblpfq offq lowpass
cload out 0 {cload}
cloadq outq 0 {cload}
cvrefo vrefo 0 {cload}

.control
set num_threads=1
set wr_singlescale
dc vx -0.4 0.4 0.05 vy -0.4 0.4 0.05
wrdata grid.txt v(sx) v(sy) v(op)-v(on) v(oqp)-v(oqn)
.endc
.end

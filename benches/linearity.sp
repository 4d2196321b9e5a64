multiplier dc grid
.include ../spice/lowpass.spice

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 10u
ribias vdd ibias 10meg
xbias vdd 0 ibias ibpre ibmul iblpf vcmi vda refcm vrefo bias
rpre vdd ibpre 100k

* ports about VCMI and REFCM, 100 Ohm sources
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

* multiplier loaded by the lowpass
xdut vdd 0 xp xn yp yn op on vda ibmul multiplier
xlpf vdd 0 op on out vrefo iblpf lowpass
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
dc vx -0.4 0.4 0.05 vy -0.4 0.4 0.05
wrdata linearity_grid.txt v(sx) v(sy) v(op)-v(on)
.endc
.end

lowpass amplifier loop
.include ../spice/lowpass.spice
.param sx=0 sy=0

* supply and bias
vdd vdd 0 {vdd}
.include sources.sp
xbias vdd 0 ibias ibpre ibmul iblpf ibref ibmulq iblpfq vcmi vda refcm vmid en enq off offq onq bias
xbuf vdd 0 vmid vrefo vrefo ibref off follower
rpre vdd ibpre 100k

* multiplier at rest as the source, ports held by 100 Ohm sources
exp xps vcmi vol='sx/2'
exn xns vcmi vol='-sx/2'
eyp yps refcm vol='sy/2'
eyn yns refcm vol='-sy/2'
rxp xps xp 100
rxn xns xn 100
ryp yps yp 100
ryn yns yn 100

* both paths, each multiplier loaded by its lowpass
xdut vdd 0 xp xn yp yn op on vda ibmul multiplier
xlpf vdd 0 op on out vrefo iblpf off lowpass
cload out 0 {cload}
xdutq vdd 0 xp xn yp yn oqp oqn vda ibmulq multiplier
xlpfq vdd 0 oqp oqn outq vrefo iblpfq offq lowpass
cloadq outq 0 {cload}
.end

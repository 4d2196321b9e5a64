multiplier beta gradient
* Run by make gradient at tt. Each case moves beta by a 1 % step between two
* pairs of the square-rooting cells A, B (core 1) and C, D (core 2), and
* prints what the step adds to OP less ON at V12 = 0 and at the grid corners.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option seed=1 reltol=1e-4 method=gear rshunt=1e12
.param vdd=3.3
.include ../build/spice/bias.spice
.include ../build/spice/follower.spice
.include ../build/spice/ota_se.spice
.include ../build/spice/multiplier.spice
.include ../spice/lowpass.spice
.include sources.sp

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ibias ibpre ibmul iblpf ibref ibmulq iblpfq vcmi vda refcm vmid en enq off offq onq bias
xbuf vdd 0 vmid vrefo vrefo ibref off follower
rpre vdd ibpre 100k
rmulq vdd ibmulq 100k
rlpfq vdd iblpfq 100k

* ports about VCMI and REFCM
vx sx 0 dc 0
vy sy 0 dc 0
exp xp vcmi sx 0 0.5
exn xn vcmi sx 0 -0.5
eyp yp refcm sy 0 0.5
eyn yn refcm sy 0 -0.5

* multiplier loaded by the lowpass
xdut vdd 0 xp xn yp yn op on vda ibmul multiplier
xlpf vdd 0 op on out vrefo iblpf off lowpass

.control
set num_threads=1

* grid without a gradient
dc vx -0.4 0.4 0.4 vy -0.4 0.4 0.4
let base = v(op) - v(on)
let width = @n.xdut.xm3.nsg13_hv_pmos[w]
let up = width * 1.01
let down = width * 0.99

* A and C against B and D
reset
alter @n.xdut.xm3.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm4.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm5.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm13.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm14.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm15.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm6.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm7.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm8.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm16.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm17.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm18.nsg13_hv_pmos[w] = dc1.down
dc vx -0.4 0.4 0.4 vy -0.4 0.4 0.4
let added = v(op) - v(on) - dc1.base
let offset = (added[1] + added[7]) / 2
let feedthrough = (added[7] - added[1]) / 2
echo "A and C against B and D"
print offset feedthrough added[0] added[2] added[6] added[8]

* B and C against A and D
reset
alter @n.xdut.xm6.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm7.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm8.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm13.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm14.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm15.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm3.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm4.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm5.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm16.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm17.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm18.nsg13_hv_pmos[w] = dc1.down
dc vx -0.4 0.4 0.4 vy -0.4 0.4 0.4
let added = v(op) - v(on) - dc1.base
let offset = (added[1] + added[7]) / 2
let feedthrough = (added[7] - added[1]) / 2
echo "B and C against A and D"
print offset feedthrough added[0] added[2] added[6] added[8]

* A and B against C and D
reset
alter @n.xdut.xm3.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm4.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm5.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm6.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm7.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm8.nsg13_hv_pmos[w] = dc1.up
alter @n.xdut.xm13.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm14.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm15.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm16.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm17.nsg13_hv_pmos[w] = dc1.down
alter @n.xdut.xm18.nsg13_hv_pmos[w] = dc1.down
dc vx -0.4 0.4 0.4 vy -0.4 0.4 0.4
let added = v(op) - v(on) - dc1.base
let offset = (added[1] + added[7]) / 2
let feedthrough = (added[7] - added[1]) / 2
echo "A and B against C and D"
print offset feedthrough added[0] added[2] added[6] added[8]
.endc
.end

* channel testbench rig

.include sources.sp

* bridge excitation, held to the supply while it ramps unless excitation_first=1
.param excitation_first=0
bexp exp 0 v=({vdd/2+cm_shift} + {vexc}*sin(2*pi*{fin}*time + {phase}*pi/180))*min(1, {excitation_first} + max(v(vdd), 0)/{vdd})
bexn exn 0 v=({vdd/2+cm_shift} - {vexc}*sin(2*pi*{fin}*time + {phase}*pi/180))*min(1, {excitation_first} + max(v(vdd), 0)/{vdd})

* bridge, arms of 2 rbridge imbalanced by drive*amp/(2 vexc)
rexp exp exps 10
rexn exn exns 10
rbpa exps inp {2*rbridge*(1-drive*amp/(2*vexc))}
rbpb inp exns {2*rbridge*(1+drive*amp/(2*vexc))}
rbna exps inn {2*rbridge*(1+drive*amp/(2*vexc))}
rbnb inn exns {2*rbridge*(1-drive*amp/(2*vexc))}

* meters of the current that the channel draws from the bridge
vpinp inp pinp 0
vpinn inn pinn 0

* in-phase carrier, vref peak each side floating on REFCM
vrefp refps refcm sin(0 {vref} {fref})
vrefn refns refcm sin(0 {-vref} {fref})
rrefp refps refp {rcarrier}
rrefn refns refn {rcarrier}

* quadrature carrier, leading by lead degrees
vrefqp refqps refcm sin(0 {vref} {fref} 0 0 {lead})
vrefqn refqns refcm sin(0 {-vref} {fref} 0 0 {lead})
rrefqp refqps refqp {rcarrierq}
rrefqn refqns refqn {rcarrierq}

* quadrature pins tied to VSS (refq_tie=0) or VDD (1) through rtieq, 1e12 leaving them free
.param refq_tie=0 rtieq=1e12
btieq tieq 0 v={refq_tie}*v(vdd)
rtieqp refqp tieq {rtieq}
rtieqn refqn tieq {rtieq}

* channel and its converter loads
xdut vdd 0 pinp pinn refp refn refqp refqn refcm ibias out outq vrefo en enq lahar
cload out 0 {cload}
cloadq outq 0 {cload}
cvrefo vrefo 0 {cload}

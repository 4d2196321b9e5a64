* channel testbench rig

.include sources.sp

* bridge, arms of 2 rbridge imbalanced by drive*amp/(2 vexc) about vdd/2 plus cm_shift
vexp exp 0 dc {vdd/2+cm_shift} sin({vdd/2+cm_shift} {vexc} {fin} 0 0 {phase})
vexn exn 0 dc {vdd/2+cm_shift} sin({vdd/2+cm_shift} {-vexc} {fin} 0 0 {phase})
rexp exp exps 10
rexn exn exns 10
rbpa exps inp {2*rbridge*(1-drive*amp/(2*vexc))}
rbpb inp exns {2*rbridge*(1+drive*amp/(2*vexc))}
rbna exps inn {2*rbridge*(1+drive*amp/(2*vexc))}
rbnb inn exns {2*rbridge*(1-drive*amp/(2*vexc))}

* reference, vref peak each side floating on REFCM, 1k each
vrefp refps refcm sin(0 {vref} {fref})
vrefn refns refcm sin(0 {-vref} {fref})
rrefp refps refp 1k
rrefn refns refn 1k

* channel and its converter loads
xdut vdd 0 inp inn refp refn refcm ibias out vrefo lahar
cload out 0 {cload}
cvrefo vrefo 0 {cload}

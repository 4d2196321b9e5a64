* bench sources

* stimulus constants
.param vexc=0.5 amp=0.02 drive=1 phase=0 fin=10k fref=10k vref=0.2

* bias current from a V/R generator
* The sensor chip makes IBIAS as a reference over rppd of the same film as the
* levels, so IBIAS*R_rppd holds over the film corner. The reference follows
* the supply while it ramps.
.param vbg=1.3 ibias_scale=1
bgen gen 0 v={vbg}*min(1, max(v(vdd), 0)/{vdd})
xrgen gen gens 0 rppd w=0.5e-6 l=252.6e-6 m=1 b=0
vgens gens 0 0
fibias vdd ibias_sense vgens {ibias_scale}
vibias ibias_sense ibias 0
ribias vdd ibias 10meg

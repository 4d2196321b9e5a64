* bench sources

* stimulus constants
.param vexc=0.5 amp=0.02 drive=1 phase=0 fin=10k fref=10k vref=0.2 lead=90 diagonal=45
.csparam lead={lead} diagonal={diagonal}

* transient step and length, 50 points a carrier cycle over 80 cycles
.param tstep=2u tstop=8m
.csparam tstep={tstep} tstop={tstop}

* source resistance of each carrier pin, 1e12 leaves the quadrature pins open
.param rcarrier=1k rcarrierq=1k

* bridge source resistance per side, 500 Ohm for 1k arms
.param rbridge=500

* shift of the bridge common mode from vdd/2, for the input range sweep
.param cm_shift=0

* converter load on OUT and VREFO
.param cload=2p

* bias current from a V/R generator
* The sensor chip makes IBIAS as a reference over rppd of the same film as the
* levels, so IBIAS*R_rppd holds over the film corner. The reference follows
* the supply while it ramps.
* With ibias_fixed=1 the pin takes a fixed ibias_nominal instead, for a user
* without such a generator.
.param vbg=1.3 ibias_nominal=10u ibias_scale=1 ibias_fixed=0
bgen gen 0 v={vbg}*min(1, max(v(vdd), 0)/{vdd})
xrgen gen gens 0 rppd w=0.5e-6 l=252.6e-6 m=1 b=0
vgens gens 0 0
bibias vdd ibias_sense i={ibias_scale}*({ibias_fixed}*{ibias_nominal}*min(1, max(v(vdd), 0)/{vdd}) + (1-{ibias_fixed})*i(vgens))
vibias ibias_sense ibias 0
ribias vdd ibias 10meg

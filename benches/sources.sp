* bench sources

* stimulus constants
.param vexc=0.5 amp=0.02 drive=1 phase=0 fin=10k fref=10k vref=0.2 lead=90 diagonal=45 far=-135
.csparam lead={lead} diagonal={diagonal} far={far}

* mode edges: EN rises at wake_at, ENQ falls at fall_at and rises at rise_at
.param wake_at=1m fall_at=4m rise_at=8m
.csparam wake_at={wake_at} fall_at={fall_at} rise_at={rise_at}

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

* mode pins, each through 1 kOhm, rmodeq=1e12 leaving ENQ open
* EN sits at en_level until en_rise, and ENQ falls at enq_fall and rises at
* enq_rise, each with a 100 ns edge as from a logic output, so the defaults
* hold both high. Each level follows VDD, and the edges are pwl corners so
* that the steps meet them.
.param en_level=1 en_rise=0 enq_level=1 enq_fall=1 enq_rise=2 rmode=1k rmodeq=1k
.param mode_edge=100n
ven enc 0 pwl(0 {en_level} {en_rise + 1n} {en_level} {en_rise + mode_edge} 1)
ben ens 0 v=v(vdd)*v(enc)
ren ens en {rmode}
venq enqc 0 pwl(0 {enq_level} {enq_fall} {enq_level} {enq_fall + mode_edge} 0 {enq_rise} 0 {enq_rise + mode_edge} {enq_level})
benq enqs 0 v=v(vdd)*v(enqc)
renq enqs enq {rmodeq}

* bias current from a V/R generator
* The sensor chip makes IBIAS as a reference over rppd of the same film as the
* levels, so IBIAS*R_rppd holds over the film corner. The reference follows
* the supply while it ramps.
* With ibias_fixed=1 the pin takes a fixed ibias_nominal instead, for a user
* without such a generator. The generator is in the channel's power-down
* domain, so EN gates its current and its 10 MOhm.
.param vbg=1.3 ibias_nominal=10u ibias_scale=1 ibias_fixed=0
bgen gen 0 v={vbg}*min(1, max(v(vdd), 0)/{vdd})
xrgen gen gens 0 rppd w=0.5e-6 l=252.6e-6 m=1 b=0
vgens gens 0 0
* EN gates the generator
bgate gate 0 v=v(enc)
bibias vdd ibias_sense i=v(gate)*{ibias_scale}*({ibias_fixed}*{ibias_nominal}*min(1, max(v(vdd), 0)/{vdd}) + (1-{ibias_fixed})*i(vgens))
vibias ibias_sense ibias 0
* output capacitance of the generator
* Without it the ideal source meets the pin switch on an EN edge, or a fixed
* current meets the input mirror before VDD, with nothing to charge, and the
* step falls to nothing.
cibias ibias_sense 0 1p
bsource gentop 0 v=v(vdd)*v(gate)
ribias gentop ibias_sense 10meg

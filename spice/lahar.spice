* lahar channel

.subckt lahar VDD VSS INP INN REFP REFN REFQP REFQN REFCM IBIAS OUT OUTQ VREFO EN ENQ

* supply meters, zero volts, one per block
* The channel bench reads each block's current through them.
vmbias VDD VDD_BIAS 0
vmbuf VDD VDD_BUF 0
vmpre VDD VDD_PRE 0
vmmul VDD VDD_MUL 0
vmmulq VDD VDD_MULQ 0
vmlpf VDD VDD_LPF 0
vmlpfq VDD VDD_LPFQ 0

* bias and levels
xbias VDD_BIAS VSS IBIAS IB_PRE IB_MUL IB_LPF IB_REF IB_MULQ IB_LPFQ VCMI VDA REFCM VMID EN ENQ OFF OFFQ ONQ bias

* output reference, unity follower from the filtered divider tap
xbuf VDD_BUF VSS VMID VREFO VREFO IB_REF OFF follower

* preamp, inverting, shared by both paths
xpre VDD_PRE VSS INP INN XP XN VCMI IB_PRE OFF preamp

* in-phase path
xmul VDD_MUL VSS XP XN REFP REFN OP ON VDA IB_MUL multiplier
xlpf VDD_LPF VSS OP ON OUT VREFO IB_LPF OFF lowpass

* quadrature path, the same cells on the quadrature carrier
xmulq VDD_MULQ VSS XP XN REFQP REFQN OQP OQN VDA IB_MULQ multiplier
xlpfq VDD_LPFQ VSS OQP OQN OUTQ VREFO IB_LPFQ OFFQ lowpass

* reference common mode, 500k rhigh from every carrier pin
xrrefp REFP REFCM VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrrefn REFN REFCM VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrrefqp REFQP RQP VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrrefqn REFQN RQN VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0
* quadrature carrier switches, open with the quadrature path off
* They keep REFQ pins tied to a rail from pulling REFCM. In series with 500k,
* a minimum switch is enough.
xmsqp RQP ONQ REFCM VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 $ kilohms in series with 500k
xmsqn RQN ONQ REFCM VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 $ same as xmsqp
* OUTQ parked on VREFO with the quadrature path off
* The switch gates ramp over some microseconds. The quadrature clamp pulls
* OUTQ through the 7.9 pF Miller capacitor, which with the 2 pF load then
* loads OUTQ, and the follower sources only some tens of microamperes, so a
* fast switch pulled VREFO down by 0.44 V.
xrpkn OFFQ PKN VSS rhigh w=0.5e-6 l=338e-6 m=1 b=0 $ 1 MOhm, 2 us with xcpkn
xcpkn PKN VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1 $ 2 pF
xrpkp ONQ PKP VSS rhigh w=0.5e-6 l=338e-6 m=1 b=0 $ same as xrpkn
xcpkp PKP VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1 $ same as xcpkn
xmpkn OUTQ PKN VREFO VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1 $ with xmpkp, parks OUTQ within 0.3 mV of VREFO
xmpkp OUTQ PKP VREFO VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1 $ twice the NMOS width for its lower mobility
* outputs held at VSS with the channel off
xmoff OUT OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 $ holds an unbiased node, minimum load on OUT
xmoffq OUTQ OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 $ same as xmoff
xmoffr VREFO OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 $ same as xmoff

.ends lahar

* lahar channel

.subckt lahar VDD VSS INP INN REFP REFN REFQP REFQN REFCM IBIAS OUT OUTQ VREFO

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
xbias VDD_BIAS VSS IBIAS IB_PRE IB_MUL IB_LPF IB_REF IB_MULQ IB_LPFQ VCMI VDA REFCM VMID bias

* output reference, unity follower from the filtered divider tap
xbuf VDD_BUF VSS VMID VREFO VREFO IB_REF follower

* preamp, inverting, shared by both paths
xpre VDD_PRE VSS INP INN XP XN VCMI IB_PRE preamp

* in-phase path
xmul VDD_MUL VSS XP XN REFP REFN OP ON VDA IB_MUL multiplier
xlpf VDD_LPF VSS OP ON OUT VREFO IB_LPF lowpass

* quadrature path, the same cells on the quadrature carrier
xmulq VDD_MULQ VSS XP XN REFQP REFQN OQP OQN VDA IB_MULQ multiplier
xlpfq VDD_LPFQ VSS OQP OQN OUTQ VREFO IB_LPFQ lowpass

* reference common mode, 500k rhigh from every carrier pin
xrrefp REFP REFCM VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrrefn REFN REFCM VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrrefqp REFQP REFCM VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrrefqn REFQN REFCM VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0

.ends lahar

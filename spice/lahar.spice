* lahar channel

.subckt lahar VDD VSS INP INN REFP REFN REFCM IBIAS OUT VREFO

* bias and levels
xbias VDD VSS IBIAS IB_PRE IB_MUL IB_LPF IB_REF VCMI VDA REFCM VMID bias

* output reference, unity follower from the filtered divider tap
xbuf VDD VSS VMID VREFO VREFO IB_REF ota_se

* preamp, inverting
xpre VDD VSS INP INN XP XN VCMI IB_PRE preamp

* multiplier
xmul VDD VSS XP XN REFP REFN OP ON VDA IB_MUL multiplier

* lowpass to one output
xlpf VDD VSS OP ON OUT VREFO IB_LPF lowpass

* reference common mode, 500k rhigh each
xrrefp REFP REFCM VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrrefn REFN REFCM VSS rhigh w=0.5e-6 l=169e-6 m=1 b=0

.ends lahar

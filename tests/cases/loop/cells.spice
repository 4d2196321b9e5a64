* loop test amplifier
.subckt amp n out
e1 e 0 n 0 -1000
ro e out 1k
co out 0 10p
.ends

* fully differential version
.subckt famp ip in op on
ep ep 0 ip in -500
en en 0 ip in 500
rop ep op 1k
ron en on 1k
cop op 0 10p
con on 0 10p
.ends

* amplifier with its feedback network behind the inverting pin
.subckt opamp inp inn out
e1 e 0 inp n 1000
ro e out 1k
co out 0 10p
rf inn n 9k
rg n 0 1k
cn n 0 20p
.ends

* two unity followers that share one subckt
.subckt followers in1 out1 in2 out2
xb in1 out1 out1 opamp
xc in2 out2 out2 opamp
.ends

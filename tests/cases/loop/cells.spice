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

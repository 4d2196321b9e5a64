* lahar preamp

.subckt preamp VDD VSS INP INN OUTP OUTN VCM IB OFF

* amplifier, inverting through R1 and R2
xota VDD VSS SP SN OUTP OUTN VCM IB OFF ota_fd

* input resistors, 2 kOhm
xr1p INP SN VSS rppd w=4e-6 l=30.6e-6 m=1 b=0 $ wide, about 10 uA DC flows here so 1/f noise matters
xr1n INN SP VSS rppd w=4e-6 l=30.6e-6 m=1 b=0 $ same shape as xr1p for matching

* feedback resistors, 50 kOhm
xr2p SN OUTP VSS rppd w=2e-6 l=386.6e-6 m=1 b=0 $ narrower to keep the length down, noise divided by the gain
xr2n SP OUTN VSS rppd w=2e-6 l=386.6e-6 m=1 b=0 $ same shape as xr2p for matching

* lead capacitors across R2, 0.3 pF
* Their zero near 11 MHz cancels the pole that the 3.3 pF input pair makes with
* a 2.5 kOhm bridge source. Keep them small, because R2 with C puts a pole in the
* gain and its lag at 10 kHz leaks I into Q.
xcfp SN OUTP cap_cmim w=14e-6 l=14e-6 m=1 $ top plate on the summing node
xcfn SP OUTN cap_cmim w=14e-6 l=14e-6 m=1 $ same as xcfp

.ends preamp

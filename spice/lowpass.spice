* lowpass level
.subckt lowpass VDD VSS INP INN OUT VREF IB OFF

* amplifier
XOTA VDD VSS NP NM OUT IB OFF ota_se

* input resistors R3, 156k as 54.6k rhigh and 101.4k rppd (2u wide for matching)
* The split keeps the gain within 30 % when the two films move apart, and the
* rhigh share still takes out part of the mobility drift of the multiplier.
XR3NH INP R3N VSS rhigh w=2e-6 l=77.0e-6 m=1 b=0
XR3NP R3N NM VSS rppd w=2e-6 l=784.4e-6 m=1 b=0
XR3PH INN R3P VSS rhigh w=2e-6 l=77.0e-6 m=1 b=0
XR3PP R3P NP VSS rppd w=2e-6 l=784.4e-6 m=1 b=0

* feedback R4, 2M rppd as four 500k segments (rppd is limited to 1 mm)
XR4N1 OUT RN1 VSS rppd w=0.5e-6 l=984.4e-6 m=1 b=0
XR4N2 RN1 RN2 VSS rppd w=0.5e-6 l=984.4e-6 m=1 b=0
XR4N3 RN2 RN3 VSS rppd w=0.5e-6 l=984.4e-6 m=1 b=0
XR4N4 RN3 NM VSS rppd w=0.5e-6 l=984.4e-6 m=1 b=0

* reference R4, same 2M as the feedback side
* Keep this leg equal to the feedback side, so OUT at zero input sits on VREF.
XR4P1 VREF RP1 VSS rppd w=0.5e-6 l=984.4e-6 m=1 b=0
XR4P2 RP1 RP2 VSS rppd w=0.5e-6 l=984.4e-6 m=1 b=0
XR4P3 RP2 RP3 VSS rppd w=0.5e-6 l=984.4e-6 m=1 b=0
XR4P4 RP3 NP VSS rppd w=0.5e-6 l=984.4e-6 m=1 b=0

* feedback C4, 80 pF as ten 8 pF cap_cmim (the kit's largest cell), bottom plate on OUT
XC4N0 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4N1 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4N2 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4N3 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4N4 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4N5 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4N6 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4N7 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4N8 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4N9 NM OUT cap_cmim w=72.6e-6 l=72.6e-6 m=1

* reference C4, bottom plate on VREF
XC4P0 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4P1 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4P2 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4P3 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4P4 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4P5 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4P6 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4P7 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4P8 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1
XC4P9 NP VREF cap_cmim w=72.6e-6 l=72.6e-6 m=1

.ends lowpass

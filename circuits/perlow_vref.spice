.subckt perlow_vref vin gnd pbias vref

* REFERENCE STACK
* vref = Vsg + 3 ibias R2, with 3 R2 / R = 2.7 setting the PTAT segment against the diode's slope
xpk1 vref pbias vin vin sg13_hv_pmos w=4u l=4u         ; three unit mirrors, 60 nA
xpk2 vref pbias vin vin sg13_hv_pmos w=4u l=4u
xpk3 vref pbias vin vin sg13_hv_pmos w=4u l=4u
xd vref nd nd vref sg13_hv_pmos w=0.5u l=4u            ; bulk tied to source in its own n-well; narrow for a -0.5 mV/K slope near 0.8 V

* R2, nine segments of R's unit (2.7 Mohm), interdigitated with R
xr1 nd r1 gnd rppd w=0.5u l=575u
xr2 r1 r2 gnd rppd w=0.5u l=575u
xr3 r2 r3 gnd rppd w=0.5u l=575u
xr4 r3 r4 gnd rppd w=0.5u l=575u
xr5 r4 r5 gnd rppd w=0.5u l=575u
xr6 r5 r6 gnd rppd w=0.5u l=575u
xr7 r6 r7 gnd rppd w=0.5u l=575u
xr8 r7 r8 gnd rppd w=0.5u l=575u
xr9 r8 gnd gnd rppd w=0.5u l=575u
.ends perlow_vref

.subckt perlow_iref vin gnd ref_en_hv ref_en_hvb pbias nbias

* BETA MULTIPLIER
* ibias = UT ln(8) / R, about 20 nA at 27 C; every device in weak inversion
xn1 nbias nbias gnd gnd sg13_hv_nmos w=4u l=4u         ; unit, centre of the 3x3 array
xn2a pbias nbias nsource gnd sg13_hv_nmos w=4u l=4u    ; K = 8 as separate units for matching
xn2b pbias nbias nsource gnd sg13_hv_nmos w=4u l=4u
xn2c pbias nbias nsource gnd sg13_hv_nmos w=4u l=4u
xn2d pbias nbias nsource gnd sg13_hv_nmos w=4u l=4u
xn2e pbias nbias nsource gnd sg13_hv_nmos w=4u l=4u
xn2f pbias nbias nsource gnd sg13_hv_nmos w=4u l=4u
xn2g pbias nbias nsource gnd sg13_hv_nmos w=4u l=4u
xn2h pbias nbias nsource gnd sg13_hv_nmos w=4u l=4u
xp1 pbias pbias vin vin sg13_hv_pmos w=4u l=4u         ; unit pMOS, the pbias reference
xp2 nbias pbias vin vin sg13_hv_pmos w=4u l=4u         ; 1:1 into the nMOS diode

* R, 3.0 Mohm rppd in ten segments of one width, interdigitated with the reference's R2
xr1 nsource r1 gnd rppd w=0.5u l=575u                  ; 260 ohm/sq, 1150 sq a segment
xr2 r1 r2 gnd rppd w=0.5u l=575u
xr3 r2 r3 gnd rppd w=0.5u l=575u
xr4 r3 r4 gnd rppd w=0.5u l=575u
xr5 r4 r5 gnd rppd w=0.5u l=575u
xr6 r5 r6 gnd rppd w=0.5u l=575u
xr7 r6 r7 gnd rppd w=0.5u l=575u
xr8 r7 r8 gnd rppd w=0.5u l=575u
xr9 r8 r9 gnd rppd w=0.5u l=575u
xr10 r9 gnd gnd rppd w=0.5u l=575u

* START-UP
* ref_en_hv rising couples kick high; the kick pulls pbias down until the nbias mirror drains it.
* It acts on edges only, so it draws nothing once the loop runs and nothing in power-down.
xcs ref_en_hv kick cap_cmim w=10u l=10u                ; about 150 fF, kick near 90% of the edge
xns pbias kick gnd gnd sg13_hv_nmos w=1u l=1u          ; start-up pull-down
xnk kick nbias gnd gnd sg13_hv_nmos w=4u l=4u m=2      ; 40 nA drains the kick once running
xnr kick ref_en_hvb gnd gnd sg13_hv_nmos w=1u l=1u     ; kick reset while disabled

* SUPPLY COUPLING
* pbias must follow a fast input edge, or every pMOS mirror carries a current spike and vref
* jumps by over 1%.
xcsupply vin pbias cap_cmim w=12u l=12u                 ; 216 fF

* POWER-DOWN
xpoff pbias ref_en_hv vin vin sg13_hv_pmos w=1u l=0.5u ; pMOS mirrors off
xnoff nbias ref_en_hvb gnd gnd sg13_hv_nmos w=1u l=0.5u ; nMOS mirrors off
.ends perlow_iref

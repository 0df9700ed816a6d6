.subckt perlow_pgood fb vref nbias pbias pass_en_hv bias_ok pgood_hv vin gnd

* TAIL
* Two parallel pairs of series units: the iref diode's W/L at four times its area, so the
* tail's own mirror error (which scales both thresholds) halves
xtail1 tail_mid1 nbias gnd gnd sg13_hv_nmos w=4u l=4u ; 20 nA in all
xtail2 tail nbias tail_mid1 gnd sg13_hv_nmos w=4u l=4u
xtail3 tail_mid2 nbias gnd gnd sg13_hv_nmos w=4u l=4u
xtail4 tail nbias tail_mid2 gnd sg13_hv_nmos w=4u l=4u

* INPUT PAIR
* Eight equal units a side, each its own instance, in one common-centroid row. A unity mirror
* forces equal side currents at the trip, so the pair adds no offset of its own beyond mismatch
* (about 1.2 mV at 8 um2 a unit); the thresholds come from the source resistors alone.
xinref1 mirror vref source_ref gnd sg13_hv_nmos w=2u l=4u
xinref2 mirror vref source_ref gnd sg13_hv_nmos w=2u l=4u
xinref3 mirror vref source_ref gnd sg13_hv_nmos w=2u l=4u
xinref4 mirror vref source_ref gnd sg13_hv_nmos w=2u l=4u
xinref5 mirror vref source_ref gnd sg13_hv_nmos w=2u l=4u
xinref6 mirror vref source_ref gnd sg13_hv_nmos w=2u l=4u
xinref7 mirror vref source_ref gnd sg13_hv_nmos w=2u l=4u
xinref8 mirror vref source_ref gnd sg13_hv_nmos w=2u l=4u
xinfb1 compare fb source_fb gnd sg13_hv_nmos w=2u l=4u
xinfb2 compare fb source_fb gnd sg13_hv_nmos w=2u l=4u
xinfb3 compare fb source_fb gnd sg13_hv_nmos w=2u l=4u
xinfb4 compare fb source_fb gnd sg13_hv_nmos w=2u l=4u
xinfb5 compare fb source_fb gnd sg13_hv_nmos w=2u l=4u
xinfb6 compare fb source_fb gnd sg13_hv_nmos w=2u l=4u
xinfb7 compare fb source_fb gnd sg13_hv_nmos w=2u l=4u
xinfb8 compare fb source_fb gnd sg13_hv_nmos w=2u l=4u

* THRESHOLD
* The vref side's source resistor sets the falling trip at fb = vref - itail/2 roff; the fb
* side's, in circuit while pgood_hv is low, lifts the rising trip by itail/2 rhys. itail copies
* ibias, and both resistors are cut from R's rppd segment, so the offsets hold their ratio to
* R over process; they still follow ibias's n UT (0.88 to 1.31 of typical, ss_cold to ff_hot).
* Whole segments where possible: 13 half segments stalled ngspice at the enable edge.
xroff1 source_ref roff1 gnd rppd w=0.5u l=575u ; 6.5 segments of R, 1.95 Mohm
xroff2 roff1 roff2 gnd rppd w=0.5u l=575u
xroff3 roff2 roff3 gnd rppd w=0.5u l=575u
xroff4 roff3 roff4 gnd rppd w=0.5u l=575u
xroff5 roff4 roff5 gnd rppd w=0.5u l=575u
xroff6 roff5 roff6 gnd rppd w=0.5u l=575u
xroff7 roff6 tail gnd rppd w=0.5u l=287.5u ; half segment
xrhys1 source_fb tail gnd rppd w=0.5u l=287.5u ; half segment, 0.15 Mohm

* HYSTERESIS
* Shorts rhys while pgood_hv is high: trips 2.4% (rising) and 3.1% (falling) under the
* regulated fb at tt, inside 1.12/1.184 = 94.6% and 99.5% with room for mismatch and corners
xhysteresis source_fb pgood_hv tail gnd sg13_hv_nmos w=1u l=0.45u ; 20 kohm on, beside 0.15 Mohm

* LOAD
* Unity mirror of two units a side, long for matching: 1.1 mV a unit, about 1 mV at the input
xmirror1 mirror mirror vin vin sg13_hv_pmos w=2u l=8u
xmirror2 mirror mirror vin vin sg13_hv_pmos w=2u l=8u
xload1 compare mirror vin vin sg13_hv_pmos w=2u l=8u
xload2 compare mirror vin vin sg13_hv_pmos w=2u l=8u

* ENABLE INVERTERS
xpass_enp pass_en_b pass_en_hv vin vin sg13_hv_pmos w=0.5u l=4u ; long, inputs may move slowly
xpass_enn pass_en_b pass_en_hv gnd gnd sg13_hv_nmos w=0.5u l=4u
xbias_okp bias_ok_b bias_ok vin vin sg13_hv_pmos w=0.5u l=4u
xbias_okn bias_ok_b bias_ok gnd gnd sg13_hv_nmos w=0.5u l=4u

* OUTPUT STAGE
* Current-starved both ways: 40 nA up, 20 nA down, so a slow compare node draws no more than
* that, and the hysteresis snap stays a few microseconds long. An unlimited pull-up made it a
* nanosecond edge that stalled the simulator. The two series pMOS cut the pull-up while either
* clamp is on.
xlimit pullsource pbias vin vin sg13_hv_pmos w=4u l=4u m=2 ; two units, 40 nA
xpullup pullup compare pullsource vin sg13_hv_pmos w=1u l=0.4u
xenable pullup_enabled pass_en_b pullup vin sg13_hv_pmos w=1u l=0.4u
xbiased pgood_hv bias_ok_b pullup_enabled vin sg13_hv_pmos w=1u l=0.4u
xsink pgood_hv nbias gnd gnd sg13_hv_nmos w=4u l=4u ; one unit, 20 nA

* CLAMPS
xclamp_en pgood_hv pass_en_b gnd gnd sg13_hv_nmos w=1u l=0.45u
xclamp_ok pgood_hv bias_ok_b gnd gnd sg13_hv_nmos w=1u l=0.45u

* WIRES
xctail tail gnd cparasitic c=4f
xcsource_ref source_ref gnd cparasitic c=3f
xcsource_fb source_fb gnd cparasitic c=3f
xcmirror mirror gnd cparasitic c=3f
xccompare compare gnd cparasitic c=3f
xcpgood pgood_hv gnd cparasitic c=3f
xcpullsource pullsource gnd cparasitic c=1f
xcpass_en_b pass_en_b gnd cparasitic c=1f
xcbias_ok_b bias_ok_b gnd cparasitic c=1f
xcroff1 roff1 gnd cparasitic c=2f ; every node between rppd segments carries its wire, or the
xcroff2 roff2 gnd cparasitic c=2f ; transient stopped at the enable edge inside a segment
xcroff3 roff3 gnd cparasitic c=2f
xcroff4 roff4 gnd cparasitic c=2f
xcroff5 roff5 gnd cparasitic c=2f
xcroff6 roff6 gnd cparasitic c=2f
.ends

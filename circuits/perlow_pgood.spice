.subckt perlow_pgood fb vref nbias pbias pass_en_hv bias_ok pgood_hv vin gnd

* TAIL
xtail tail nbias gnd gnd sg13_hv_nmos w=4u l=4u ; one unit, 20 nA

* INPUT PAIR
* Both sides run in weak inversion. The fb side is 3 times wider and its mirror half has a
* third of the gain.
xinref mirror vref tail gnd sg13_hv_nmos w=4u l=2u
xinfb1 compare fb tail gnd sg13_hv_nmos w=4u l=2u
xinfb2 compare fb tail gnd sg13_hv_nmos w=4u l=2u
xinfb3 compare fb tail gnd sg13_hv_nmos w=4u l=2u

* HYSTERESIS
* Two more fb units feed the mirror's diode while pgood_hv is low, and the compare node while it
* is high. The pair then balances at fb = vref - n UT ln 7 rising (93% of vref) and
* vref - n UT ln 15 falling (90%). Their drain is never left floating: a floating node here
* stalled both the operating point and the transient at the switching instant.
xhysteresis1 hysteresis fb tail gnd sg13_hv_nmos w=4u l=2u
xhysteresis2 hysteresis fb tail gnd sg13_hv_nmos w=4u l=2u
xhysteresis_switch compare pgood_hv hysteresis gnd sg13_hv_nmos w=1u l=0.45u
xhysteresis_return mirror pgood_hv hysteresis vin sg13_hv_pmos w=1u l=0.4u

* LOAD
xmirror1 mirror mirror vin vin sg13_hv_pmos w=2u l=4u
xmirror2 mirror mirror vin vin sg13_hv_pmos w=2u l=4u
xmirror3 mirror mirror vin vin sg13_hv_pmos w=2u l=4u
xload compare mirror vin vin sg13_hv_pmos w=2u l=4u ; a third of the diode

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
xctail tail gnd cparasitic c=2f
xcmirror mirror gnd cparasitic c=2f
xccompare compare gnd cparasitic c=2f
xchysteresis hysteresis gnd cparasitic c=1f
xcpgood pgood_hv gnd cparasitic c=3f
xcpullsource pullsource gnd cparasitic c=1f
xcpass_en_b pass_en_b gnd cparasitic c=1f
xcbias_ok_b bias_ok_b gnd cparasitic c=1f
.ends

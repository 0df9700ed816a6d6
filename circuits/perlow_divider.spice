.subckt perlow_divider vout fb gnd t3 t3b t2 t2b t1 t1b t0 t0b

* STRING
* Every segment is one rhigh serpentine of equal 11.3 um legs, 618 legs and 24 Mohm in all.
* Leg counts are fitted with the kit's bend and head terms, so taps sit within 0.08% of the
* geometric 1.4% series.
xtop vout tap0 gnd rhigh w=0.5u l=11.3u b=70 ; 71 legs, tap 0 at 0.885
xsegment1 tap0 tap1 gnd rhigh w=0.5u l=11.3u b=7 ; 8 legs
xsegment2 tap1 tap2 gnd rhigh w=0.5u l=11.3u b=6 ; 7 legs
xsegment3 tap2 tap3 gnd rhigh w=0.5u l=11.3u b=7 ; 8 legs
xsegment4 tap3 tap4 gnd rhigh w=0.5u l=11.3u b=6
xsegment5 tap4 tap5 gnd rhigh w=0.5u l=11.3u b=6
xsegment6 tap5 tap6 gnd rhigh w=0.5u l=11.3u b=6
xsegment7 tap6 tap7 gnd rhigh w=0.5u l=11.3u b=6
xsegment8 tap7 tap8 gnd rhigh w=0.5u l=11.3u b=6
xsegment9 tap8 tap9 gnd rhigh w=0.5u l=11.3u b=6
xsegment10 tap9 tap10 gnd rhigh w=0.5u l=11.3u b=6
xsegment11 tap10 tap11 gnd rhigh w=0.5u l=11.3u b=5 ; 6 legs
xsegment12 tap11 tap12 gnd rhigh w=0.5u l=11.3u b=6
xsegment13 tap12 tap13 gnd rhigh w=0.5u l=11.3u b=5
xsegment14 tap13 tap14 gnd rhigh w=0.5u l=11.3u b=6
xsegment15 tap14 tap15 gnd rhigh w=0.5u l=11.3u b=5
xbottom tap15 gnd gnd rhigh w=0.5u l=11.3u b=443 ; 444 legs, tap 15 at 0.718

* TAP WIRES
xctap0 tap0 gnd cparasitic c=2f
xctap1 tap1 gnd cparasitic c=2f
xctap2 tap2 gnd cparasitic c=2f
xctap3 tap3 gnd cparasitic c=2f
xctap4 tap4 gnd cparasitic c=2f
xctap5 tap5 gnd cparasitic c=2f
xctap6 tap6 gnd cparasitic c=2f
xctap7 tap7 gnd cparasitic c=2f
xctap8 tap8 gnd cparasitic c=2f
xctap9 tap9 gnd cparasitic c=2f
xctap10 tap10 gnd cparasitic c=2f
xctap11 tap11 gnd cparasitic c=2f
xctap12 tap12 gnd cparasitic c=2f
xctap13 tap13 gnd cparasitic c=2f
xctap14 tap14 gnd cparasitic c=2f
xctap15 tap15 gnd cparasitic c=2f

* TREE, BIT 0
* Taps sit at 0.7-1.1 V, where a 1.6 V gate leaves an nMOS too little drive, so every
* switch is a full transmission gate. The pMOS wells sit on vout, the highest node here.
xn0_0 pair0 t0b tap0 gnd sg13_hv_nmos w=0.5u l=0.45u ; minimum, the string sets the resistance
xp0_0 pair0 t0 tap0 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_1 pair0 t0 tap1 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_1 pair0 t0b tap1 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_2 pair1 t0b tap2 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_2 pair1 t0 tap2 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_3 pair1 t0 tap3 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_3 pair1 t0b tap3 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_4 pair2 t0b tap4 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_4 pair2 t0 tap4 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_5 pair2 t0 tap5 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_5 pair2 t0b tap5 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_6 pair3 t0b tap6 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_6 pair3 t0 tap6 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_7 pair3 t0 tap7 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_7 pair3 t0b tap7 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_8 pair4 t0b tap8 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_8 pair4 t0 tap8 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_9 pair4 t0 tap9 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_9 pair4 t0b tap9 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_10 pair5 t0b tap10 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_10 pair5 t0 tap10 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_11 pair5 t0 tap11 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_11 pair5 t0b tap11 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_12 pair6 t0b tap12 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_12 pair6 t0 tap12 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_13 pair6 t0 tap13 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_13 pair6 t0b tap13 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_14 pair7 t0b tap14 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_14 pair7 t0 tap14 vout sg13_hv_pmos w=0.5u l=0.4u
xn0_15 pair7 t0 tap15 gnd sg13_hv_nmos w=0.5u l=0.45u
xp0_15 pair7 t0b tap15 vout sg13_hv_pmos w=0.5u l=0.4u
xcpair0 pair0 gnd cparasitic c=3f
xcpair1 pair1 gnd cparasitic c=3f
xcpair2 pair2 gnd cparasitic c=3f
xcpair3 pair3 gnd cparasitic c=3f
xcpair4 pair4 gnd cparasitic c=3f
xcpair5 pair5 gnd cparasitic c=3f
xcpair6 pair6 gnd cparasitic c=3f
xcpair7 pair7 gnd cparasitic c=3f

* TREE, BIT 1
xn1_0 quad0 t1b pair0 gnd sg13_hv_nmos w=0.5u l=0.45u
xp1_0 quad0 t1 pair0 vout sg13_hv_pmos w=0.5u l=0.4u
xn1_1 quad0 t1 pair1 gnd sg13_hv_nmos w=0.5u l=0.45u
xp1_1 quad0 t1b pair1 vout sg13_hv_pmos w=0.5u l=0.4u
xn1_2 quad1 t1b pair2 gnd sg13_hv_nmos w=0.5u l=0.45u
xp1_2 quad1 t1 pair2 vout sg13_hv_pmos w=0.5u l=0.4u
xn1_3 quad1 t1 pair3 gnd sg13_hv_nmos w=0.5u l=0.45u
xp1_3 quad1 t1b pair3 vout sg13_hv_pmos w=0.5u l=0.4u
xn1_4 quad2 t1b pair4 gnd sg13_hv_nmos w=0.5u l=0.45u
xp1_4 quad2 t1 pair4 vout sg13_hv_pmos w=0.5u l=0.4u
xn1_5 quad2 t1 pair5 gnd sg13_hv_nmos w=0.5u l=0.45u
xp1_5 quad2 t1b pair5 vout sg13_hv_pmos w=0.5u l=0.4u
xn1_6 quad3 t1b pair6 gnd sg13_hv_nmos w=0.5u l=0.45u
xp1_6 quad3 t1 pair6 vout sg13_hv_pmos w=0.5u l=0.4u
xn1_7 quad3 t1 pair7 gnd sg13_hv_nmos w=0.5u l=0.45u
xp1_7 quad3 t1b pair7 vout sg13_hv_pmos w=0.5u l=0.4u
xcquad0 quad0 gnd cparasitic c=3f
xcquad1 quad1 gnd cparasitic c=3f
xcquad2 quad2 gnd cparasitic c=3f
xcquad3 quad3 gnd cparasitic c=3f

* TREE, BIT 2
xn2_0 octet0 t2b quad0 gnd sg13_hv_nmos w=0.5u l=0.45u
xp2_0 octet0 t2 quad0 vout sg13_hv_pmos w=0.5u l=0.4u
xn2_1 octet0 t2 quad1 gnd sg13_hv_nmos w=0.5u l=0.45u
xp2_1 octet0 t2b quad1 vout sg13_hv_pmos w=0.5u l=0.4u
xn2_2 octet1 t2b quad2 gnd sg13_hv_nmos w=0.5u l=0.45u
xp2_2 octet1 t2 quad2 vout sg13_hv_pmos w=0.5u l=0.4u
xn2_3 octet1 t2 quad3 gnd sg13_hv_nmos w=0.5u l=0.45u
xp2_3 octet1 t2b quad3 vout sg13_hv_pmos w=0.5u l=0.4u
xcoctet0 octet0 gnd cparasitic c=3f
xcoctet1 octet1 gnd cparasitic c=3f

* TREE, BIT 3
xn3_0 fb t3b octet0 gnd sg13_hv_nmos w=0.5u l=0.45u
xp3_0 fb t3 octet0 vout sg13_hv_pmos w=0.5u l=0.4u
xn3_1 fb t3 octet1 gnd sg13_hv_nmos w=0.5u l=0.45u
xp3_1 fb t3b octet1 vout sg13_hv_pmos w=0.5u l=0.4u

* FEEDFORWARD
* The string's own capacitance and the tree put a pole at 70-120 kHz on the selected tap
* (down to 50 kHz at ss, 0 C). This capacitor carries vout straight to fb, which keeps the
* ratio within 10% and 4 degrees of its DC value up to 50 kHz on every code.
xfeedforward vout fb cap_cmim w=31.6u l=31.6u ; 1.5 pF, about r/(1-r) times the tap load at code 8
xcfb fb gnd cparasitic c=5f
.ends

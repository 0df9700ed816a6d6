.subckt perlow_pass vin gnd gate vout fb vref pass_en_hv ref_en_hv nbias pbias bias_ok pgood_hv

* PASS DEVICE
xpass vout gate vin vin sg13_hv_pmos w=60u l=0.5u ng=6    ; 20 uA at 250 mV dropout, ss, 0 C

* GATE HOLDS
xhold1 gate pass_en_hv vin vin sg13_hv_pmos w=2u l=0.5u   ; pass_en low: gate at vin
xhold2 gate bias_ok vin vin sg13_hv_pmos w=2u l=0.5u      ; no bias: gate at vin, whatever the logic says

* ANTI-WINDUP
* In dropout the error amplifier drives the gate to 0 V, and a burst that then lifts vin finds
* the pass device fully on. This device holds the gate within one threshold of vout. Its bulk
* is at vin: with the gate above vout the drain would forward-bias a well at vout.
xclamp gate gate vout vin sg13_hv_pmos w=0.5u l=1u

* SLEW BOOST
* One weak-inversion pair on fb and bal with a current-mode dead zone on each side: a side's
* diode carries only what its branch draws beyond 0.65 of the tail, which it reaches 22 mV
* (about 27 mV at vout) away from balance. Inside that band it passes nothing, so the
* small-signal loop is the OTA's alone; beyond it the gate current grows with the error. By
* area the down side pulls the gate at up to 16 x 0.35 x 56 nA when vout is low, and the up
* side lifts it at half that when vout is high, so that the gate is not thrown past its mark
* after a burst from a sagged rail. The outputs' 0.5 um channels against the diodes' 2 um do not
* keep those ratios in weak inversion (165 nA down, 340 nA up at 0.3 V off balance, tt).
* The band is referred to bal, fb's own settled level (BALANCE below), not to vref: the loop
* settles fb off vref by the error amplifier's offset and the feedforward's imbalance, up to
* 22 mV over mismatch, which would reach the band's edge. The sources mirror a replica of one
* tail unit inside this block, so that the band's ratio crosses no other block's mirrors; they
* stay narrow, since wider ones slowed the diode nodes.
xbtail btail nbf gnd gnd sg13_hv_nmos w=8u l=8u m=2        ; 56 nA, units of 64 um2 (28 nA at tt)
xbtailr brep nbf gnd gnd sg13_hv_nmos w=8u l=8u            ; replica of one tail unit, 28 nA
xbrepd brep brep vin vin sg13_hv_pmos w=2u l=8u            ; its diode
xbfb bup fb btail gnd sg13_hv_nmos w=4u l=2u
xbref bdown bal btail gnd sg13_hv_nmos w=4u l=2u
xbupd bup bup vin vin sg13_hv_pmos w=1u l=2u
xbupz bup brep vin vin sg13_hv_pmos w=2.6u l=8u            ; 1.3 replicas, the dead zone
xbupo gate bup vin vin sg13_hv_pmos w=1u l=0.5u m=2         ; 8 x the diode by area, 17 x measured
xbdnd bdown bdown vin vin sg13_hv_pmos w=1u l=2u
xbdnz bdown brep vin vin sg13_hv_pmos w=2.6u l=8u          ; 1.3 replicas, the dead zone
xbdnm bsink bdown vin vin sg13_hv_pmos w=1u l=2u
xbsinkd bsink bsink gnd gnd sg13_hv_nmos w=1u l=2u
xbsinko gate bsink gnd gnd sg13_hv_nmos w=1u l=0.5u m=4     ; 16 x the diode by area, 8 x measured

* BALANCE
* bal is fb as the loop holds it, so that the boost's band is centred on the loop's own balance
* and no offset of the error amplifier reaches its edge. A unit-gain follower of fb with a 0.5 nA
* tail charges 2 pF: about 0.3 ms for a small step, 0.25 mV/us at most, so a load step's or a
* burst's error stays out of bal and the boost still answers it. A switch opens while pgood is
* low (a dip, a sag, dropout, the wake-up's ramp) and bal holds; it is preset to vref while the
* pass device or the bias is off. A draw whose regulated fb sits under pgood's rising trip keeps
* bal at vref. The capacitor is to vref, so that bal moves with vref when the rail pulls on the
* reference. A pMOS pair, whose nMOS mirror's drains sit 0.5 V apart at any input (an nMOS
* pair's pMOS mirror saw vin: 1.9 mV of offset at ff_hot and 3.0 V), in its own well on ttail
* (wells on vin coupled a 1.4 V fall of the input into bal, 10 mV at ff_hot), and four times
* the boost pair's area, since its offset adds to the boost pair's.
xbalc vref bal cap_cmim w=37u l=37u                          ; 2 pF, the tracking time
xtt ttail pbias vin vin sg13_hv_pmos w=0.5u l=20u           ; 0.5 nA, 1/40 of a reference unit
xtin tm fb ttail ttail sg13_hv_pmos w=4u l=4u
xtout tout tout ttail ttail sg13_hv_pmos w=4u l=4u          ; unit gain: its gate is the output
xtm tm tm gnd gnd sg13_hv_nmos w=4u l=8u
xto tout tm gnd gnd sg13_hv_nmos w=4u l=8u
xtsn tout pgood_hv bal gnd sg13_hv_nmos w=1u l=0.5u        ; the follower to bal while pgood is high
xtsp tout pgb bal vin sg13_hv_pmos w=1u l=0.5u
xpgbp pgb pgood_hv vin vin sg13_hv_pmos w=0.5u l=4u
xpgbn pgb pgood_hv gnd gnd sg13_hv_nmos w=0.5u l=4u
xbalp1 bal pass_en_hv vref vref sg13_hv_pmos w=1u l=0.5u    ; preset while pass_en is low
xbalp2 bal bias_ok vref vref sg13_hv_pmos w=1u l=0.5u       ; or the bias is not good

* INPUT-SLOPE FEEDFORWARD
* When vin moves, the gate must follow it at Cc dvin/dt (70 nA at the bench's 14 mV/us), which
* the loop gives only at a large error. Two capacitors sense the slope and mirrors return
* 9 x 0.54 pF, 97% of Cc, to the gate: a rising vin is held by xffcu against the up diode, a
* falling vin pulls vfall down under a common-gate device. Each side idles at 1.2 nA so that it
* answers within a few microseconds: at 0.6 nA the fall side lagged a 30 mV/us fall (the top
* bench's dropout at ff_hot) by some 8 us and vout dipped to 1.100 V with ready high; at 1.2 nA
* and 97% it held 1.132 V, and the events deck at tt read a 55 mV dip against 86 mV. (With the
* sides' idles uncoupled, 95% had rung: 69 mV at tt.)
* Each side's sensing node is left behind by a move the other way: a rise lifts vfall, a fall
* leaves vup above vin, and the sinks alone (then 0.6 nA) took 2 to 8 ms to bring either back. While one
* side idled and the other did not, their idle outputs no longer cancelled: vout sat 13 mV low
* after start-up and fb 16 mV above vref after a fall (1 uA, tt), and a burst from a sagged rail
* found the up side off. Now vup's sink is a copy of the fall side's current, so the two sides
* idle together, and a falling vin pulls vup down with it; a diode stops vfall near 0.55 V
* (10 nA there at tt; 0.45 V at ff_hot, 0.65 V at ss_cold), from where it returns in about 400 us.
* That diode conducts under 2 pA at vfall's 0.1 V idle; a low-Vt one clamped lower but drew
* 0.9 nA at idle at tt (34 nA at ff_hot), which the fall side mirrored onto the gate.
* At a wake-up the rail's rise left vfall at the diode, and when it returned some 300 us later
* the fall side's idle output arrived at once while vup still slewed down to its own: at 1.2 nA
* that imbalance lifted vout by 27 mV, 800 us into the wake at ss_cold (top bench, wake 579 us).
* So vfall is held at 0 V while the bias-good sense reads no bias; released, it rises to its
* idle within microseconds, and both sides are idling before bias_ok lets the gate go.
xffcu vup gnd cap_cmim w=19u l=19u                         ; 0.54 pF
* The two sides' idle outputs (9 x 1.2 nA each) cancel only as well as their mirrors match, and
* the loop holds what is left as an error at fb, a shift of the output. Single 1/2 um units
* mismatch by 10 to 16% in weak inversion (1.45 nA between the sides, 7 mV at fb, at ss_cold).
* vup's diode is therefore nine units, three in series of three, the one place where area costs
* no speed (the 0.54 pF sets vup's pace; a drawn 3/6 um device in a unit's place carried 1.9
* times its current). The same stack on xffus slowed the fall side: the fall dip grew by 3.6 mV.
xffud1 fud1 vup vin vin sg13_hv_pmos w=1u l=2u m=3        ; 3 x 3 units: one 3/6 um diode
xffud2 fud2 vup fud1 vin sg13_hv_pmos w=1u l=2u m=3       ; of the units' own shape, a third
xffud3 vup vup fud2 vin sg13_hv_pmos w=1u l=2u m=3        ; of their mismatch
xffus vup fsink gnd gnd sg13_hv_nmos w=1u l=2u            ; the fall side's current
xffuo gate vup vin vin sg13_hv_pmos w=1u l=2u m=9
xffcd vin vfall cap_cmim w=19u l=19u                       ; 0.54 pF
xffcg fall nbf vfall gnd sg13_hv_nmos w=4u l=4u            ; vfall idles near 0.1 V
xffds vfall nbf gnd gnd sg13_hv_nmos w=0.6u l=10u          ; 1.2 nA idle
xffclamp vfall vfall gnd gnd sg13_hv_nmos w=0.3u l=1u     ; vfall's return from a rise
xffrst vfall sense gnd gnd sg13_hv_nmos w=0.5u l=1u       ; vfall at 0 V until the bias is good
xfffd fall fall vin vin sg13_hv_pmos w=1u l=2u
xfffm fsink fall vin vin sg13_hv_pmos w=1u l=2u
xffsd fsink fsink gnd gnd sg13_hv_nmos w=1u l=2u
xffso gate fsink gnd gnd sg13_hv_nmos w=1u l=2u m=9

* FILTERED NBIAS
* The reference's start-up kick (perlow_iref) throws nbias to about 0.66 V for a microsecond at
* every ref_en edge, 200 times the boost tail's current. When ref_en and pass_en rise together
* with the rail already up (vlogic arriving late), that kick through the boost's sink pulled the
* gate to 0.3 V within 0.5 us and vout to 1.79 V (modes bench, tt). The nMOS gates of this block
* take nbias through 10 Mohm, so nbf starts from 0 V at each enable and rises with its gates' own
* capacitance in about 2 us, after the kick has passed; it carries no DC current.
xrnbf nbias nbf gnd rhigh w=0.5u l=11.3u b=257            ; 258 legs of the divider's unit, 10 Mohm
xcnbf nbf gnd cap_cmim w=8u l=8u                          ; 0.1 pF beside about 0.12 pF of gates

* BIAS-GOOD SENSE
* sense is pulled up by a quarter-unit mirror and down by a unit mirror on nbf, so it sits low only
* while the reference runs; during the start-up kick the pbias mirror wins and sense stays high. A
* capacitor to vin carries sense up with a rising rail before any bias exists, and ref_en low
* pulls it up outright.
* bias_ok rises only on a half-unit pbias current into 0.34 pF, 60 to 110 us after ref_en (the
* reference settles within about 40 us of the kick at tt), and falls at once through xin. With no
* bias, pbias follows vin and nothing lifts bias_ok. The sequencer's reference count (4 clocks of
* 32 kHz) hides this delay in the product's own wake-up.
xsp sense pbias vin vin sg13_hv_pmos w=1u l=4u           ; 5 nA
xsn sense nbf gnd gnd sg13_hv_nmos w=4u l=4u             ; 20 nA
xsoff sense ref_en_hv vin vin sg13_hv_pmos w=1u l=0.5u
xcs vin sense cap_cmim w=7u l=7u                         ; 74 fF
xip bias_ok sense okp vin sg13_hv_pmos w=0.5u l=2u        ; starved inverter
xipb okp pbias vin vin sg13_hv_pmos w=2u l=4u             ; 10 nA, the release's slope
xin bias_ok sense gnd gnd sg13_hv_nmos w=0.5u l=2u
xcok bias_ok gnd cap_cmim w=15u l=15u                     ; 0.34 pF

* WIRE LOADS
xc1 gate gnd cparasitic c=30f
xc2 sense gnd cparasitic c=3f
xc3 bias_ok gnd cparasitic c=3f
xc12 okp gnd cparasitic c=2f
xc4 bup gnd cparasitic c=3f
xc5 bdown gnd cparasitic c=3f
xc6 btail gnd cparasitic c=2f
xc13 brep gnd cparasitic c=3f
xc7 bsink gnd cparasitic c=3f
xc8 vup gnd cparasitic c=3f
xc9 vfall gnd cparasitic c=3f
xc10 fall gnd cparasitic c=3f
xc11 fsink gnd cparasitic c=3f
xc14 bal gnd cparasitic c=3f
xc15 tout gnd cparasitic c=3f
xc16 ttail gnd cparasitic c=2f
xc17 tm gnd cparasitic c=2f
xc18 pgb gnd cparasitic c=2f
.ends perlow_pass

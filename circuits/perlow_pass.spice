.subckt perlow_pass vin gnd gate vout fb vref pass_en_hv ref_en_hv nbias pbias bias_ok

* PASS DEVICE
xpass vout gate vin vin sg13_hv_pmos w=60u l=0.5u ng=6    ; 20 uA at 250 mV dropout, ss, 0 C

* GATE HOLDS
xhold1 gate pass_en_hv vin vin sg13_hv_pmos w=2u l=0.5u   ; pass_en low: gate at vin
xhold2 gate bias_ok vin vin sg13_hv_pmos w=2u l=0.5u      ; no bias: gate at vin, whatever the logic says

* OVERSHOOT PULL-UP
* A rising input lifts vout faster than the OTA's 80 nA can lift the gate through Cc, because
* the degenerated pair needs a large error to steer its whole tail. This comparator trips when
* fb passes vref by n UT ln 2 (about 23 mV, 2.4%) and adds 40 nA of pull-up on the gate until
* vout is back under the trip point. The pull-up is a small current, not a switch to vin: a
* larger one throws the gate past its mark, and with 1 uA of load vout then dips below the
* window before the OTA can bring the gate back. It idles at 10 nA.
xbt btail nbias gnd gnd sg13_hv_nmos w=2u l=4u           ; half unit, 10 nA
xbr bdiode vref btail gnd sg13_hv_nmos w=4u l=2u m=2     ; vref side twice as wide: the offset
xbf bout fb btail gnd sg13_hv_nmos w=4u l=2u
xbd bdiode bdiode vin vin sg13_hv_pmos w=4u l=4u
xbm bout bdiode vin vin sg13_hv_pmos w=4u l=4u
xblimit boost pbias vin vin sg13_hv_pmos w=4u l=4u m=2   ; 40 nA at most
xboost gate bout boost vin sg13_hv_pmos w=1u l=0.5u       ; on once bout falls

* BIAS-GOOD SENSE
* sense is pulled up by a quarter-unit mirror and down by a unit mirror, so it sits low only
* while the reference runs. A capacitor to vin carries it up with a rising rail before any
* bias exists, and ref_en low pulls it up outright.
xsp sense pbias vin vin sg13_hv_pmos w=1u l=4u           ; 5 nA
xsn sense nbias gnd gnd sg13_hv_nmos w=4u l=4u           ; 20 nA
xsoff sense ref_en_hv vin vin sg13_hv_pmos w=1u l=0.5u
xcs vin sense cap_cmim w=7u l=7u                         ; 74 fF
xip bias_ok sense vin vin sg13_hv_pmos w=0.5u l=2u        ; starved inverter
xin bias_ok sense gnd gnd sg13_hv_nmos w=0.5u l=2u

* WIRE LOADS
xc1 gate gnd cparasitic c=20f
xc2 sense gnd cparasitic c=3f
xc3 bias_ok gnd cparasitic c=3f
xc4 bout gnd cparasitic c=3f
xc5 bdiode gnd cparasitic c=2f
xc6 btail gnd cparasitic c=2f
xc7 boost gnd cparasitic c=3f
.ends perlow_pass

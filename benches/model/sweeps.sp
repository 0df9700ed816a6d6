Perlow model parameters: large-signal sweeps of the core, pass block and comparator
.include circuits/perlow_core.spice
.include benches/fixture.inc
.option klu
* One transient from power-down (its operating point is the transient operating point from rest
* of benches/model.py), in phases that benches/model.py reads by time:
*   0 to 0.4 ms    ref_en rises at 20 us: the bias-good delay; the power-down current before it
*   0.4 to 1.6 ms  fb swept from 2% above vref to 15% under it and back: pgood's two trips
*   1.7 to 2.3 ms  fb swept 0.3 V either side of vref: the error amplifier's limits and the boost
*   2.31 to 2.39 ms  fb stepped 40 mV under vref and then over it, 30 us each: the boost's lag
*   2.4 to 3.3 ms  vsg swept from 0 to the input, vout at 1.2 V and 100 mV under the input
*   3.4 to 3.6 ms  the input ramped 0.2 V down and back at 10 V/ms, the gate following it: the
*                  feedforward
* The ramps are slow against each block's own poles; the gate's and vout's own capacitive
* currents are taken out where they count (benches/model.py).

* SUPPLY AND LOGIC
vsource vin 0 PWL(0 {vdd} 3.4m {vdd} 3.42m {vdd-0.2} 3.5m {vdd-0.2} 3.52m {vdd} 3.6m {vdd})
vlogic vlogic 0 {vlogic}
venable enable 0 PWL(0 0 20u 0 20.1u {vlogic})
xdref enable ref_en vlogic 0 bench_drive
xlsref ref_en ref_en_hv ref_en_hvb vlogic vin 0 perlow_ls_up

* CORE, PASS BLOCK AND COMPARATOR, LOOP OPEN
* fb = vref + verr, verr in volts; for the comparator's sweep benches/model.py writes 2% and
* -15% of vref as the block deck found it (@HIGH@ and @LOW@). The gate is held vsg under vin,
* vout is held. (A behavioural source with fb = vref (1 + x) stopped ngspice at ref_en's edge.)
efb fbx 0 vref 0 1
verr fb fbx PWL(0 @HIGH@ 0.4m @HIGH@ 1.0m @LOW@ 1.6m @HIGH@ 1.65m 0 1.7m 0 1.85m 0.3 2.15m -0.3 2.3m 0
+ 2.31m 0 2.31001m -0.04 2.34m -0.04 2.34001m 0 2.35m 0 2.35001m 0.04 2.38m 0.04 2.38001m 0)
vgate vin gate PWL(0 0 0.3m 0 0.31m 0.6 2.4m 0.6 2.41m 0 2.8m {vdd} 2.81m 0 2.9m 0 3.3m {vdd} 3.31m 0.6 3.6m 0.6)
vscore gate gate_core dc 0
vspass gate gate_pass dc 0
vvout vout 0 PWL(0 1.2 2.81m 1.2 2.85m {vdd-0.1} 3.3m {vdd-0.1} 3.31m 1.2 3.6m 1.2)
xcore vin 0 ref_en_hv ref_en_hvb fb gate_core vout vref pbias nbias perlow_core
* The pass block's pgood pin is held low, so that its balance (bal, the boost's reference) keeps
* the vref it was preset to while the bias was not good, and the boost is swept against it. Its
* vref pin takes a copy of vref: with the balance's capacitor on the core's vref itself, this
* transient stopped at 0.27 ms ('timestep too small' at ref_en_hvb, tt).
evpass vref_pass 0 vref 0 1
xpass vin 0 gate_pass vout fb vref_pass vin ref_en_hv nbias pbias bias_ok 0 perlow_pass
xpg fb vref nbias pbias vin bias_ok pgood_hv vin 0 perlow_pgood
xc1 fb 0 cparasitic c=10f
xc2 vref 0 cparasitic c=10f
xc3 gate 0 cparasitic c=10f

.control
save v(vin) v(vout) v(gate) v(fb) v(vref) v(bias_ok) v(pgood_hv) i(vscore) i(vspass) i(vvout) i(vsource) i(vgate) v(xpass.bal)
* the boost's fits need steps of 0.5 us: at 1 us its edges moved by 3%
tran 1u 3.6m 0 0.5u
set wr_singlescale
wrdata sweeps.txt v(vin) v(vout) v(gate) v(fb) v(vref) v(bias_ok) v(pgood_hv) i(vscore) i(vspass) i(vvout) i(vsource) i(vgate) v(xpass.bal)
.endc
.end

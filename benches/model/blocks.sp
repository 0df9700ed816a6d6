Perlow model parameters: small-signal figures of the core and the pass block
.include circuits/perlow_core.spice
.include benches/fixture.inc
.option klu
* Every operating point is a transient from rest (ngspice's optran), its length set in the
* control block. The loop is open: fb is vref plus verr, the gate is held vsg under vin (so that it
* follows vin), and vout is held. vscore and vspass split the gate's current into the core's
* (error amplifier, Miller capacitor) and the pass block's (boost, feedforward, holds and the
* pass device's own gate).

* SUPPLY AND LOGIC
vvin vin 0 dc {vdd} ac 0
vlogic vlogic 0 {vlogic}
venable enable 0 {vlogic}
xdref enable ref_en vlogic 0 bench_drive
xlsref ref_en ref_en_hv ref_en_hvb vlogic vin 0 perlow_ls_up

* CORE, PASS BLOCK AND COMPARATOR
efb fbx 0 vref 0 1
verr fb fbx dc 0 ac 0
vgate vin gate dc 0.6 ac 0
vscore gate gate_core dc 0
vspass gate gate_pass dc 0
vvout vout 0 dc 1.2 ac 0
xcore vin 0 ref_en_hv ref_en_hvb fb gate_core vout vref pbias nbias perlow_core
* As in sweeps.sp, the pass block's balance holds the vref it was preset to (pgood pin low) on a
* copy of vref: fb is a copy of vref here, and with the balance following fb and its capacitor on
* vref itself, the 2 ms operating point at tt was still running after 8 minutes.
evpass vref_pass 0 vref 0 1
xpass vin 0 gate_pass vout fb vref_pass vin ref_en_hv nbias pbias bias_ok 0 perlow_pass
xpg fb vref nbias pbias vin bias_ok pgood_hv vin 0 perlow_pgood
xc1 fb 0 cparasitic c=10f
xc2 vref 0 cparasitic c=10f
xc3 gate 0 cparasitic c=10f

.control
* OPERATING POINT AND GAINS
* Every analysis here begins with a transient from rest for its operating point, so the first ac
* keeps its own (plot op1) and no op is run for it. Their figures settle within 0.3 ms at every
* corner, and a 6 ms transient moved none of them by over 0.06% at tt.
option keepopinfo
optran 0 0 0 2u 0.5m 0

* the error amplifier's transconductance (verr), then its output conductance and the gate's
* capacitances (the gate moved against vin and vout)
alter verr ac = 1
ac lin 1 10 10
let gm_s = real(-i(vscore))
let vref_v = op1.v(vref)
let iota0_a = -op1.i(vscore)
let iblocks_a = -op1.i(vvin) - op1.i(vgate)
let ipass_a = op1.i(vvout)
print vref_v iota0_a iblocks_a ipass_a gm_s
alter verr ac = 0
alter vgate ac = 1
* the feedforward's vup creeps for 2 ms and sets cgate_pass_f, 0.9% high at 0.5 ms
optran 0 0 0 2u 2m 0
ac lin 1 1k 1k
* the gate's ac is -1 against vin, so vsg's is +1; currents into the core and pass block are
* counted positive into their gate pins
let gout_s = -real(i(vscore))
let cgate_core_f = -imag(i(vscore))/(2*pi*1e3)
let cgate_pass_f = -imag(i(vspass))/(2*pi*1e3)
print gout_s cgate_core_f cgate_pass_f

* CAPACITORS TO VOUT AND THE REFERENCE'S SLOPE
* benches/centre.py runs this deck only up to here, for the figures above
optran 0 0 0 2u 0.5m 0
alter vgate ac = 0
alter vvout ac = 1
ac lin 1 1k 1k
let cc_f = -imag(i(vscore))/(2*pi*1e3)
let cgd_f = -imag(i(vspass))/(2*pi*1e3)
print cc_f cgd_f

* the reference 5 C either side of the corner's temperature (benches/model.py writes them)
option temp = @TEMP_HOT@
op
let vref_hot_v = v(vref)
print vref_hot_v
option temp = @TEMP_COLD@
op
let vref_cold_v = v(vref)
print vref_cold_v
.endc
.end

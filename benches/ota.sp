Perlow error amplifier, transconductance and gain
.include circuits/perlow_core.spice
.include benches/fixture.inc

* SUPPLY AND BIAS
vsource src 0 {vdd}
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
vhigh high 0 {vlogic}
xdref high ref_en vlogic 0 bench_drive
xlsref ref_en ref_en_hv ref_en_hvb vlogic vin 0 perlow_ls_up
xiref vin 0 ref_en_hv ref_en_hvb pbias nbias perlow_iref
xvref vin 0 pbias vref perlow_vref

* OTA UNDER TEST
* Inputs at vref with a differential AC signal; the output is held at a typical gate voltage
* by a source whose current is the short-circuit output current.
xota vin 0 inp vref nbias out perlow_ota
vdiff inp vref dc 0 ac 0
vhold out_hold 0 {vdd-0.7} ac 0
vsenseout out out_hold 0
xgate vout out vin vin sg13_hv_pmos w=60u l=0.5u ng=6
vout vout 0 1.2

.nodeset v(pbias)={vdd-0.6} v(nbias)=0.5
.options rshunt=1e12
.control
let results = vector(2)
op
alter vdiff ac = 1
ac dec 10 1 1meg
let transfer = mag(i(vsenseout))
meas ac gm_s find transfer at=10
let results[0] = gm_s
alter vdiff ac = 0
alter vhold ac = 1
ac dec 10 1 1meg
let transfer = mag(i(vsenseout))
meas ac gout_s find transfer at=10
let results[1] = gout_s
let gm_us = results[0]*1e6
let rout_gohm = 1e-9/results[1]
let gain_db = 20*log10(results[0]/results[1])
print gm_us rout_gohm gain_db
.endc
.end

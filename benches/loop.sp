Perlow loop gain, broken at the feedback tap
.include circuits/perlow_core.spice
.include benches/fixture.inc
.option klu
* 1 fS from every node to ground (3 fA at 3.0 V), so that no nearly floating node sets the
* transient's step: without it one draw of a variant with larger OTA devices crawled at 20 ns
* steps from 1.01 ms on, past the bench's 30 minutes (doc/failures.md)
.option rshunt=1e15
.param iload=10u
* benches/settled.py takes the operating point from a transient from rest (ngspice's optran)

* SUPPLY AND LOGIC
vsource src 0 {vdd}
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
vhigh high 0 {vlogic}
venable enable 0 {vlogic}
xdref enable ref_en vlogic 0 bench_drive
xdpass enable pass_en vlogic 0 bench_drive
xdt3 high trim3 vlogic 0 bench_drive
xdt2 0 trim2 vlogic 0 bench_drive
xdt1 0 trim1 vlogic 0 bench_drive
xdt0 0 trim0 vlogic 0 bench_drive

* MACRO, BROKEN AT FB
* The macro's own netlist, with a source between the divider's tap and fb. fb drives only
* gates, so a voltage injection there breaks the loop without loading it.
xlsref ref_en ref_en_hv ref_en_hvb vlogic vin 0 perlow_ls_up
xlspass pass_en pass_en_hv pass_en_hvb vlogic vin 0 perlow_ls_up
xlst3 trim3 t3 t3b vlogic vin 0 perlow_ls_up
xlst2 trim2 t2 t2b vlogic vin 0 perlow_ls_up
xlst1 trim1 t1 t1b vlogic vin 0 perlow_ls_up
xlst0 trim0 t0 t0b vlogic vin 0 perlow_ls_up
xcore vin 0 ref_en_hv ref_en_hvb fb gate vout vref pbias nbias perlow_core
xpass vin 0 gate vout fb vref pass_en_hv ref_en_hv nbias pbias bias_ok pgood_hv perlow_pass
xdiv vout tap 0 t3 t3b t2 t2b t1 t1b t0 t0b perlow_divider
xpg fb vref nbias pbias pass_en_hv bias_ok pgood_hv vin 0 perlow_pgood
xlspg pgood_hv pgood vlogic 0 perlow_ls_dn
xc1 fb 0 cparasitic c=10f
xc2 vref 0 cparasitic c=10f
xc3 gate 0 cparasitic c=10f
vbreak tap fb dc 0 ac 1

* LOAD
isetting 0 iset {iload}
xload vout 0 iset bench_load

.control
* The ac analysis finds its own operating point by a transient from rest. keepopinfo keeps that
* point as plot op1, where the DC figures are read, instead of a second transient for an op.
option keepopinfo
ac dec 40 1 10meg

* the slew boost and the anti-windup clamp idle while the loop regulates
setplot op1
let boost = vector(2)
let boost[0] = v(vin) - v(xpass.bup)
let boost[1] = v(vin) - v(xpass.bdown)
let boost_vsg_mv = vecmax(boost)*1e3
let clamp_vsg_mv = (v(vout) - v(gate))*1e3
print boost_vsg_mv clamp_vsg_mv

* pgood on the regulated output, and where the loop holds fb against vref
let pgood_level = v(pgood)/v(vlogic)
let fb_offset_mv = (v(fb) - v(vref))*1e3
print pgood_level fb_offset_mv

setplot ac1
let loopgain = -v(tap)/v(fb)
let magnitude = db(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac ugf_hz when magnitude=0
meas ac phase_ugf find phase when magnitude=0
meas ac gain_db find magnitude at=1
let pm_deg = 180 + phase_ugf
print pm_deg

* record for the datasheet's plot (scripts/plot_datasheet.py)
set wr_singlescale
set wr_vecnames
wrdata loop.txt magnitude phase
.endc
.end

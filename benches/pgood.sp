Perlow power-good thresholds and delay
.include circuits/perlow_core.spice
.include circuits/perlow.spice
.include benches/fixture.inc
.option klu
.param iload=1u
.csparam vlogic_level={vlogic}

* SUPPLY AND LOGIC
* The source holds {vdd} while the regulator wakes at code 8, falls to 1.3 V in 300 us, then
* sags slowly (0.1 mV/us) through dropout, so that vout and fb follow it past pgood's falling
* trip and back up past its rising one; last, the rail is lost in 1 us as in the burst, for the
* delay. Each trip is read where pgood switches on that slope, so it carries the comparator's
* lag: a slower sag would put both trips a little closer together. From 3.0 V in 100 us, vout
* dipped under the falling trip at ff_hot before any sag, so each trip is the last crossing
* inside the slow sag or return.
vsource src 0 PWL(0 {vdd} 0.8m {vdd} 1.1m 1.3 1.2m 1.3 3.8m 1.04 3.9m 1.04 6.5m 1.3 6.6m {vdd} 6.9m {vdd} 6.901m 0)
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
venable enable 0 PWL(0 0 10u 0 10.02u {vlogic})
vhigh high 0 {vlogic}
xdref enable ref_en vlogic 0 bench_drive
xdpass enable pass_en vlogic 0 bench_drive
xdt3 high trim3 vlogic 0 bench_drive
xdt2 0 trim2 vlogic 0 bench_drive
xdt1 0 trim1 vlogic 0 bench_drive
xdt0 0 trim0 vlogic 0 bench_drive

* MACRO, LOAD AND NEXT STAGE
* fb comes from the macro's own divider (about 5 Mohm at the tap), vref from its reference;
* pgood drives the sequencer's input buffer.
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset {iload}
xload vout 0 iset bench_load
xpgload pgood pgood_buffered vlogic 0 bench_drive

.control
save v(vout) v(vin) v(pgood) v(xdut.fb) v(xdut.vref)
tran 1u 7.2m 0 0.5u
let half = vlogic_level/2
meas tran vout_reg_v avg v(vout) from=0.7m to=0.8m
meas tran fb_reg_v avg v(xdut.fb) from=0.7m to=0.8m
meas tran vref_v avg v(xdut.vref) from=0.7m to=0.8m
meas tran pgood_on avg v(pgood) from=0.7m to=0.8m
meas tran t_fall when v(pgood)=$&half fall=last from=1.2m to=3.9m
meas tran t_rise when v(pgood)=$&half rise=last from=3.9m to=6.9m
meas tran vout_fall_v find v(vout) at=$&t_fall
meas tran vout_rise_v find v(vout) at=$&t_rise
meas tran fb_fall_v find v(xdut.fb) at=$&t_fall
meas tran fb_rise_v find v(xdut.fb) at=$&t_rise
meas tran vin_fall_v find v(vin) at=$&t_fall
let fall_pct = 100*vout_fall_v/vout_reg_v
let rise_pct = 100*vout_rise_v/vout_reg_v
let hysteresis_pct = rise_pct - fall_pct
* vout-equivalents at the lowest trimmed output (1.184 V over 0-70 C, 1.6-3.0 V, 1-20 uA, trim
* rows): the trips are fractions of the regulated output, the same at every code
let fall_vout_v = fall_pct/100*1.184
let rise_vout_v = rise_pct/100*1.184
* delay from vout crossing the falling trip to pgood at the sequencer's buffer, at a rail loss
meas tran t_loss when v(vout)=$&vout_fall_v fall=1 from=6.9m
meas tran t_low when v(pgood)=$&half fall=1 from=6.9m
let delay_us = (t_low - t_loss)*1e6
print vout_reg_v fb_reg_v vref_v pgood_on vin_fall_v fb_fall_v fb_rise_v vout_fall_v vout_rise_v
print fall_pct rise_pct hysteresis_pct fall_vout_v rise_vout_v delay_us
.endc
.end

Perlow mode changes and rail events
.include circuits/perlow_core.spice
.include circuits/perlow.spice
.include benches/fixture.inc
.option klu
.param source0=0 source1={vdd} source2={vdd} source3={vdd} tsource1=10u rise1=1u tsource2=1 rise2=1u tsource3=2
.param logic0={vlogic} tlogic=1
.param ref1=0 ref2=1 ref3=1 pass1=0 pass2=1 pass3=1
.param iload=10u
.csparam vlogic_level={vlogic}
.csparam vdd_level={vdd}

* SUPPLY AND LOGIC
* The source moves three times (source0 to source1 to source2 to source3); vlogic starts at
* logic0 and comes up at tlogic; ref_en and pass_en each rise, fall and rise again at their
* three times.
vsource src 0 PWL(0 {source0} {tsource1} {source0} {tsource1+rise1} {source1} {tsource2} {source1} {tsource2+rise2} {source2} {tsource3} {source2} {tsource3+rise2} {source3})
xsupply src vin 0 bench_supply
vlogic vlogic 0 PWL(0 {logic0} {tlogic} {logic0} {tlogic+10u} {vlogic})
vref_en ref_drive 0 PWL(0 0 {ref1} 0 {ref1+20n} {vlogic} {ref2} {vlogic} {ref2+20n} 0 {ref3} 0 {ref3+20n} {vlogic})
vpass_en pass_drive 0 PWL(0 0 {pass1} 0 {pass1+20n} {vlogic} {pass2} {vlogic} {pass2+20n} 0 {pass3} 0 {pass3+20n} {vlogic})
vhigh high 0 {vlogic}
xdref ref_drive ref_en vlogic 0 bench_drive
xdpass pass_drive pass_en vlogic 0 bench_drive
xdt3 high trim3 vlogic 0 bench_drive
xdt2 0 trim2 vlogic 0 bench_drive
xdt1 0 trim1 vlogic 0 bench_drive
xdt0 0 trim0 vlogic 0 bench_drive
xpgload pgood pgood_buffered vlogic 0 bench_drive

* MACRO AND LOAD
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset {iload}
xload vout 0 iset bench_load

.control
let peaks = vector(5)
let lows = vector(5)
let settles = vector(5)

* Each case ends once vout has settled after its last event: settle is vout's peak-to-peak over
* the case's last 100 us. Steps are at most 1 us, and 2 us on the slow ramp. Longer ones stopped
* the transient with 'timestep too small': the vlogic case at 3 us (tt), the ramp at 5 us
* (fs_cold_16) and at 10 us (tt).

* rail lost mid-burst with enable high, then back; its first millisecond, before the rail
* falls, is the case 'rail ramp of 1 us, enable high'
alterparam source2=0
alterparam tsource2=1m
alterparam tsource3=1.5m
alterparam ref2=2m
alterparam pass2=2m
reset
tran 1u 2.2m 0 1u
meas tran peak max v(vout) to=1m
meas tran low min v(vout) to=1m
meas tran settle pp v(vout) from=0.9m to=1m
let peaks[0] = peak
let lows[0] = low
let settles[0] = settle
meas tran peak max v(vout)
meas tran low min v(vout)
meas tran settle pp v(vout) from=2.1m to=2.2m
let peaks[3] = peak
let lows[3] = low
let settles[3] = settle

* rail ramp of 10 ms, enable high
alterparam source2=$&vdd_level
alterparam tsource2=1
alterparam tsource3=2
alterparam ref2=1
alterparam pass2=1
alterparam rise1=10m
reset
tran 2u 10.5m 0 2u
meas tran peak max v(vout)
meas tran low min v(vout)
meas tran settle pp v(vout) from=10.4m to=10.5m
let peaks[1] = peak
let lows[1] = low
let settles[1] = settle

* vlogic absent while the rail rises, then present
alterparam rise1=1u
alterparam logic0=0
alterparam tlogic=1m
reset
tran 1u 1.5m 0 1u
meas tran peak max v(vout)
meas tran low min v(vout)
meas tran settle pp v(vout) from=1.4m to=1.5m
let peaks[2] = peak
let lows[2] = low
let settles[2] = settle

* enable dropped during wake-up and raised again
alterparam logic0=$&vlogic_level
alterparam tlogic=1
alterparam ref1=100u
alterparam ref2=250u
alterparam ref3=300u
alterparam pass1=222u
alterparam pass2=250u
alterparam pass3=422u
reset
tran 1u 1m 0 1u
meas tran peak max v(vout)
meas tran low min v(vout)
meas tran settle pp v(vout) from=0.9m to=1m
let peaks[4] = peak
let lows[4] = low
let settles[4] = settle

print peaks lows settles
let vout_peak_v = vecmax(peaks)
let vout_min_v = vecmin(lows)
print vout_peak_v vout_min_v
.endc
.end

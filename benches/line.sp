Perlow line regulation, 1.6 to 3.0 V at 10 uA
.include circuits/perlow_core.spice
.include circuits/perlow.spice
.include benches/fixture.inc
.option klu
.param iload=10u

* SUPPLY AND LOGIC
* From the corner's input to 1.6 V, then up in two 1 ms ramps to 2.3 V and 3.0 V; each level
* is held 1 ms and its last 100 us averaged. Ramps this slow keep the loop's tracking error small.
vsource src 0 PWL(0 {vdd} 0.8m {vdd} 0.9m 1.6 1.9m 1.6 2.9m 2.3 3.9m 2.3 4.9m 3.0 5.9m 3.0)
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
vhigh high 0 {vlogic}
venable enable 0 PWL(0 0 10u 0 10.02u {vlogic})
xdref enable ref_en vlogic 0 bench_drive
xdpass enable pass_en vlogic 0 bench_drive
xdt3 high trim3 vlogic 0 bench_drive
xdt2 0 trim2 vlogic 0 bench_drive
xdt1 0 trim1 vlogic 0 bench_drive
xdt0 0 trim0 vlogic 0 bench_drive
xpgload pgood pgood_buffered vlogic 0 bench_drive

* MACRO AND LOAD
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset {iload}
xload vout 0 iset bench_load

.tran 2u 5.9m 0 3u
.meas tran vout_16 avg v(vout) from=1.8m to=1.9m
.meas tran vout_23 avg v(vout) from=3.8m to=3.9m
.meas tran vout_30 avg v(vout) from=5.8m to=5.9m
.meas tran vin_16 avg v(vin) from=1.8m to=1.9m
.meas tran vin_30 avg v(vin) from=5.8m to=5.9m
.meas tran dv_mv param='(max(max(vout_16,vout_23),vout_30)-min(min(vout_16,vout_23),vout_30))*1e3'
.end

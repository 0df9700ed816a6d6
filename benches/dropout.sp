Perlow dropout at 20 uA
.include circuits/perlow_core.spice
.include circuits/perlow.spice
.include benches/fixture.inc
.option klu
.param iload=20u

* SUPPLY AND LOGIC
* From the corner's input down to 1.1 V over 5 ms, slow enough that the loop tracks it.
vsource src 0 PWL(0 {vdd} 1m {vdd} 6m 1.1)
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

* Dropout is vin - vout where vout has fallen 2% below its regulated value.
.control
tran 2u 6m 0 3u
meas tran vout_reg avg v(vout) from=0.9m to=1m
let edge = 0.98*vout_reg
meas tran tdrop when v(vout)=$&edge fall=1
meas tran vin_edge find v(vin) at=$&tdrop
let vdo_mv = (vin_edge - edge)*1e3
print vdo_mv
.endc
.end

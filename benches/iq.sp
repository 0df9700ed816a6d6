Perlow quiescent current at 10 uA
.include circuits/perlow_core.spice
.include circuits/perlow.spice
.include benches/fixture.inc
.option klu
.param iload=10u

* SUPPLY AND LOGIC
vsource src 0 {vdd}
xsupply src vin 0 bench_supply
vsense vin vin_dut 0
vlogic vlogic 0 {vlogic}
venable enable 0 PWL(0 0 10u 0 10.02u {vlogic})
vhigh high 0 {vlogic}
xdref enable ref_en vlogic 0 bench_drive
xdpass enable pass_en vlogic 0 bench_drive
xdt3 high trim3 vlogic 0 bench_drive
xdt2 0 trim2 vlogic 0 bench_drive
xdt1 0 trim1 vlogic 0 bench_drive
xdt0 0 trim0 vlogic 0 bench_drive
xpgload pgood pgood_buffered vlogic 0 bench_drive

* MACRO AND LOAD
xdut vin_dut vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset {iload}
vload vout vout_load 0
xload vout_load 0 iset bench_load

.tran 2u 3m 0 3u
.meas tran iin avg i(vsense) from=2m to=3m
.meas tran iout avg i(vload) from=2m to=3m
.meas tran vout_v avg v(vout) from=2m to=3m
.meas tran vout_min_v min v(vout)
.meas tran iq_na param='(iin-iout)*1e9'
.end

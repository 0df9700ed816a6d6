Perlow power-down current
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
vhigh high 0 {vlogic}
xdref 0 ref_en vlogic 0 bench_drive
xdpass 0 pass_en vlogic 0 bench_drive
xdt3 high trim3 vlogic 0 bench_drive
xdt2 0 trim2 vlogic 0 bench_drive
xdt1 0 trim1 vlogic 0 bench_drive
xdt0 0 trim0 vlogic 0 bench_drive
xpgload pgood pgood_buffered vlogic 0 bench_drive

* MACRO AND LOAD
xdut vin_dut vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset {iload}
xload vout 0 iset bench_load

* Taken from a settled transient: a failed operating point would leave latches undecided.
* Steps of at most 1 us: at 2 and 3 us the 6.6 pA drawn at tt read 6% and 4% lower.
.tran 2u 2m 0 1u
.meas tran ipd_a avg i(vsense) from=1.5m to=2m
.meas tran ipd_na param='ipd_a*1e9'
.meas tran vout_max_v max v(vout) from=1m to=2m
.end

Perlow load step, 1 to 5 uA with a 10 us edge
.include circuits/perlow_core.spice
.include circuits/perlow.spice
.include benches/fixture.inc
.option klu

* SUPPLY AND LOGIC
vsource src 0 {vdd}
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
xpgload pgood pgood_buffered vlogic 0 bench_drive

* MACRO AND LOAD
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset PWL(0 1u 1.5m 1u 1.51m 5u 2.5m 5u 2.51m 1u)
xload vout 0 iset bench_load

.tran 1u 3.2m 0 3u
.meas tran vbefore avg v(vout) from=1.4m to=1.5m
.meas tran vdip min v(vout) from=1.5m to=2.5m
.meas tran undershoot_mv param='(vbefore-vdip)*1e3'
.meas tran vpeak max v(vout) from=2.5m to=3.2m
.meas tran overshoot_mv param='(vpeak-vbefore)*1e3'
.meas tran vout_min_v min v(vout)

* Record for the datasheet's plot (scripts/plot_datasheet.py): vout and the drain current of the
* load's sink, the current that the step sets (the load's 200 pF apart). run does the .tran and
* its .meas lines; quit ends there, since ngspice -b runs a deck with .meas lines once more after
* its .control block.
.control
save all @n.xload.xsink.nsg13_hv_nmos[ids]
run
let iload = @n.xload.xsink.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata loadstep.txt v(vout) iload
quit
.endc
.end

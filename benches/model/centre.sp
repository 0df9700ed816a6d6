Perlow model's centre: the output at the nominal trim code and 1 uA
.include circuits/perlow_core.spice
.include circuits/perlow.spice
.include benches/fixture.inc
* benches/centre.py puts the Verilog-A model in the macro's place with only the parameters that
* set its settled output. With the rest at their defaults the model's loop oscillates in a
* transient, so the output is the model's operating point.

* SUPPLY AND LOGIC
vsource src 0 {vdd}
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
vhigh high 0 {vlogic}
xdref high ref_en vlogic 0 bench_drive
xdpass high pass_en vlogic 0 bench_drive
xdt3 high trim3 vlogic 0 bench_drive
xdt2 0 trim2 vlogic 0 bench_drive
xdt1 0 trim1 vlogic 0 bench_drive
xdt0 0 trim0 vlogic 0 bench_drive
xpgload pgood pgood_buffered vlogic 0 bench_drive

* MACRO AND LOAD
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset 1u
xload vout 0 iset bench_load

.control
op
let vout_nominal_v = v(vout)
print vout_nominal_v
.endc
.end

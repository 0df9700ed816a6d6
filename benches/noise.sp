Perlow output noise, 10 Hz to 100 kHz
.include circuits/perlow_core.spice
.include circuits/perlow.spice
.include benches/fixture.inc
.param iload=10u
* benches/settled.py takes the operating point from a transient from rest (ngspice's optran)

* SUPPLY AND LOGIC
vsource src 0 {vdd} ac 1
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
xpgload pgood pgood_buffered vlogic 0 bench_drive

* MACRO AND LOAD
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset {iload}
xload vout 0 iset bench_load

* An estimate from .noise: ngspice's devices are silent in a transient.
.control
noise v(vout) vsource dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms

* record for the datasheet's plot (scripts/plot_datasheet.py): the density in V/sqrt(Hz)
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end

Perlow reference start-up from all nodes at 0 V
.include circuits/perlow_core.spice
.include benches/fixture.inc
.option klu
.param tramp=1u tenable=0

* SUPPLY AND LOGIC
vsource src 0 PWL(0 0 5u 0 {5u+tramp} {vdd})
xsupply src vin 0 bench_supply
vlogic vlogic 0 PWL(0 0 1u {vlogic})
venable enable 0 PWL(0 0 {tenable} 0 {tenable+20n} {vlogic})
xdref enable ref_en vlogic 0 bench_drive

* CORE WITH ITS LOADS
* The core carries the OTA, pass gate and comparator inputs it carries in the macro; a unit
* mirror on nbias reads out the reference current.
xlsref ref_en ref_en_hv ref_en_hvb vlogic vin 0 perlow_ls_up
xcore vin 0 ref_en_hv ref_en_hvb vref gate vout vref pbias nbias perlow_core
xpass vin 0 gate vout vref vref 0 ref_en_hv nbias pbias bias_ok 0 perlow_pass
xpg vref vref nbias pbias 0 bias_ok pgood_hv vin 0 perlow_pgood
xcout vout 0 cap_cmim w=365u l=365u
xprobe iprobe nbias 0 0 sg13_hv_nmos w=4u l=4u
vprobe vin iprobe 0

.control
let currents = vector(3)
* input ramp of 1 us with enable high
tran 1u 800u 0 3u uic
meas tran iref_fast avg i(vprobe) from=700u to=800u
let currents[0] = iref_fast
* input ramp of 10 ms with enable high
alterparam tramp=10m
reset
tran 5u 10.8m 0 3u uic
meas tran iref_slow avg i(vprobe) from=10.7m to=10.8m
let currents[1] = iref_slow
* enable edge on a settled input
alterparam tramp=1u
alterparam tenable=500u
reset
tran 1u 1.3m 0 3u uic
meas tran iref_edge avg i(vprobe) from=1.2m to=1.3m
let currents[2] = iref_edge
print currents
let iref_na = vecmin(currents)*1e9
print iref_na
.endc
.end

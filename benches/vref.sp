Perlow reference voltage over temperature
.include circuits/perlow_core.spice
.include benches/fixture.inc
.option klu

* One operating point at each of nine temperatures, each ngspice's transient operating point
* from rest (benches/settled.py), so that no point starts from another's state. A DC sweep of
* temperature on the extracted core left the regulating state at ss_cold (14010 ppm/K) and did
* not finish in 30 minutes at tt. The box method takes the extremes of the nine points.

* SUPPLY AND LOGIC
vsource src 0 {vdd}
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
venable enable 0 {vlogic}
xdref enable ref_en vlogic 0 bench_drive

* CORE WITH ITS LOADS
* fb sits at vref, as in regulation; the pass gate and comparator load the core as in the macro.
xlsref ref_en ref_en_hv ref_en_hvb vlogic vin 0 perlow_ls_up
xcore vin 0 ref_en_hv ref_en_hvb vref gate vout vref pbias nbias perlow_core
xpass vin 0 gate vout vref vref 0 ref_en_hv nbias pbias bias_ok 0 perlow_pass
xpg vref vref nbias pbias 0 bias_ok pgood_hv vin 0 perlow_pgood

.control
* Each point is the end of 1 ms from rest. At tt a 3 ms transient moved vref by 0.8 uV at 0, 27
* and 70 C alike, and 0.5 ms left it 0.1 mV high. Steps of 2 us gave the figures of 1 us steps
* within 1e-5 in a fifth less time (hand runs on f0b6487).
optran 0 0 0 2u 1m 0
let vrefs = vector(9)
let index = 0
foreach celsius 0 10 20 27 35 45 55 62 70
  option temp = $celsius
  op
  let vrefs[index] = v(vref)
  let index = index + 1
end
print vrefs
let vref_v = vrefs[3]
let drift_mv = (vecmax(vrefs) - vecmin(vrefs))*1e3
let tc_ppm = drift_mv*1e-3/(vref_v*70)*1e6
print vref_v drift_mv tc_ppm
.endc
.end

Perlow reference voltage over temperature
.include circuits/perlow_core.spice
.include benches/fixture.inc

* SUPPLY AND LOGIC
vsource src 0 {vdd}
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
venable enable 0 PWL(0 0 10u 0 10.02u {vlogic})
xdref enable ref_en vlogic 0 bench_drive

* CORE WITH ITS LOADS
* fb sits at vref, as in regulation; the pass gate and comparator load the core as in the macro.
xlsref ref_en ref_en_hv ref_en_hvb vlogic vin 0 perlow_ls_up
xcore vin 0 ref_en_hv ref_en_hvb vref gate vout vref pbias nbias perlow_core
xpass vin 0 gate vout vref vref 0 ref_en_hv nbias pbias bias_ok perlow_pass
xpg vref vref nbias pbias 0 bias_ok pgood_hv vin 0 perlow_pgood

* Each temperature starts from the enable edge, so no operating point is trusted.
.control
compose temps values 0 10 20 27 35 45 55 70
let values = temps*0
let index = 0
while index < length(temps)
  let t = temps[index]
  reset
  option temp = $&t
  tran 2u 400u 0 0.5u
  meas tran vlast avg v(vref) from=350u to=400u
  let values[index] = vlast
  let index = index + 1
end
let vref_v = values[3]
let drift_mv = (vecmax(values) - vecmin(values))*1e3
let tc_ppm = drift_mv*1e-3/(vref_v*70)*1e6
print values
print vref_v drift_mv tc_ppm
.endc
.end

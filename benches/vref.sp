Perlow reference voltage over temperature
.include circuits/perlow_core.spice
.include benches/fixture.inc

* benches/settled.py runs this deck first with the enable rising from 0, to settle it at the
* corner's temperature. The sweeps then leave that temperature in both directions a degree at a
* time, so each point starts from its neighbour's state; one sweep from 0 C started from the 27 C
* nodesets and left the regulating state at tt.
.param corner_temp=27
.csparam corner_temp={corner_temp}
.param enable_start={vlogic}

* SUPPLY AND LOGIC
vsource src 0 {vdd}
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
venable enable 0 PWL(0 {enable_start} 10u {enable_start} 10.02u {vlogic})
xdref enable ref_en vlogic 0 bench_drive

* CORE WITH ITS LOADS
* fb sits at vref, as in regulation; the pass gate and comparator load the core as in the macro.
xlsref ref_en ref_en_hv ref_en_hvb vlogic vin 0 perlow_ls_up
xcore vin 0 ref_en_hv ref_en_hvb vref gate vout vref pbias nbias perlow_core
xpass vin 0 gate vout vref vref 0 ref_en_hv nbias pbias bias_ok perlow_pass
xpg vref vref nbias pbias 0 bias_ok pgood_hv vin 0 perlow_pgood

.control
let extremes = vector(4)
let at27 = vector(2)
dc temp $&corner_temp 70 1
if corner_temp <= 27
  meas dc vref27 find v(vref) at=27
  let at27[0] = vref27
end
let extremes[0] = vecmax(v(vref))
let extremes[1] = vecmin(v(vref))
dc temp $&corner_temp 0 -1
if corner_temp > 27
  meas dc vref27 find v(vref) at=27
  let at27[0] = vref27
end
let extremes[2] = vecmax(v(vref))
let extremes[3] = vecmin(v(vref))
let vref_v = at27[0]
let drift_mv = (vecmax(extremes) - vecmin(extremes))*1e3
let tc_ppm = drift_mv*1e-3/(vref_v*70)*1e6
print vref_v drift_mv tc_ppm
.endc
.end

.subckt perlow vin vout gnd vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood

* LEVEL SHIFTERS
xlsref ref_en ref_en_hv ref_en_hvb vlogic vin gnd perlow_ls_up
xlspass pass_en pass_en_hv pass_en_hvb vlogic vin gnd perlow_ls_up
xlst3 trim3 t3 t3b vlogic vin gnd perlow_ls_up
xlst2 trim2 t2 t2b vlogic vin gnd perlow_ls_up
xlst1 trim1 t1 t1b vlogic vin gnd perlow_ls_up
xlst0 trim0 t0 t0b vlogic vin gnd perlow_ls_up
xlspg pgood_hv pgood vlogic gnd perlow_ls_dn

* REGULATOR
xcore vin gnd ref_en_hv ref_en_hvb fb gate vout vref pbias nbias perlow_core
xpass vin gnd gate vout fb vref pass_en_hv ref_en_hv nbias pbias bias_ok pgood_hv perlow_pass
xdiv vout fb gnd t3 t3b t2 t2b t1 t1b t0 t0b perlow_divider
xpg fb vref nbias pbias pass_en_hv bias_ok pgood_hv vin gnd perlow_pgood

* WIRE LOADS
xc1 fb gnd cparasitic c=10f
xc2 vref gnd cparasitic c=10f
xc3 gate gnd cparasitic c=10f
.ends perlow

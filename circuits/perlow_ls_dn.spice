.subckt perlow_ls_dn in out vlogic gnd

* FIRST INVERTER
* The input is the power-good output, a current-starved node that can cross mid-rail slowly,
* so both stages are long and narrow to keep the crowbar current small.
xinvp mid in vlogic vlogic sg13_hv_pmos w=0.5u l=10u ; 3 V on the gate, thick oxide
xinvn mid in gnd gnd sg13_hv_nmos w=0.5u l=10u

* SECOND INVERTER
xoutp out mid vlogic vlogic sg13_hv_pmos w=0.5u l=4u
xoutn out mid gnd gnd sg13_hv_nmos w=0.5u l=8u

* WIRES
xcmid mid gnd cparasitic c=1f
xcout out gnd cparasitic c=2f
.ends

.subckt perlow_ls_up in out outb vlogic vin gnd

* INPUT INVERTER
xinvp inb in vlogic vlogic sg13_hv_pmos w=1u l=0.4u
xinvn inb in gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* PULL-DOWNS
xset outb in gnd gnd sg13_hv_nmos w=2u l=0.45u ; beats the latch at 1.08 V against 3.0 V
xreset out inb gnd gnd sg13_hv_nmos w=2u l=0.45u

* LATCH
xlatchb outb out vin vin sg13_hv_pmos w=0.5u l=2u ; weak, so the pull-downs win
xlatch out outb vin vin sg13_hv_pmos w=0.5u l=2u

* VLOGIC ABSENT
* With vlogic at 0 both pull-downs are off and the latch would power up at random. The cap
* lifts absent with vin on a fast ramp, and the off pMOS leaks it up to vin on a slow one,
* so out is held at 0. With vlogic present the hold device keeps absent at 0.
xcouple vin absent cap_cmim w=8.2u l=8.2u ; 100 fF, about 8 times the node
xhold absent vlogic gnd gnd sg13_hv_nmos w=0.5u l=2u ; long, to leak less than the pull-up
xleak absent vin vin vin sg13_hv_pmos w=4u l=0.4u ; gate at vin, leakage pull-up only
xclear out absent gnd gnd sg13_hv_nmos w=2u l=0.45u

* WIRES
xcinb inb gnd cparasitic c=1f
xcout out gnd cparasitic c=2f
xcoutb outb gnd cparasitic c=2f
xcabsent absent gnd cparasitic c=1f
.ends

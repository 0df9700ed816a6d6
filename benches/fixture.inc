* Transient decks add .option klu after this file: the extracted core's coupling capacitors make
* the default sparse solver four times slower. .noise decks keep the sparse solver, since KLU
* breaks .noise.

* SUPPLY
* The chip's storage capacitor behind the rectifier's source resistance; both are off-chip parts.
.subckt bench_supply src vin gnd
rsource src vin 1k
cstore vin gnd 100n
.ends bench_supply

* LOAD
* 200 pF of cap_cmim and a mirror sink whose current falls to zero with vout, as the comparators' does
.subckt bench_load vout gnd iset
xcload vout gnd cap_cmim w=365u l=365u
xdiode iset iset gnd gnd sg13_hv_nmos w=20u l=4u
xsink vout iset gnd gnd sg13_hv_nmos w=20u l=4u
.ends bench_load

* LOGIC DRIVE
* A bench waveform through a kit buffer on vlogic gives a real CMOS edge at the macro's pin.
.subckt bench_drive a y vlogic gnd
xbuffer y a vlogic gnd sg13g2_buf_1
.ends bench_drive

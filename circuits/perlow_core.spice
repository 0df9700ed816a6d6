.subckt perlow_core vin gnd ref_en_hv ref_en_hvb fb gate vout vref pbias nbias
xiref vin gnd ref_en_hv ref_en_hvb pbias nbias perlow_iref
xvref vin gnd pbias vref perlow_vref
xota vin gnd fb vref nbias gate perlow_ota

* MILLER CAPACITOR
xcc gate vout cap_cmim w=58u l=58u                       ; 5 pF, unity gain near 8 kHz
.ends perlow_core

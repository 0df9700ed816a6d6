# Crossing runs

The block benches run once at the corners that the specification's input, temperature and process ranges allow beyond the three locked ones. They run outside CI, by `make crossings`, from `benches/crossings/perlow_crossings.toml`, which includes signoff/perlow.toml and adds these corners. Every figure is of the drawn core's extracted netlist (reference, diode, OTA and Miller capacitor) beside the other blocks' schematics with estimated wire loads, as in signoff/perlow.toml. A limit is shown where a row of the sign-off configuration applies, and a figure that misses it, or that no run gave, is marked FAIL. `signoff sim --corner` holds every row at the corners it names, so rows that the specification holds at one corner (the power-down current at ff_hot) are shown against their limit here too. The trim and whole-circuit benches (trim, top) and the benches of rows held at one corner (iq, noise, dropout) are not run here. signoff sim exits 1 when a row is missed, and `make crossings` fails while any figure here fails.

Run at commit 9eabd9e; table written 2026-12-20 21:46 UTC. The runs, with their exit status and minutes on one core:

    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ss_hot_16 -j 1 --out build/crossings/ss_hot_16_blocks    # exit 0, 5.5 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ff_cold_30 -j 1 --out build/crossings/ff_cold_30_blocks    # exit 0, 4.8 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ff_hot_16 -j 1 --out build/crossings/ff_hot_16_blocks    # exit 0, 5.0 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner fs_cold_16 -j 1 --out build/crossings/fs_cold_16_blocks    # exit 0, 5.2 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner sf_cold_30 -j 1 --out build/crossings/sf_cold_30_blocks    # exit 0, 6.0 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_blocks    # exit 0, 6.1 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_blocks    # exit 0, 6.1 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ss_hot_16 -j 1 --out build/crossings/ss_hot_16_loop --at iload=1u    # exit 0, 6.1 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ff_cold_30 -j 1 --out build/crossings/ff_cold_30_loop --at iload=1u    # exit 1, 8.6 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ff_hot_16 -j 1 --out build/crossings/ff_hot_16_loop --at iload=1u    # exit 0, 5.9 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner fs_cold_16 -j 1 --out build/crossings/fs_cold_16_loop --at iload=1u    # exit 0, 6.3 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner sf_cold_30 -j 1 --out build/crossings/sf_cold_30_loop --at iload=1u    # exit 0, 7.6 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_loop --at iload=1u    # exit 0, 7.1 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_loop --at iload=1u    # exit 0, 7.5 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ss_hot_16 -j 1 --out build/crossings/ss_hot_16_modes    # exit 0, 4.4 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ff_cold_30 -j 1 --out build/crossings/ff_cold_30_modes    # exit 0, 4.5 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ff_hot_16 -j 1 --out build/crossings/ff_hot_16_modes    # exit 0, 3.8 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner fs_cold_16 -j 1 --out build/crossings/fs_cold_16_modes    # exit 0, 3.6 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner sf_cold_30 -j 1 --out build/crossings/sf_cold_30_modes    # exit 0, 3.3 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_modes    # exit 0, 3.4 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_modes    # exit 0, 3.9 min
    signoff sim benches/crossings/perlow_crossings.toml events --corner ss_hot_16 -j 1 --out build/crossings/ss_hot_16_events    # exit 1, 2.7 min
    signoff sim benches/crossings/perlow_crossings.toml events --corner ff_cold_30 -j 1 --out build/crossings/ff_cold_30_events    # exit 0, 2.8 min
    signoff sim benches/crossings/perlow_crossings.toml events --corner ff_hot_16 -j 1 --out build/crossings/ff_hot_16_events    # exit 1, 2.1 min
    signoff sim benches/crossings/perlow_crossings.toml events --corner fs_cold_16 -j 1 --out build/crossings/fs_cold_16_events    # exit 1, 2.3 min
    signoff sim benches/crossings/perlow_crossings.toml events --corner sf_cold_30 -j 1 --out build/crossings/sf_cold_30_events    # exit 1, 2.2 min
    signoff sim benches/crossings/perlow_crossings.toml events --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_events    # exit 1, 2.2 min
    signoff sim benches/crossings/perlow_crossings.toml events --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_events    # exit 1, 2.1 min

## Crossings

| crossing | process, input, temperature, passives, logic supply |
|---|---|
| ss_hot_16 | ss, 1.6 V, 70 C, passives wcs, vlogic 1.08 V |
| ff_cold_30 | ff, 3.0 V, 0 C, passives bcs, vlogic 1.32 V |
| ff_hot_16 | ff, 1.6 V, 70 C, passives bcs, vlogic 1.32 V |
| fs_cold_16 | fs, 1.6 V, 0 C, passives typical, vlogic 1.08 V |
| sf_cold_30 | sf, 3.0 V, 0 C, passives typical, vlogic 1.08 V |
| ss_cold_bcs | ss, 1.6 V, 0 C, passives bcs, vlogic 1.08 V |
| ff_hot_wcs | ff, 3.0 V, 70 C, passives wcs, vlogic 1.32 V |

The mixed corners take the supply and temperature that hurt their slow device most. fs has the slow pMOS, and the pass device, the reference diode and the pMOS mirrors need the most source-gate voltage when cold, so it runs at 1.6 V and 0 C. sf has the slow nMOS, and the up-shifters' nMOS pull-downs, driven from 1.08 V, must overturn a fast pMOS latch on 3.0 V, weakest when cold, so it runs at 3.0 V and 0 C. The passives stay typical in both. The last two crossings keep the locked slow and fast corners' supply and temperature and turn the resistors and capacitors to the other extreme.

## Results

| bench | covers | figure | limit (row) | ss_hot_16 | ff_cold_30 | ff_hot_16 | fs_cold_16 | sf_cold_30 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| vref | reference voltage and slope (iref, vref) | vref_v | none | 0.99298 | 0.91389 | 0.90774 | 0.97624 | 0.92885 | 1.0156 | 0.89202 |
| vref | reference voltage and slope (iref, vref) | tc_ppm | at most 200 ppm/K (vref_slope) | 53.121 | 45.513 | 40.727 | 24.621 | 19.273 | 32.57 | 45.869 |
| ota | error amplifier (ota) | gm_us | at least 0.15, at most 0.5 uS (ota_gm) | 0.23523 | 0.33252 | 0.36607 | 0.2583 | 0.25685 | 0.32488 | 0.23996 |
| ota | error amplifier (ota) | gain_db | none | 50.87 | 53.124 | 52.654 | 50.851 | 52.341 | 50.589 | 53.026 |
| startup | reference start-up (iref) | iref_na | at least 1 nA (reference_startup) | 20.324 | 21.951 | 25.1 | 18.25 | 19.61 | 20.312 | 21.649 |
| pdn | power-down (pass, shifters, bias switches) | ipd_na | at most 20 nA (power_down_current) | 0.0449 | 0.13093 | 1.1681 | 0.74317 | 1.3715 | 0.6823 | 2.3096 |
| loop | loop at 1 uA (ota, pass, divider) | pm_deg at iload=1u |  (phase_margin_mismatch); at least 45 deg (phase_margin); at least 45 deg (phase_margin_mismatch) | 71.286..72.48(sigma 0.453) | **FAIL: 69.758** (not measured) | 63.094..64.656(sigma 0.602) | 73.223..74.42(sigma 0.459) | 73.238..74.675(sigma 0.533) | 69.251..70.76(sigma 0.575) | 70.74..71.987(sigma 0.485) |
| loop | loop at 1 uA (ota, pass, divider) | ugf_hz at iload=1u | none | 4795.5..5072.7(sigma 107) | 8355.4 | 8631.4..9164.7(sigma 199) | 5808.9..6195.7(sigma 151) | 5789.4..6122.8(sigma 147) | 7921.2..8501.7(sigma 222) | 4901.2..5179(sigma 105) |
| line | line regulation (pass, loop, reference) | dv_mv | at most 60 mV (line_regulation) | 7.8226 | 7.7485 | 8.5137 | 7.5478 | 7.5014 | 7.7899 | 8.2905 |
| loadstep | load step (pass, loop) | undershoot_mv | at most 300 mV (load_step_undershoot) | 65.725 | 49.409 | 58.038 | 52.386 | 52.555 | 51.459 | 61.478 |
| loadstep | load step (pass, loop) | vout_min_v | at least -0.1 V (vout_floor_loadstep) | -0.0047408 | -0.0077058 | -0.0046214 | -0.0053083 | -0.0041537 | -0.0041326 | -0.005262 |
| modes | mode changes (pass gate holds, shifters, pgood) | vout_peak_v | at most 1.32 V (mode_peak) | 1.2639 | 1.2779 | 1.1898 | 1.2609 | 1.21 | 1.2933 | 1.1831 |
| modes | mode changes (pass gate holds, shifters, pgood) | vout_min_v | at least -0.1 V (vout_floor_modes) | -0.0014747 | -0.0049882 | -0.0028147 | -0.0024406 | -0.0025021 | -0.0015207 | -0.0029139 |
| events | input bursts and falls, load release (boost, feedforward, clamp) | fall_dip_mv | at most 60 mV (line_fall_dip) | 56.938 | 43.87 | 44.513 | 52.157 | 55.934 | 44.254 | 56.308 |
| events | input bursts and falls, load release (boost, feedforward, clamp) | release_rise_mv | at most 60 mV (load_release_rise) | **FAIL: 83.183** (missed on the schematic) | 49.742 | **FAIL: 60.482** (missed on the schematic) | 55.333 | 41.281 | 52.499 | **FAIL: 73.189** (missed on the schematic) |
| events | input bursts and falls, load release (boost, feedforward, clamp) | vout_line_peak_v | at most 1.28 V (line_burst_peak) | **FAIL: 1.2805** (missed on the schematic) | 1.2796 | **FAIL: 1.2864** (missed on the schematic) | **FAIL: 1.292** (missed on the schematic) | **FAIL: 1.288** (missed on the schematic) | **FAIL: 1.2807** (missed on the schematic) | **FAIL: 1.2946** (missed on the schematic) |
| events | input bursts and falls, load release (boost, feedforward, clamp) | vout_line_min_v | at least 1.12 V (line_burst_low) | 1.1398 | 1.1355 | 1.1453 | 1.1443 | 1.1385 | 1.1408 | 1.1447 |

## Failures

- loop pm_deg at iload=1u, ff_cold_30: **FAIL: 69.758** (not measured) (row phase_margin_mismatch)
- events release_rise_mv, ss_hot_16: **FAIL: 83.183** (missed on the schematic), limit at most 60 mV (row load_release_rise stands in signoff/pending)
- events vout_line_peak_v, ss_hot_16: **FAIL: 1.2805** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- events release_rise_mv, ff_hot_16: **FAIL: 60.482** (missed on the schematic), limit at most 60 mV (row load_release_rise stands in signoff/pending)
- events vout_line_peak_v, ff_hot_16: **FAIL: 1.2864** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- events vout_line_peak_v, fs_cold_16: **FAIL: 1.292** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- events vout_line_peak_v, sf_cold_30: **FAIL: 1.288** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- events vout_line_peak_v, ss_cold_bcs: **FAIL: 1.2807** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- events release_rise_mv, ff_hot_wcs: **FAIL: 73.189** (missed on the schematic), limit at most 60 mV (row load_release_rise stands in signoff/pending)
- events vout_line_peak_v, ff_hot_wcs: **FAIL: 1.2946** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)

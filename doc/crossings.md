# Crossing runs

The block benches run once at the corners that the specification's input, temperature and process ranges allow beyond the three locked ones. They run outside CI, by `make crossings`, from `benches/crossings/perlow_crossings.toml`, which includes signoff/perlow.toml and adds these corners. Every figure is from the schematic with estimated wire loads. A limit is shown where a row of the sign-off configuration applies, and a figure that misses it, or that no run gave, is marked FAIL. `signoff sim --corner` holds every row at the corners it names, so rows that the specification holds at one corner (the power-down current at ff_hot) are shown against their limit here too. The trim and whole-circuit benches (trim, top) and the benches of rows held at one corner (iq, noise, dropout) are not run here. signoff sim exits 1 when a row is missed, and `make crossings` fails while any figure here fails.

Run at commit f7846be; table written 2026-12-20 05:17 UTC. The runs, with their exit status and minutes on one core:

    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ss_hot_16 -j 1 --out build/crossings/ss_hot_16_blocks    # exit 0, 4.0 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ff_cold_30 -j 1 --out build/crossings/ff_cold_30_blocks    # exit 0, 4.4 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ff_hot_16 -j 1 --out build/crossings/ff_hot_16_blocks    # exit 0, 3.0 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner fs_cold_16 -j 1 --out build/crossings/fs_cold_16_blocks    # exit 0, 3.5 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner sf_cold_30 -j 1 --out build/crossings/sf_cold_30_blocks    # exit 0, 4.7 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_blocks    # exit 0, 3.8 min
    signoff sim benches/crossings/perlow_crossings.toml vref ota startup pdn line loadstep --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_blocks    # exit 0, 3.1 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ss_hot_16 -j 1 --out build/crossings/ss_hot_16_loop --at iload=1u    # exit 0, 0.6 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ff_cold_30 -j 1 --out build/crossings/ff_cold_30_loop --at iload=1u    # exit 0, 0.7 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ff_hot_16 -j 1 --out build/crossings/ff_hot_16_loop --at iload=1u    # exit 0, 0.6 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner fs_cold_16 -j 1 --out build/crossings/fs_cold_16_loop --at iload=1u    # exit 0, 0.6 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner sf_cold_30 -j 1 --out build/crossings/sf_cold_30_loop --at iload=1u    # exit 0, 0.5 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_loop --at iload=1u    # exit 0, 0.7 min
    signoff sim benches/crossings/perlow_crossings.toml loop --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_loop --at iload=1u    # exit 0, 0.6 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ss_hot_16 -j 1 --out build/crossings/ss_hot_16_modes    # exit 1, 4.7 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ff_cold_30 -j 1 --out build/crossings/ff_cold_30_modes    # exit 1, 5.1 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ff_hot_16 -j 1 --out build/crossings/ff_hot_16_modes    # exit 1, 4.9 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner fs_cold_16 -j 1 --out build/crossings/fs_cold_16_modes    # exit 1, 4.9 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner sf_cold_30 -j 1 --out build/crossings/sf_cold_30_modes    # exit 1, 5.2 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_modes    # exit 1, 5.9 min
    signoff sim benches/crossings/perlow_crossings.toml modes --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_modes    # exit 1, 5.1 min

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
| vref | reference voltage and slope (iref, vref) | vref_v | none | 0.99308 | 0.91401 | 0.90787 | 0.97635 | 0.92895 | 1.0157 | 0.8921 |
| vref | reference voltage and slope (iref, vref) | tc_ppm | at most 200 ppm/K (vref_slope) | 52.773 | 45.528 | 40.589 | 24.336 | 18.981 | 32.601 | 45.581 |
| ota | error amplifier (ota) | gm_us | at least 0.15, at most 0.5 uS (ota_gm) | 0.23523 | 0.33252 | 0.36607 | 0.2583 | 0.25685 | 0.32488 | 0.23996 |
| ota | error amplifier (ota) | gain_db | none | 50.87 | 53.124 | 52.653 | 50.851 | 52.341 | 50.589 | 53.026 |
| startup | reference start-up (iref) | iref_na | at least 1 nA (reference_startup) | 20.35 | 21.985 | 25.14 | 18.278 | 19.637 | 20.346 | 21.676 |
| pdn | power-down (pass, shifters, bias switches) | ipd_na | at most 20 nA (power_down_current) | 0.036684 | 0.95236 | 0.42551 | 0.45216 | 0.018014 | 0.44902 | 0.85132 |
| loop | loop at 1 uA (ota, pass, divider) | pm_deg at iload=1u | at least 45 deg (phase_margin) | 72.317 | 70.097 | 64.682 | 74.236 | 74.058 | 70.629 | 71.925 |
| loop | loop at 1 uA (ota, pass, divider) | ugf_hz at iload=1u | none | 4947.9 | 8440.8 | 8954.4 | 6025.8 | 5999.9 | 8254.4 | 5048 |
| line | line regulation (pass, loop, reference) | dv_mv | at most 60 mV (line_regulation) | 7.8109 | 7.8806 | 8.1392 | 7.7765 | 7.7568 | 7.9486 | 7.8655 |
| loadstep | load step (pass, loop) | undershoot_mv | at most 300 mV (load_step_undershoot) | 67.005 | 49.809 | 59.529 | 53.774 | 53.254 | 51.03 | 65.688 |
| loadstep | load step (pass, loop) | vout_min_v | at least -0.1 V (vout_floor_loadstep) | -0.0034532 | -0.0024596 | -0.004502 | -0.0016382 | -0.0040923 | -0.0019994 | -0.0044144 |
| modes | mode changes and bursts (pass gate holds, shifters, pgood) | vout_peak_v | at most 1.32 V (mode_peak) | 1.2935 | 1.2345 | 1.204 | 1.268 | 1.2622 | 1.3173 | 1.2416 |
| modes | mode changes and bursts (pass gate holds, shifters, pgood) | vout_min_v | at least -0.1 V (vout_floor_modes) | -0.0016494 | -0.003424 | -0.0026039 | -0.0015468 | -0.0025934 | -0.0018751 | -0.00285 |
| modes | mode changes and bursts (pass gate holds, shifters, pgood) | vout_line_peak_v | at most 1.28 V (line_burst_peak) | **FAIL: 1.6213** (missed on the schematic) | **FAIL: 1.3353** (missed on the schematic) | **FAIL: 1.3574** (missed on the schematic) | **FAIL: 1.547** (missed on the schematic) | **FAIL: 1.5325** (missed on the schematic) | **FAIL: 1.5655** (missed on the schematic) | **FAIL: 1.3378** (missed on the schematic) |
| modes | mode changes and bursts (pass gate holds, shifters, pgood) | vout_line_min_v | at least 1.12 V (line_burst_low) | 1.1473 | 1.1351 | 1.1358 | 1.1473 | 1.1464 | 1.1475 | **FAIL: 1.1075** (missed on the schematic) |

## Failures

- modes vout_line_peak_v, ss_hot_16: **FAIL: 1.6213** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- modes vout_line_peak_v, ff_cold_30: **FAIL: 1.3353** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- modes vout_line_peak_v, ff_hot_16: **FAIL: 1.3574** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- modes vout_line_peak_v, fs_cold_16: **FAIL: 1.547** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- modes vout_line_peak_v, sf_cold_30: **FAIL: 1.5325** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- modes vout_line_peak_v, ss_cold_bcs: **FAIL: 1.5655** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- modes vout_line_peak_v, ff_hot_wcs: **FAIL: 1.3378** (missed on the schematic), limit at most 1.28 V (row line_burst_peak stands in signoff/pending)
- modes vout_line_min_v, ff_hot_wcs: **FAIL: 1.1075** (missed on the schematic), limit at least 1.12 V

# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept. Runs are
named by bench and corner (`signoff sim signoff/perlow.toml BENCH --corner tt`) unless stated.

## Operating points settled in the wrong state
The first trim search took one `.op` per code and condition. At tt, 4 of its 18 check points
returned vout near 0 V: gmin and source stepping failed, and ngspice's fallback transient
operating point left the reference at zero current, where nothing edge-triggered starts it.
The loop, noise and line benches failed the same way at other corners, even with nodesets on
the bias nodes and 1 to 10 Tohm shunts on every node (each setting passed at one corner and
failed at another). A noise run on such a state read 4 uVrms, because the loop was not
regulating; from a settled state the same bench reads 276 uVrms at tt. Fix: every figure now
comes from a state the circuit reaches as it does in use. The trim search and the line and
dropout benches are transients that start from power-down and raise the enables; the .ac,
.noise and .dc benches (loop, noise, vref) first run as such a transient and take every
node's settled voltage as a nodeset (benches/settled.py).

## Timestep too small at trim-code and enable edges
Transients stopped with 'timestep too small' at node vin, at the instants a trim code changed
or the enable rose, in 18 of 30 trim runs and in single runs of other benches. Causes: the
default current and charge tolerances (1 pA, 1e-14 C) are coarse for nanoamp nodes, steps of
up to 2 us jumped across the power-good comparator's snap, and the comparator's hysteresis
devices left their drain floating while switched out, with a pull-up that made the snap a
nanosecond edge. Fixes: abstol 1e-15, chgtol 1e-16 and trtol 1 for every simulation (set once
in signoff/perlow.toml), steps of at most 0.5 us, the hysteresis devices returned to the
mirror's diode while out, and a 40 nA current-starved pull-up in the comparator's output.

## Large-signal response: input bursts, input falls and load release
In the first cut every event that must move the pass gate quickly carried vout out of its
window (events bench, code 8, tt): a burst from 1.6 V to 3.0 V at 1 uA peaked at 1.328 V, the
input falling from 3.0 V to 1.6 V dipped vout by 243 mV at 10 uA and 241 mV at 20 uA, and a
20 to 1 uA release with a 10 us edge lifted it by 93 mV. Cause: the gate moves only at the OTA's
current through the 5 pF Miller capacitor, Cc x 14 mV/us = 70 nA for the bench's input slope,
and the degenerated pair gives that only at about 200 mV of error at fb. A release needs the
pass device's Vsg to fall by 155 mV at tt (moderate inversion at 20 uA), and Cc carries the gate
with vout until the OTA moves it.

Attempts, with their figures from `signoff sim signoff/perlow.toml events --corner C` (trimmed
code; fall dip, release rise, burst peak, burst low at tt / ss_cold / ff_hot):
1. line_burst_peak, attempt 1 (first cut): an overshoot comparator adding 40 nA of gate
   pull-up. 1.327 V from 1.6 V and 1.539 V from 1.15 V at tt, 1.639 V at ss_cold (modes bench,
   code 8). Larger fixed pull-ups (200 nA) threw the gate past its mark and vout dipped to
   1.058 V; a 3 to 8 pF capacitor from vin to the gate gave 1.287 to 1.483 V; a
   comparator-driven shunt on vout chattered down to 0.87 V.
2. line_burst_peak attempt 2, line_fall_dip and load_release_rise attempt 1: a slew boost, an
   input-slope feedforward and an anti-windup clamp in `perlow_pass`, the OTA unchanged, on the
   schematic core: 26.6 / 43.2 / 50.9 mV, 41.0 / 46.2 / 36.7 mV, 1.271 / 1.300 / 1.260 V,
   1.135 / 1.146 / 1.131 V. Every row met but line_burst_peak at ss_cold, where the burst from
   the sagged rail is the worst case. On the extracted core the same circuit gave 66.1 mV,
   38.1 mV and 1.298 V at tt: the reference dips while vin falls (see 'Reference dip on the
   extracted core' below).
3. line_burst_peak attempt 3: the clamp 20 times wider (10/0.5 um), to hold the sagged rail's
   gate closer to its working point. Extracted core: 66.1 / 77.9 / 65.8 mV, 38.1 / 41.4 /
   36.1 mV, 1.287 / 1.317 / 1.267 V, 1.121 / 1.118 / 1.122 V. The wide clamp conducts while a
   falling input pulls the gate down at 1.6 V, so the dips grew and the burst from the sagged
   rail was no lower; it was dropped.
4. line_fall_dip attempt 2: the feedforward raised from 70% to 85% of Cc (0.54 pF). Development
   runs of the events deck's first fall at code 8 on the extracted core: 58.8 / 78.5 / 57.6 mV.
   Kept. 95% (0.66 pF) over-compensated and rang: 68.7 mV at tt.
5. line_fall_dip attempt 3: pbias's wiring shielded with vin (see 'Reference dip on the
   extracted core' below), with the boost's dead zone widened to 0.65 of its tail and the
   feedforward's idle lowered to 0.6 nA, which the limit cycle below required. Figures in the
   README's table, from the CI run.

Variants on the way, each a development run of the events deck at code 8 (fall dip at 10 uA,
release rise, burst peak from 1.6 V), not kept:
- A dead-zone boost alone (one pair, 100 nA tail, output 10 to 16 times the excess over 0.6 of
  the tail): fall dip 65, 76 and 59 mV, release 40, 43 and 37 mV at tt, ss_cold and ff_hot, and
  at ss_cold the burst reached 1.322 V. With the boost engaged the loop's unity gain rises far
  above the 1 uA output pole: after the burst at ss_cold and after a fall at ff_hot vout went
  into a relaxation oscillation of about 25 mV at fb.
- The same boost with a 40 nA tail and a 25 times mirror: dip 86 mV, release 82 mV at tt. The
  diode nodes start from off, and 40 nA charges their mirrors' gates too slowly.
- The anti-windup clamp first had its bulk at vout: with the gate above vout at a 3.0 V input
  its drain forward-biased that well, and the burst peaked at 1.78 V. Its bulk is now at vin.
- A 5 pF capacitor from vin to the gate beside the boost: release 123 mV at tt, because the
  boost must then move the gate against vin as well.
- The feedforward with 0.5 um output mirrors: their output conductance differs by side at
  3.0 V, and vout sat 28 mV low at 20 uA before any event. Output mirrors now share the diodes'
  2 um length.
- The feedforward idling at 0.6 nA with a 4 times mirror: fall dip 72 mV, since a small idle
  current needs more input swing before the mirror answers. A current subtraction before the
  output mirror, which removes the idle output, slowed it the same way (dip 66 to 70 mV).
- After a rise the falling side's sensing node is left near 0.75 V and recovers over 500 us;
  its missing idle current leaves a net gate pull-up that holds the boost near its threshold.
- With the boost's dead zone at 0.6 of its tail and the feedforward idling at 1 nA a side, the
  extracted regulator at tt, 2.3 V and 1 uA ran into a 25 kHz, 12 mV limit cycle with no event
  at all: the two feedforward outputs' idle currents differ with their drain voltages (the
  nMOS output sits at the gate, near vin - 0.6 V), the OTA holds the difference at about -11 mV
  at fb, next to the boost's -14 mV edge, and the boost's gain makes the loop unstable there.
  It also stretched trim runs to over 15 CPU minutes and stopped one with 'timestep too small'.
  Fix: the dead zone at 0.65 of the tail (22 mV) and the feedforward at 0.6 nA a side; the
  static error stays near -10 mV, and settled development runs at 2.3 V and 1 uA (nominal, tt,
  ss_cold and ff_hot) showed under 1 mV peak-to-peak.

## Divider pole below the loop budget
The feedback tap's pole fell to 51-77 kHz at codes 8 and 15 (tt, ss_cold), under the plan's
80 kHz. Cause: rhigh's own area capacitance; the string alone reaches only 115 kHz at code 8.
Fix: a 1.5 pF cap_cmim from vout to fb inside the divider.

## Level shifter powered up high with vlogic absent
Without a defined state, the latch of `perlow_ls_up` came up with out at vin at tt (1 us
ramp), at ss with 3.0 V (10 ms ramp) and at ff (1 us ramp). Cause: with vlogic at 0 V both
pull-downs are off and the latch's own imbalance decides. Fix: a node coupled to vin by 100 fF,
held low by an nMOS on vlogic, which clears out while vlogic is absent.

## Down-shifter crowbar current
The first `perlow_ls_dn` drew 148 nA peak at ff_hot from a slowly moving pgood_hv. Cause: the
first stage crosses mid-rail slowly, so the second stage conducts for long. Fix: longer devices
(first-stage pMOS 10 um, second stage 4u/8u): 105 nA peak and 1.6 nA on average.

## Sequencer unknown after reset in co-simulation
In d_cosim, ref_en rose before en. Cause: vvp starts with rst_n already 0, so a reset held from
time 0 never gives the flops an edge, and an unknown synchronised en took the set branch. Fix:
the co-simulation fragment ORs a 1 ns pulse into rst_n, the edge a held reset has in silicon.
The shim also reported time reversals at output edges with the default 1 ns delay; a 10 ns
delay removed them.

## Reference dip on the extracted core when the input falls
With the drawn core in place of the schematic, the input falling from 3.0 to 1.6 V at 10 uA
dipped vout by 66 mV at tt and 78 mV at ss_cold (development runs of the events deck at code 8,
schematic neighbours), against 35 and 50 mV with the schematic core. vref itself fell by 28 to
34 mV, against 13 mV. Cause: pbias, the gate of every pMOS mirror, must follow vin, and its
wiring put 96 fF on nets that do not (nbias, vref, nsource, md, kick) and 20 fF on gnd; in a
14 mV/us ramp the diode supplies that charge out of its own current, every mirror's current dips
by about 10% and vref with it. Fix kept: pbias is routed beside vin and over vin-tied Metal1,
which moves its wiring capacitance to vin (40 fF to other nets, 16 fF to gnd, 89 fF to vin).
Tried and dropped: copying the feedforward's currents into pbias from `perlow_pass`; at 1:1 the
idle currents did not cancel, vout moved by 21 mV before any event, and at 2:1 the reference
collapsed.

## Slow simulations of the extracted core
A transient of the macro with the extracted core took 4.2 times the schematic's CPU time for the
same number of time points; replacing its 116 resistor segments by ideal resistors saved only
20%. The cost is the sparse solver on a matrix filled by 1160 coupling capacitors. Fix: the
transient decks set `.option klu`, which brought the ratio to 1.7. The .noise deck keeps the
default solver.

## vref bench left the regulating state over temperature
Once the core's wire loads were removed, the vref bench's DC sweep from 0 to 70 C read 13928
ppm/K at tt. Cause: the sweep started at 0 C from nodesets taken at the corner's temperature and
settled in another state. Fix: the sweeps leave the corner's own temperature in both directions
a degree at a time, so each point starts from its neighbour.

## Trim search cost
The first trim bench stepped through all 16 codes and woke the macro four times, 141 of CI's
215 core-minutes. Successive approximation (code 8, one trial a lower bit, the result's
neighbour) with the 27 C check continuing the search's transient, input steps that overdrive
the source for one to two storage time constants, and 0.5 us steps still took 4.5 core-minutes
a run at tt (samples 1 and 2, `signoff sim signoff/perlow.toml trim --corner tt --samples 2`),
2.8 at ss_cold and about 25 at ff_hot (sample 1); tt sample 7 stopped (next entry). Against much
longer settling intervals its check points had moved by at most 0.4 mV and no code changed
(sample 1 at each corner).

Now the search predicts the code from the taps at code 8 and measures it, with one more code
only where a neighbour's estimate comes within 2 mV of beating it (benches/perlow_command.py
states the rule). Estimates from a measured code one step away were within 0.2 mV (tt sample 7,
codes 6 and 7); estimates from code 8's wake-up missed by up to 6 mV there, since that figure is
still moving at 500 us (1.2251 V, and 1.2192 V at 780-800 us), which is why the chosen code is
always a measured one. Each
measured code has a transient of its own, 800 us from power-down with the code held, about
where a trial ended in the old search (code 7 of tt sample 7 read 1.20224 V at 780-800 us so,
and 1.20193 V in the old search's trial, a step from code 6 at 800 us read at 930-950 us), and
the search ends as soon as no code is wanted. Only vout, vref and the taps are saved, and the
maximum step is 1 us. With every code held from power-down (next entry), `signoff sim
signoff/perlow.toml trim --corner C --samples 2 -j 2` took 4m44s of CPU for its two runs at tt
(the old bench 9m07s), 4m47s at ss_cold (5m33s) and 4m19s at ff_hot (sample 1 alone took about
25 CPU minutes before), and tt sample 7, run by hand on signoff's header and netlist with seed 7,
148 s. Every code stayed the same and every check point within 0.11 mV (tt and ss_cold samples
1 and 2, ff_hot sample 1). With DR-7's repeat then made as long as the search's code-8 transient
(a 500 us repeat read up to 0.6 uV apart, which signoff takes for a figure not in mV), `--corner tt
--samples 10 -j 2` took 23m13s of CPU, 111 to 168 s a run, with codes 6 to 10 (sample 7: code 7)
and every trim row met.

## Timestep too small in the trim check, tt sample 7
CI's tt sample 7 stopped with 'timestep too small'. Reproduced with the old bench (seed 7):
"Timestep too small; time = 0.00196257, timestep = 6.25e-19: trouble with node vin", in the 27 C
check at 1.6 V and 1 uA; the run took 10.5 CPU minutes. From the search's code step to 7 on, ngspice
took about 30 Newton iterations a time point and cut its step from 0.5 us to 62.5 ns over and
over, although the circuit was all but settled. Short runs of that sample (code 7, 27 C, 2.3 V,
10 uA, 0.5 us steps) show the cause:

| run | iterations / time points | CPU |
| --- | --- | --- |
| code 7 from power-down, 800 us, KLU | 10082 / 3720 | 20 s |
| code 7 from power-down, a 10 to 20 uA load step at 502 us | 10117 / 3731 | 18 s |
| code 8 from power-down, 7 from 502 us (netlist PWL), 1 ms, KLU | 137890 / 8153 | 321 s |
| the same with the step set by alter during a pause | 137671 / 8136 | 306 s |
| code 6 from power-down, 7 from 502 us, 800 us, KLU | 81946 / 5917 | 190 s |
| the same with the sparse solver | 10755 / 3911 | 81 s |

Every node stood within 1 mV of the run that woke at code 7. KLU refactors with the pivot order of
its last full factorization and never pivots again unless a refactor fails; ngspice passes it no
pivot tolerance. A code step swaps which transmission gates of the tree are on, so that order no
longer fits the matrix, and the solves lose the accuracy that Newton needs at abstol 1e-15. Each
new transient factors afresh. Fix: no figure follows a code step inside a transient. Every
searched code and every check temperature, 27 C included, is a transient of its own from
power-down with its code held; at 27 C the points keep the times they had when they followed
the search, so the first one has the same history.

## Power-good thresholds and ready
- ready stayed high for 122 to 153 us after pgood fell, because the sequencer filtered both
  edges. pgood low now clears its synchroniser, the good-sample count and ready at once
  (rst_n & pgood); release still passes the synchroniser and three high samples.
- A width-ratio offset set pgood's trips in the first cut. Its size follows n UT, so the trips
  moved from 0.83 to 1.33 times their typical distance over the corners, and the falling trip
  at ff_hot sat 0.4% above the 1.12 V equivalent. Fix: an equal pair with its offsets from rppd
  source resistors (6.5 segments of iref's R on the vref side; half a segment on the fb side,
  shorted while pgood is high, for the hysteresis).
- A resistor of 13 half segments stopped the pgood bench at ff_hot sample 5 with 'timestep too
  small' inside it. Whole segments fixed it.
- The pgood bench first lowered the input over 100 us; at ff_hot vout dipped through the falling
  trip in that fall. It now sags over 300 us and takes each trip from the last crossing.
- The ready row first read 0 V at ss_cold: before the co-simulation's start edge the bridge
  shows ready as vlogic/2, which the kit buffer passed as 0.595 V. ready is judged from 1 us on.
- Open: with the falling trip near 97% of the output, the 10 to 20 uA load step at ss_cold dips
  vout to 1.174 V, under the trip, and ready falls for about 167 us while vout stays inside the
  window.

## Start-up kick through the slew boost (mode_peak)
The modes bench's case 'vlogic absent while the rail rises, then present' read 1.793 V at tt
and 2.991 V at ff_hot (CI run of 2b0db7f; extracted core), where the first cut read 1.247 V.
Cause, from the case's waveforms at tt: when vlogic arrives, ref_en and pass_en rise together
with the rail already up. The reference's start-up kick throws pbias to 0.2 V and nbias to
0.66 V for about a microsecond (vref reaches 1.79 V and settles over some 40 us). The kicked
nbias ran the boost's tail some 200 times over, and its 16 times sink pulled the gate to 0.3 V
in 0.5 us, against the bias-good hold, which the same kick had released: the bias-good sense's
pull-down also sat on nbias, so bias_ok rose at once. vout reached 1.79 V.
Fix: the pass block's nMOS gates take nbias through 10 Mohm (nbf, which starts from 0 V at each
enable and rises in about 2 us, after the kick), so the boost, the feedforward and the sense's
pull-down never see the kick; and bias_ok now rises on a 10 nA pbias current into 0.34 pF, so
the gate is released 60 to 110 us after ref_en, once vref has settled. Modes bench after the
fix (development runs): 1.225 V at tt, 1.270 V at ff_hot. A slow pull-up alone (bias_ok on the
pbias current, nbias unfiltered) left 1.793 V: the kicked pbias drove that current too.

## Operating points of the loop, noise and vref benches on the extracted core
- The loop bench at 1 uA found no regulating operating point at tt and ss_cold (CI run of
  2b0db7f). Its warm-up transient had settled, but Newton from that state's nodesets stopped at
  a singular matrix (a node of the split R), gmin and source stepping failed, and ngspice's
  fallback transient operating point ramped the bench supply through its 1 kohm and 100 nF
  faster than they charge, so the point it returned had vin at 0.18 V. The warm-up also hid a
  slow node: the feedforward's vfall is left high by the rail's rise and takes about 2 ms to
  return on its 0.6 nA sink, so the warm-up's 1.5 ms ended with vout 13 mV low and fb 10 mV
  under vref, an error earlier notes blamed on the feedforward's idle mismatch. Settled, fb is
  within 1 mV of vref. Fix: benches/settled.py drops the warm-up and its nodesets and sets
  ngspice's transient operating point alone (optran, no Newton from a guess, 3 ms from rest).
  Loop bench after the fix (development runs, tt): 72.0 deg at 1 uA and 88.2 deg at 20 uA.
- The vref bench's DC sweep over temperature on the extracted core read 14010 ppm/K at ss_cold
  (the sweep left the regulating state) and did not finish in 30 minutes at tt (CI run of
  2b0db7f). Fix: nine operating points, at 0, 10, 20, 27, 35, 45, 55, 62 and 70 C, each a
  transient operating point from rest, with the box method over the nine. ss_cold after the fix:
  53.2 ppm/K (development run).

## Feedforward sides left off after a move the other way
Each feedforward side senses vin's slope on a capacitor node that a move the other way leaves
behind: a rise lifts vfall above its 0.1 V idle, a fall leaves vup above vin, and the 0.6 nA
sinks alone took 2 to 8 ms to return them. Meanwhile one side idled and the other did not, so
their idle outputs (8 x 0.6 nA each) no longer cancelled: vout sat 13 mV low after start-up,
fb 16 mV above vref after a fall, and a burst from the sagged rail found the up side off, left
the lifting to the boost and relaxed through both boost sides (events deck at tt, code 7, on
the extracted core, development runs). Fix: vup's sink is a copy of the fall side's current, so
the two sides idle together and a falling vin pulls vup down with it; a diode stops vfall near
0.55 V after a rise. Tried and dropped: a low-Vt diode on vfall (sg13_lv, 0.15/1 um), which
drew 0.9 nA at vfall's idle at tt and 34 nA at ff_hot; the fall side mirrored that onto the gate.

## Slew boost held on by mismatch at ss_cold
The loop bench's mismatch samples at ss_cold and 1 uA (5 fixed seeds, development run after the
settled-bench mend) held the boost's down side on in 2 of 5 samples while the loop regulated:
diode Vsg 551 mV with fb only 3 mV under vref, phase margin 1.7 deg in sample 4. The row
phase_margin_mismatch runs at tt, where every sample passed (71 to 76 deg). Cause: the dead zone
is the ratio of the dead-zone sources to the tail, 0.65, and a 10% error in it moves the 22 mV
edge by half; with the sources on pbias and the tail on nbias, that ratio crossed the core's
pMOS and nMOS mirrors as well as the block's own devices. A pair and sources of four times the
area left sample 4 at 365 mV. Fix: the sources mirror a replica of one tail unit inside the
block (tail units 8/8 um, sources 2.6/8 um over a 2/8 um diode). Sample 2 and 4 afterwards:
89 mV and 58 mV, 76.3 and 77.1 deg; all five under 90 mV. Wide sources (13 x 1/4 um) kept the
band but slowed the diode nodes: on the block of 3c8c2c7 they grew the fall dip from 61 to 85 mV
and the release rise from 33 to 48 mV (events deck, tt, code 7); the sources are now narrow.

## Burst from the sagged rail under the window
With the pass block as committed at 3c8c2c7, the events deck at tt and code 7 read 1.099 V after
the burst from the sagged rail (row line_burst_low, at least 1.12 V), the committed block of
2b0db7f 1.112 V at the same code. Cause: the boost's up side, at 16 times its diode, lifted the
gate at up to 67 mV/us, four times vin's slope; the gate overshot, vout fell under the window
and the boost's two sides took turns. Fix: the up side's output halved (8 times); with the
feedforward mend above, 1.120 V, and 1.128 V with the replica dead zone. A quarter (4 times)
gave 1.142 V but a release rise of 69 mV; the down side halved as well gave 1.110 V.

## Load release: attempts on the rise after 20 to 1 uA (row load_release_rise)
Figures are the rise of vout over its settled value after the release, extracted core, events
bench at the trimmed code (tt / ss_cold / ff_hot).
1. Slew boost, feedforward and clamp (2b0db7f): 52.5 mV at ss_cold in a development run and
   73.1 mV at ff_hot in CI; the row was never met at every corner.
2. The up side's output halved, the dead zone from a local replica and the feedforward's idles
   coupled (a2eb774): 60.7 / 65.6 / 61.6 mV (development runs; tt from the events deck at code 7).
   The halving was needed for line_burst_low, the replica for the loop's mismatch at ss_cold.
3. The dead zone narrowed from 0.65 to 0.625 of the tail (sources 2.5/8 um): 51.8 mV at tt, but
   mismatch sample 2 at ss_cold and 1 uA then held the boost's diode at 275 mV while the loop
   regulated (89 mV at 0.65); not kept. The release needs the up side's edge nearer than the
   mismatch of the dead zone allows.

## ready high over a dip under the window at ff_hot
The clean-clone run of .ci/run at 777962c stopped the top bench at ff_hot: ready rose 3 times,
not 4, because the 60 us source dropout no longer took pgood down. The rail falls there from
3.0 V at 30 mV/us; vout dipped to 1.0995 V at 7 us into the dropout and sat at 1.13 to 1.145 V,
near pgood's falling trip, so ready stayed high over a dip 20 mV under the window (row
ready_valid allows only pgood's 16 us). Cause: the feedforward's fall side idled at 0.6 nA and
needed its common-gate device's source some 0.25 V lower before it carried the fall's current,
about 8 us of lag at that slope; vref itself fell by 33 mV during the fall. A deck of that
dropout alone at ff_hot (code 11, development runs): 1.100 V as committed; a stronger boost sink
(6 for 4) 1.100 V; a narrower down-side dead zone 1.103 V; the feedforward at 97% 1.105 V;
the feedforward idling at 1.2 nA 1.123 V (1.8 nA 1.120 V, 2.4 nA 1.118 V); 1.2 nA and 97%
together 1.132 V, kept. On the events deck at tt and code 7 the same change took the fall dip
from 86 to 55 mV and the lowest vout after the sagged burst from 1.128 to 1.136 V.

## Wake-up stretched by the feedforward's restart at ss_cold
The clean-clone run of .ci/run at 1e973bc read a wake-up of 579 us at ss_cold (at most 500 us);
the top bench's output rose by 27 mV some 800 us into the burst with no event outside. Cause:
the rail's rise at wake-up left vfall at its diode (0.65 V at ss_cold); when it returned, about
300 us later, the fall side's idle output (9 x 1.2 nA) arrived at once while vup slewed down to
its own idle on 1.2 nA, and the gate was pulled down until it did. With the 0.6 nA idle of
a2eb774 the same lift stayed inside the 2% band (wake 289 us). Fix: vfall is held at 0 V while
the bias-good sense reads no bias, so both sides idle before the gate is let go. Top bench after
the fix (development runs): 289 us at ss_cold, 244 us at tt. In the loop bench's mismatch samples
at ss_cold, outside the rows, sample 2 then held the boost's diode at 417 mV (phase margin
58.7 deg): the feedforward's doubled idle doubles its sides' mismatch at the gate.

## Slew boost held on by mismatch at ss_cold, after the feedforward's idle was doubled
The loop bench's mismatch sample 2 at ss_cold and 1 uA (development run of 8edf0b5) held the
boost's down side at 417 mV while the loop regulated, with fb 26.0 mV under vref (58.7 deg).
Cause, from that sample's operating point with a current injected at the gate: the
feedforward's two sides differed by 1.45 nA (10.70 nA up, 9.24 nA down), worth 6.5 mV at fb
through the error amplifier's 0.22 uS; the other 19.6 mV is the error amplifier's own offset,
mostly its pMOS mirror's mismatch seen through the degenerated pair. The boost's edge sits near
24 mV at ss_cold, so the feedforward's share tipped it. Of the sides' mirrors the single 1/2 um
units count most (sigma of Vt 4.9 mV for the nMOS, 3.2 mV for the pMOS: 10 to 16% of current
in weak inversion); the sink copy xffus read 1.44 times the fall side's diode.
Tried (loop bench at ss_cold, 5 samples, and the events deck at tt and ss_cold; development
runs):
1. xffus and vup's diode as single 3/6 um devices: the nMOS carried 1.9 times a unit's current,
   the boost sat at 608 mV in every sample. Not kept.
2. Both as nine 1/2 um units, three in series of three, and the boost's pair at 8/4 um: sample 2
   at 88 mV, but the fall dip grew from 49.9 to 53.8 mV at tt (57.6 mV at ss_cold) and the
   release rise by 3 mV. With the pair back at 4/2 um: 78 mV, the release unchanged, the fall
   dip still 3.6 mV larger: xffus's nine gates on fsink slow the fall side.
3. Kept: vup's diode alone as the 3 x 3 stack, where the 0.54 pF sets the node's pace. Sample 2
   at 85.8 mV (fb 21.6 mV under vref), every sample under 90 mV at tt, ss_cold, ff_hot and the
   crossing sf_cold_30 (all phase margins 62.7 deg or more); the events figures within 0.6 mV
   of the committed block's. Rows phase_margin_mismatch and boost_idle_mismatch now hold at
   ss_cold as well as tt; ff_hot (76.6 mV, 62.7 deg) is run outside CI for the time.
What is left: sample 2 sits about 3 mV inside the edge at ss_cold. The error amplifier's offset
(about 7 mV sigma at 0 C) is the larger part and is fixed by the drawn core; a trip point
referred to the amplifier's own balance rather than to vref was not tried.

## Events deck started from a rail still rising
The events deck's operating point came from Newton, and where gmin and source stepping failed
it fell back to ngspice's transient operating point, which returned vin at 0.29 V whatever the
.ic on vin said. The rail then rose through the first 500 us, the rise lifted the feedforward's
vfall, and the first fall at 0.6 ms found the fall side not yet idling. Which path Newton took
changed with unrelated netlist edits: the committed block read a 54.0 mV fall dip at ss_cold
and code 5, a variant with one more stacked device 91.5 mV at code 4 (development runs). Every
clean-clone CI figure of line_fall_dip so far was taken this way at tt (58.6 mV on 8edf0b5);
from a settled rail the same block reads 49.9 mV at tt. Fix: the deck's operating point is the
transient from rest alone (benches/settled.py's optran, vin charged through the bench's 1 kohm
for 2 ms in power-down), and a log without its success line fails the bench. The crossing
sf_cold_30, where the fall dip read 82.5 mV, reads 55.9 mV this way (development run); ff_cold_30,
for which the .ic had been added, runs.

## No operating point for the loop at ff_cold_30, mismatch sample 2
The crossing runs of 9eabd9e stopped the loop bench at ff_cold_30, sample 2: ngspice's transient
operating point ended with 'timestep too small' at vin. Not mended. By hand, with a supply ramp
added to that transient the deck converged, to two different states: with 20 us, fb 12.4 mV
under vref and 69.6 deg; with 100 us, fb 3.6 mV over vref and 23.8 deg, the bench's load mirror
at another voltage. Both states held over a 6 ms transient. Which, if either, the product would
reach has not been worked out; the row stands in signoff/pending (crossing_loop_ff_cold_30).

## The slew boost's output mirrors are not their area ratios
Found by the Verilog-A model's block sweep (benches/model.py, sweeps.sp: fb swept 0.3 V either
side of vref with the gate held 0.6 V under a 1.8 V input; development run of b04116f at tt).
By area the down side's output (xbsinko, 0.5 um channels, 4 units) is 16 times its 2 um diode
and the up side's (xbupo) 8 times. Measured at full switch, the down side sinks 165 nA (8.4
times its 19.6 nA share of the tail) and the up side sources 340 nA (17 times). Likely cause,
not checked device by device: in weak inversion the threshold of a 0.5 um channel differs from
a 2 um one's (lower for these pMOS, higher for these nMOS), and the current follows it
exponentially. The circuit's rows were tuned on the real
circuit and are unchanged; the comments in perlow_pass that gave the ratios by area now give
both. Not mended: the up side is about four times stronger, relative to the down side, than the
block's comment intended, which bears on load_release_rise (pending) and line_burst_low; longer
output channels or ratioed diodes were not tried.

## Model: the bias-good state kicked by its own time constant
The first burst records on the model (`make records`, development run of bbba41f at tt) showed
vout falling from 1.2 V to 0 V and back within 0.1 ms while the rail stood still near 3.04 V.
Cause: the bias-good state was written as ddt(tau V) with tau switched between the rise's
t_bias/ln 2 and 1 us as the state crossed its target, so each switch put a charge step of
(tau1 - tau2) V on the state node; it dropped from 1.0 to 0.01 and the gate holds took the
pass gate to vin. Fix: a unit capacitor charged through a conductance of 1/tau, with tau
outside ddt(). The same record then held vout within 1.1996 to 1.2011 V through the burst.

## Trim bench CPU: what did not cut it
The trim bench took about 81 of CI's 185 core-minutes; the aim was 40% less with every code kept
and vout_min, vout_max and vout_untrimmed within 0.5 mV. What was kept (benches/perlow_command.py,
TRIM SEARCH and STEPS: the 27 C check's wake-up as DR-7's repeat, steps of at most 3 us) took 20
to 26% less CPU beside the old bench. Tried on the bench's own deck, run by hand on signoff's
header and netlist, and dropped:
- Steps of at most 5 us: a check point moved by 0.89 mV (ss_cold sample 1, 70 C, 3.0 V, 20 uA).
  At 20 us the 20 us windows at the end of the wake-up held no time point ('out of interval'),
  so the search had no taps and chose code 8 (tt sample 1), a failure the bench reports.
- trtol 2 and 7 in the deck, with 3 us steps: 'timestep too small' at node vin 8 times in six
  runs (trtol 7 at tt sample 1, ss_cold sample 1 and ff_hot sample 3, trtol 2 at tt sample 1;
  in wake-ups at 17 to 148 us and after load steps); with trtol 2, ff_hot sample 3 moved a check
  point by 0.71 mV. With trtol 3 and 5 us steps
  the 0 C check of tt sample 1 stopped 45 us after its 20 to 1 uA load step.
- Cheaper power-down operating points. The figures at the end of a wake-up depend on which state
  ngspice's operating point reaches there: skipping gmin stepping (option gminsteps=0) moved a
  check point by 13.7 mV (ff_hot sample 3, 0 C, 2.3 V, 20 uA) and the untrimmed output by 7.1 mV
  (tt sample 1); skipping the first Newton attempt and both steppings moved the 0 C point of tt
  sample 1 by 6.8 mV. Those operating points are no small cost: where gmin and source stepping
  fail and ngspice falls back to its transient operating point they take 2200 to 4400 Newton
  iterations each, 20000 of the 85000 of tt sample 7 (every 27 C one there). The bench keeps
  ngspice's default path; the dependence itself is not mended (compare the events deck's entry
  above).
- itl4 40, bypass, maxord 3 and noopiter gave the same time points and iterations.
- Shorter holds. Between the window 100 us before the end of its interval and the last one,
  a check point moved by 0.03 to 8 mV after a load step and by 5 to 30 mV after the input's
  arrival (tt sample 1), and at 3 us steps the holds are no longer where the time goes: the five
  or six wake-ups (about 900 time points each, a third of them at the enable's edge) and the ten
  load steps (up to about 450 each) are, with the fallback operating points.

## pgood's edge: a kit buffer at the end of perlow_ls_dn, not merged
pgood leaves perlow_ls_dn's long-channel stages with 10 to 90% edges of 36 to 301 ns, beyond the
2.5 ns of input transition that the kit's Liberty covers (signoff/pending, pgood_edge). Tried on
a side branch (commit 0e21c60): the block ends in the kit's sg13g2_buf_1 and the pgood bench
prints pgood's edges, held by a new row at 2.5 ns. In that commit's clean-clone CI run every
edge fell within one 1 ns time step, but the pgood bench at ss_cold mismatch sample 5 found no
falling trip inside its slow-sag window: the buffer's devices move the mismatch draws of the
blocks netlisted after them, and in the new draw fb sat 20 mV under vref while regulating, so
pgood fell during the rail's first drop, before the window. The run ended SIGNOFF FAIL and the
change was not merged; whether the bench's window or the circuit should answer was not worked
out.

## Trim check points read on the tails of their steps
The trim check held each point 300 us after a load step and 200 us after the input arrived at
a new level (1 us steps, the source overdriven to charge the storage capacitor). Runs with 1 ms
holds showed the readings still moving: at tt sample 1 and 0 C the 1.6 V, 1 uA point read
6.2 mV over its settled value and the 3.0 V, 20 uA point 7.0 mV under it; at 70 C that point
read 15.5 mV over; at ss, 0 C the 1.6 V point read 15.4 mV over. After an input rise vout dips
and then overshoots for 600 to 800 us before it settles, after a fall it takes 400 to 500 us and
after a load step about 400 us. The search read each code 790 us after the enables, when at ss
the output still rang by 3 to 13 mV. Fix: every figure of the trim bench is read settled, with
its movement against the window 100 us earlier printed beside it (rows trim_points_settled and
trim_search_settled, at most 0.5 mV). The holds are 400 us after a load step, 400 us after a
fall and 1 ms after a rise, and the first readings come 1.2 ms after the start. The input ramps
at 2 mV/us between levels (the source leads by the storage capacitor's lag, so vin itself is
the ramp) and the load takes 20 us edges. Against 1 us steps with the same holds the ramps gave
the same settled figures to within 0.03 mV and 15% fewer time points (tt sample 1), and after a
fall the output settled in 200 to 300 us rather than 400 to 500.

## A wake-up on a rising rail (trim bench)
ss_cold sample 2's search read codes 8 and 6 while they still moved by 1.9 and 1.7 mV over their
last 100 us, 1 ms after the enables, and its 0 C check read its first point while it moved by 20.4
mV. Cause: where Newton fails in power-down, ngspice's fallback operating point leaves vin at 0.2
to 1.5 V whatever the .ic says, the enables rise at 10 us, and the regulator wakes on a rail that
charges its storage capacitor for 600 us; the output then stepped by 22 mV near 0.9 ms and settled
by 1.2 ms. Raising the enables at 500 us, once the rail had charged, gave a clean wake-up there,
but on a fresh draw (ff_hot, seed 101) 3 of 20 samples then stopped with 'timestep too small' 67
us after the enables in their 0 C check; the one of them rerun with the enables at 10 us ran
through (the other two were not rerun).
Kept: the enables at 10 us and the first readings at 1.2 ms.

## pgood's trips on a stale output, and its delay on the wrong crossing (LR-4)
The pgood bench scaled each trip fraction by 1.184 V, an earlier lowest trimmed output, while
CI's lowest had become 1.18125 V; it ran 5 samples a corner against the trim bench's 10, at code
8; and it took pgood's delay from vout's first crossing of the trip, which at ff_hot is the dip
while the rail still falls (fresh draws read 6.5 to 96.6 us). Fix: the trim bench reads the trips
on a slow sag at the corner's temperature with the sample's own chosen code, after its check
points, and scales them by the same sample's lowest trimmed output. The rail is then lost from
1.28 V. The delay runs from fb's last fall through the ratio to vref at which pgood fell on the
sag: vref droops by 2.4 to 3.7% when the rail falls, so vout passed the trip's voltage up to
40 us before the comparator's input did (whole-circuit bench at tt). The regulated output that
the fractions divide is the check point just before the sag (3.0 V, 1 uA), where the pgood bench
used the corner's own supply; the fractions read 0.2 to 0.4% lower at tt for that alone. At a
3 us step 3 of 20 fresh ff_hot samples stopped with 'timestep too small' in the sag, below the
falling trip (1 with the enables at 10 us); the transient with the sag takes steps of at most
2 us, at which all three ran.

## Whole-circuit bench: time points at the clock's edges
About 75% of the burst's 48000 time points were steps under 10 ns at the 32 kHz clock's edges,
where two transistor-level kit buffers switched (one driving the sequencer's clk pin, one inside
the co-simulation's input gates). The clock drives only the Verilog, through its bridge. Fix:
the clock is a 100 ns-edged source through 1 kohm with 5 fF at the pin, straight into the
bridge; en, rst_n, pgood and the three outputs keep their kit cells. A run took a third of its
CPU time at every corner and every figure stayed within 0.05 mV and 0.1 us.

## ready_valid's allowance typed in from another bench
The whole-circuit bench judged ready_valid with 16 us of allowance for pgood's delay, a figure
of an earlier pgood bench run. Fix: the burst ends in a slow sag at 10 uA that reads pgood's
falling trip (as fb's ratio to vref where pgood falls), and the delay at the rail loss with the
enable high runs from fb's last fall through that ratio to pgood's fall; that delay is the
allowance. It reads 5.0, 7.6 and 4.9 us at tt, ss_cold and ff_hot, and ready_valid at ss_cold
fell from 1.1484 to 1.1243 V with it (the 60 us dropout holds vout at 1.120 to 1.128 V with
ready high).

## Mode cases held past their settling
The modes bench ran 19 ms of transients at 0.5 us steps, 22490 time points on the 10 ms ramp
alone. Each case now ends about 200 us after vout has settled, the 1 us ramp case is read from
the first millisecond of the rail-loss case (the two waveforms were the same to every time point
under 1 ms), and steps are at most 1 us (2 us on the 10 ms ramp). Larger steps stopped with
'timestep too small': 3 us in the vlogic case at tt, 10 us on the ramp at tt, 5 us on the ramp
at the crossing fs_cold_16. No case's peak or low moved by 0.12 mV or more.

## The model's planted fault on the whole model bench
The divider's planted fault reran the whole model bench (three block decks, the model's load
step and the transistors') at three corners, about 12 core-minutes. Fix: a centre bench takes
the parameters that the model's centre needs (vref, the error amplifier's offset and gains, the
quiescent current, the divider and a pass-device threshold fitted to the block deck's pass
current) and solves the model's operating point; row model_centre and the fault moved onto it.
The model's transient is no use there: with its other parameters at their defaults its loop
oscillates between about 1.12 and 1.29 V. With the pass device's default law the centre was off
the full model's by up to 0.48 mV; with the fitted threshold, by 10 to 40 uV.

## Short benches held at 0.5 us through settled holds
Every transient of the iq, line, load-step, power-down, dropout and start-up benches took steps
of at most 0.5 us through milliseconds of settled holds, and the loop bench ran its 2 ms
transient operating point twice a run, once for its op and again inside its ac. Now the
transients take steps of up to 3 us (1 us in the power-down bench, whose tt figure, a few pA,
wandered by 4% with the step), the loop bench reads its DC figures from its ac analysis's own
operating point, the loop and vref decks use KLU (ngspice refuses it for .noise), and the
transient operating point of the loop, noise and vref benches takes steps of up to 1 us (vref's
ends at 1 ms). Every figure at tt, ss_cold and ff_hot (the loop's mismatch samples too) stayed
within 0.03 mV, 0.002 deg and 1%, and these benches' CPU fell to about a third. ngspice makes the
first step from rest a hundredth of the maximum step, and where Newton fails there every shorter
retry fails as well: the loop deck's transient from rest at tt and 1 uA, by hand, failed for 7 of
seeds 6 to 125 at 0.5 us, 10 at 1 us and 10 of seeds 6 to 45 at 3 us, and at 3 us three of the
rows' own loop runs at tt failed; at 1 us every run of the rows passes. The events and model
benches keep 0.5 us, with the same hazard on fresh draws. The planted clamp fault, which reran
the line bench at three corners, is caught by the power-down current at ff_hot (10374.8 nA
against at most 20, on a patched copy) in one short run.

## Trim trials run on through the check
A first cut of the merged trim bench let every trial after code 8 run on through the 27 C check
points (and, at tt, the pgood sag), so that the chosen code's check would be its own search
transient. Every trial that was not chosen then cost a whole check, and code 8 chosen after a
trial cost one more as a repeat: in a clean-clone CI run on two cores, stopped early, tt samples
1 and 2 took 134 and 138 s and samples 3 to 6 221 to 301 s. DR-7's figure then compared two
different wake-ups, code 8's and the chosen code's, and read 0.30 to 0.33 mV in 9 of 27 CI
samples (a development run, cause not traced). Kept: trials end with their wake-up, and the
chosen code's check repeats its search transient and runs on, one check a sample; DR-7 compares
the same transient twice, as before.

## CI time
CI took 190.8 core-minutes in a quiet clean-clone run of d368263, against at most 120 on a
machine that may have two cores. The structure was cut where the time went: the whole-circuit
bench's clock lost its kit buffers (a third of its CPU), the pgood bench was folded into the
trim bench's one run a sample, the mode cases end once settled, the short benches take longer
steps in settled holds and the loop bench settles once a run, and the planted circuit faults run
short benches (the clamp on the power-down current, the divider on the centre bench). The trim
bench then had to read its points settled (entry above): its holds and the pgood sag make a
sample about 22 ms of transients against 8.5, and its 30 runs took 7573 s, 252 s a run, against
about 145 before. The clean-clone run of 9f951db, with nothing beside it, took 208.8 core-minutes
and 28.8 minutes on 8 cores (12451 s user, 77 s sys, /usr/bin/time around .ci/run); the rerun of
14dcc64, which changes only the pending list and also ran the core's configuration, took 212.7
core-minutes and 30.3 minutes. Neither was run under taskset; 208.8 core-minutes come to about
104 minutes on two cores, against the
75 asked for and the specification's aim of 30. CI's time stays open (signoff/pending, ci_time).

Figures that moved by more than 0.5 mV, 0.5 deg or 1% between the clean-clone CI runs of
d368263 and 9f951db (worst over each corner's samples, as doc/datasheet.md gives them to four
digits):
- output_trimmed_high: 1.234, 1.225, 1.239 V to 1.211, 1.212, 1.216 V (tt, ss_cold, ff_hot), and
  output_trimmed_low: 1.184, 1.182, 1.181 V to 1.186, 1.185, 1.184 V. The check points are read
  settled; before, the 3.0 V, 20 uA points were read on the tail of the input's rise.
- output_untrimmed: up to 1.231 V to 1.22 V at tt, 1.273 to 1.276 V at ss_cold, 1.169 to 1.166 V
  at ff_hot: code 8's output read 1.2 ms after the enables, not 0.5 ms.
- pgood_fall: 1.143, 1.149, 1.122 V to 1.138, 1.146, 1.126 V: each trip scaled by its own sample's
  lowest trimmed output rather than 1.184 V, divided by the output at 3.0 V and 1 uA rather than
  at the corner's supply, at the chosen code, over 10 samples rather than 5. pgood_rise changed
  its form (a margin in % under the sample's output, not a voltage under 1.184 V).
- At ss_cold the search without mismatch, which the whole-circuit and events benches run,
  chose code 5 rather than 4, since it reads each code settled: function 1.186 to 1.203 V,
  ready_rise_output 1.180 to 1.196 V, line_burst_peak 1.280 to 1.298 V, line_burst_low 1.136 to
  1.145 V and load_release_rise 65.06 to 65.53 mV there. ready_valid at ss_cold, 1.148 to
  1.140 V, moved with that code and with the allowance now measured (7.6 us, not 16).
- model_agreement at ss_cold: 5.30 to 5.39% (relative move 1.7%); its cause was not traced
  beyond the load-step deck's longer steps, which moved the transistors' undershoot by at most
  0.02 mV.

## A fresh draw of the trim bench
`make fresh BENCH=trim CORNER=ff_hot SEED=101` (20 samples, at 8debf0f) ran every sample
through, where an earlier cut of the bench had stopped 6 of the same 20 with 'timestep too
small'. Trimmed output 1.1857 to 1.2117 V, no end code, the sample kept to 0 mV, check points
settled to 0.202 mV and searched codes to 0.008 mV. pgood's falling trip at each sample's lowest
trimmed output 1.1276 to 1.1599 V, and its rising trip 2.41 to 4.59% under that output; pgood's
delay 3.2 to 4.5 us. Every sample holds the rows, but the falling trips' mean less three standard
deviations is 1.1162 V, under the 1.12 V window: the trip's spread over draws is LR-2's (RP-1),
for the power-good work to narrow.

`make fresh BENCH=trim CORNER=ss_cold SEED=101 JOBS=7` (20 samples, with the trim bench of
97c6a56) ran every sample through and met every row: trimmed output 1.1845 to 1.2109 V, no end
code, check points settled to 0.346 mV and searched codes to 0.008 mV, pgood's falling trip at
each sample's lowest trimmed output 1.1441 to 1.1781 V (mean less three sigma 1.1231 V), its
rising trip 1.00 to 3.46% under that output (mean less three sigma 0.07%, under the 0.5% of
pgood_rise), pgood's delay 3.5 to 5.7 us. DR-7's figure read 0 to 0.337 mV: it takes two
values, about 0 where both 27 C wake-ups started alike and 0.30 to 0.34 mV where they did not
(CI time, second pass), so its mean plus three sigma (0.50 mV) says little.

`make fresh BENCH=trim CORNER=tt SEED=101 JOBS=3` (20 samples, the same bench, beside a CI run)
also met every row: trimmed output 1.1860 to 1.2133 V, no end code, points settled to 0.255 mV
and codes to 0.008 mV, DR-7's figure 0 to 0.333 mV, pgood's falling trip 1.1377 to 1.1718 V
(mean less three sigma 1.1180 V, under the window, LR-2's), its rising trip 1.47 to 3.84% under
the output (mean less three sigma 0.61%), pgood's delay 3.2 to 4.9 us.

## Digital clock into the co-simulation
With the events merged into the whole-circuit bench and its steps raised to 3 us, the clock's
edges were still analog breakpoints, and we tried the clock as an XSPICE d_source straight into
the sequencer, which took the burst's time points from 22955 to 7565 at tt. At ss_cold the run
failed with 'time reversal' in the Icarus shim at 6.393 ms: a clock event had advanced the
Verilog to its time, and ngspice then rejected the step and retried 2 us earlier, which the
co-simulation cannot follow (its 10 ns output delay covers only the landing past an output
event). Fix: the clock stays the 100 ns-edged source through its bridge, with which the merged
run passed at tt and ss_cold; its edges then cost the events part about 11000 time points at tt.
The clock now stops once the events' wake-up is through (next entry).

A first cut of that stop wrote the clock as a PWL of its edges to 6.8 ms, each time printed to
nine digits. The burst at tt then stopped with 'timestep too small' at 3.528 ms, in the second
wake-up, where the PULSE clock had run through. The clock is now the same PULSE with a pulse
count, so its edges up to the stop are exactly those the burst had.

## CI time, second pass
The trim bench took 126 of CI's 212.7 core-minutes. Newton iterations, read with ngspice's
rusage after each transient, show where a sample goes (tt sample 1 at f0b6487, 52067 iterations
in all): each wake-up about 5000, of which 1650 fall in the 200 ns after the enables' edge (kit
buffers, level shifters, the reference's start-up kick), 1000 in the reference's start, 1100
where the pass device and pgood come on and 700 in the hold to 1.2 ms; the six check points of
a temperature 5300 to 7300, of which the 1 to 20 uA step at 1.6 V alone takes 2000 to 2250,
because vout dips by 80 mV there and pgood falls and rises (LR-2); the pgood sag 9500. A sample
had five wake-ups: code 8, the trial, the chosen code's repeat, 0 C and 70 C. Half of the power-
down operating points fail (73 of the 147 in the CI run of 14dcc64), and each failure costs
about 3000 iterations in gmin and source stepping before ngspice's 10 us transient operating
point takes over.

Kept:
- The 27 C check runs on in the chosen code's own search transient. Each trial carries the
  check's supply and load and pauses at the end of its wake-up (`stop when`); when the search
  ends on the code just measured, `resume` continues it through the check points and the sag.
  The chosen code wakes again only when an earlier trial was nearer, which none of CI's 30
  samples needed: they had three to five wake-ups (four in 23), against four to six.
- pgood's sag at 0.25 mV/us instead of 0.1. With both, tt sample 1 took 48693 iterations
  against 55797 (13% fewer), with every trim figure the same to 1 uV.
- The whole-circuit bench's clock stops after the events' wake-up (entry above): 20840 time
  points at tt against 28797 with the clock running. The model, centre, vref, loop and noise
  benches take shorter or coarser transient operating points: blocks.sp's at 0.5 ms and 2 us
  steps but the one that reads cgate_pass_f, which keeps 2 ms because the feedforward's vup
  creeps that long (0.9% off at 0.5 ms); vref's 1 ms points at 2 us; the loop and noise decks'
  at 1.25 ms, where vout, the boost's diodes, the clamp and vup were within 0.03 mV of their
  3 ms values at every corner. sweeps.sp keeps its 0.5 us steps, since the boost's fitted
  parameters moved by 1.5 to 3% at 1 us.

Tried and not kept:
- Steps of up to 10 us in the trim bench: 25% fewer time points, but 2 to 8% less CPU or none
  (tt sample 1, ss_cold sample 8, ff_hot sample 1), since the time goes to the edges.
- The enables' edge at 200 ns or 2 us instead of 20 ns: the same iterations to 20 us.
- One transient for the 0 and 70 C checks: ngspice does not apply `option temp` to a paused
  transient (vref read 0.96153 V after `option temp = 70` and `resume`, 0.95981 V in a 70 C
  wake-up).
- A 1 ms power-up from rest (`optran 1 1 0 2u 1m 10u`) where the power-down operating point
  fails, so that no wake-up starts on a rail at 0.2 V: it stopped with 'timestep too small' in 4
  of the first 7 tt samples (in its own transient or at the next one's first time point), at 5
  us steps at once; without source stepping ngspice's 10 us fallback stopped the same way. On
  the samples that ran, ss_cold sample 8's first 0 C point moved by 1.258 mV over its last 100 us
  (0.868 mV before), so that tail is the circuit's rather than the rail's.
- The noise deck's operating point at 2 us steps was still running after 2.5 minutes.

With the chosen code's check in its own search transient, DR-7's figure compares two wake-ups,
code 8's and the chosen code's, as the row says. vref at their ends differs by 0.30 to 0.33 mV
wherever one of the two woke from a good power-down operating point and the other from the
fallback with vin at 0.2 to 1.4 V (9 of the 30 CI samples in the bench run below), and by at
most 0.2 uV where both started alike. That history outlives the 1.2 ms wake-up; it is the
slow node the soft-start work is to find.

The clean-clone run of 97c6a56 under `taskset -c 0,1`, with nothing beside it, took 178.9
core-minutes (10656 s user, 77 s sys) and 91.3 minutes, against 212.7 core-minutes for 14dcc64.
Summed over each bench's run folders: trim 115.4 minutes (130.5 before), the whole-circuit bench
with the events 18.3 (26.6 for the two benches), modes 8.1, model 7.7 (12.2), loop 5.8 (7.5),
the rest 16.6. CI's time stays open (signoff/pending, ci_time): the trim bench alone is near the
whole budget, and its wake-ups, the enables' edge above all, are where its time goes.

Figures that moved by more than 0.5 mV, 0.5 deg or 1% between the clean-clone CI runs of
14dcc64 and 97c6a56:
- trim_sample_kept: 0 mV to 0 to 0.33 mV (the paragraph above).
- pgood_fall, worst of each corner: 1.1382, 1.1456, 1.1263 V to 1.1364, 1.1440, 1.1244 V (tt,
  ss_cold, ff_hot); a sample's trip moved by up to 2.6 mV (tt sample 10), the comparator's lag
  at the faster sag. pgood_rise's margin, worst: 0.96 and 1.79% to 0.86 and 1.68% (tt, ff_hot),
  and ss_cold sample 5 now reads 0.43%, where pgood never rose again on the slower sag.
  Hysteresis 0.42 to 0.61% to 0.62 to 0.93%, pgood's delay 0.1 to 0.3 us shorter.
- line_burst_low at tt: 1.1455 to 1.1443 V, the events read at 3 us steps (the events deck
  alone at 3 us read 1.1444 V).
- model_agreement at ss_cold: 5.39 to 5.31%, a 53 uV move of the model's undershoot in a row
  that is the difference of two close undershoots; every model parameter stayed within 1%.

## Slew boost held on by mismatch draws beyond the fixed samples
The boost's dead zone (22 mV at fb) was referred to vref, while the loop settles fb off vref by
the error amplifier's offset and the feedforward's imbalance, up to 22 mV over mismatch. On the
draws where the two reached the zone's edge a side of the boost conducted while the loop
regulated, its transconductance moved the unity gain from about 6 kHz to 10 to 27 kHz, and the
output sat in a limit cycle at 1 uA. The rows on five samples did not reach those draws.

Loop bench at 1 uA, before (62e3f3e's circuit with settled.py's retry ladder, development runs
of signoff sim, extracted core):

| run | samples | boost held on (diode Vsg over 200 mV) | others |
|---|---|---|---|
| fixed, tt | 1 to 42 | sample 42: 398 mV, -30.1 deg | 71.0 deg or more, 116 mV or less |
| fixed, ss_cold | 1 to 42 | samples 36 and 42: 518 and 480 mV, 21.8 and -8.8 deg | 76.2 deg or more, 102 mV or less |
| make fresh, seed 301, tt | 60 | 1: 444 mV, -8.6 deg | 71.2 deg or more, 136 mV or less |
| make fresh, seed 301, ss_cold | 60 | 5: 255 to 563 mV; 3 of them under 45 deg (2.3, 6.8, 23.4) | 76.3 deg or more, 165 mV or less |
| make fresh, seed 301, ff_hot | 20 | none | 62.7 deg or more, 93 mV or less |

Tried (whole-circuit bench at tt, ss_cold and ff_hot, loop bench; development runs):
1. The boost's reference pair input on bal, a unit-gain follower of fb (nMOS pair, pMOS
   mirror, 0.5 nA tail) charging 2 pF, switched off bal while pgood is low and preset to vref
   while the pass device or the bias is off. Samples 1 to 42 at tt and ss_cold all held the
   boost off (71.3 deg or more), but the follower held bal 3 mV over
   fb at ff_hot (1.9 mV of it from the pMOS mirror's drains, 2 V apart at a 3.0 V input, in a
   DC run of the follower alone), and the release rise grew to 71.8 mV there (63.2 before). A
   4 times slower tail (0.5/80 um) cut the release to 56.9 mV at tt and left ff_hot at 73.1 mV.
2. A pMOS pair with an nMOS mirror (offset 0.3 to 0.4 mV at every corner and input, a DC run
   of the follower alone): release 62.7 / 64.3 / 68.6 mV, line_burst_peak 1.2677 / 1.2749 /
   1.2682 V (tt / ss_cold / ff_hot), met for the first time. But the pair's wells on vin
   coupled each input fall into bal, which stood 10 mV under fb at ff_hot after a fall from 3.0
   to 1.6 V (17 mV with the 0.5/80 um tail, which gave 53.9 / 53.7 / 75.8 mV for the release).
   Part of that peak margin is this coupling priming the up side before a burst, so it was
   not kept.
3. Kept: the pMOS pair in its own well on its tail node. bal now stays within 2.4 mV of fb over
   the input's falls and rises (ff_hot and tt). Release 63.1 / 65.9 / 67.3 mV, line_burst_peak
   1.2795 / 1.2844 / 1.2764 V, fall dip 50.7 / 54.3 / 44.9 mV, burst low 1.1440 / 1.1440 /
   1.1429 V. A 0.5/40 um tail was no better (release
   61.6 / 64.6 / 67.3 mV, peak up to 1.2855 V).

The model bench's block decks then needed the pass block's vref pin on a copy of vref: with
the balance's capacitor on the core's vref and fb a copy of vref, sweeps.sp stopped at 0.27 ms
('timestep too small') and blocks.sp's 2 ms operating point at tt ran for 8 minutes.

bal follows fb only while pgood is high. With a current injected at the gate so that fb sat
30 or 45 mV over vref (tt, 1 uA, development run), bal followed within 1.5 mV and the phase
margin stayed at 72.7 deg; with fb 24 to 29 mV under vref pgood stayed low, bal stayed at vref,
and at 24 mV under it the down side conducted (482 mV, 8.2 deg). A draw whose regulated fb sits
under pgood's rising trip already fails pgood_rise and never raises ready; none of the draws
below came near it.

After (this circuit, extracted core, development runs):

| run | samples | boost held on | phase margin | diode Vsg |
|---|---|---|---|---|
| fixed, tt (rows phase_margin_draws, boost_idle_draws) | 1 to 42 | none | 71.3 to 73.4 deg | 74 mV or less |
| fixed, ss_cold | 1 to 42 | none | 76.3 to 78.1 deg | 93 mV or less |
| make fresh, seed 301, tt | 60 | none | 71.4 to 73.7 deg | 75 mV or less |
| make fresh, seed 301, ss_cold | 60 | none | 76.4 to 78.2 deg | 71 mV or less |
| make fresh, seed 301, ff_hot (3.0 V) | 20 | none | 63.8 to 65.6 deg | 79 mV or less |
| make fresh AT=vdd=3.0, tt / ss_cold | 20 each | none | 71.7 / 76.5 deg or more | 73 / 74 mV or less |
| make fresh AT=iload=20u, tt / ss_cold / ff_hot | 20 each | none | 88.3 / 89.2 / 86.9 deg or more | 75 / 70 / 79 mV or less |

The clean-clone CI run of 85bfc23 read the same figures for samples 1 to 42 and for the
whole-circuit bench's events as these development runs.

Of these runs' operating points, 19 stopped at 1 us steps ('timestep too small'); 16 converged
at 2 us and 3 at 0.5 us (settled.py's retry), and none failed at every step.

The balance's devices renumber the mismatch draws of the blocks after them. In the trim bench's
development runs of this circuit, pgood_rise read 1.22% or more at every corner (1.22% at
ss_cold sample 8), so its pending row was removed; the draw that read 0.43% (ss_cold sample 5
of the earlier numbering, fb at 0.978 of vref while regulating) is no longer among the fixed
samples, and its cause, the error amplifier's offset against pgood's trip, is not mended.
trim_points_settled still misses, now at ss_cold sample 2 (1.076 mV; with the balance's
capacitor on its own copy of vref, 0.998 mV), so its slow tail is not the balance's.

## pgood lost on draws whose fb settles under its falling trip
pgood compares fb with vref, and its trips lie a few percent under vref. The loop settles fb off
vref by the error amplifier's offset and the feedforward's imbalance, and trim puts vout back on
target without moving fb against vref. On a draw whose fb settles under the falling trip, pgood
falls once the output settles after a wake-up and does not rise again, so ready is lost. While
pgood is low the balance holds bal, so the boost's zone is referred to a stale level and the
boost can conduct on such a draw. The rows on pgood's trips read them on a sag whose start needs
pgood high, so such a draw would give them no value, but none of their ten samples a corner was
one.

Loop bench at 1 uA, 85bfc23's circuit (row pgood_held_draws added, development runs of signoff
sim, extracted core; the clean-clone CI run of a24cae1 read the same samples 1 to 42):

| run | samples | pgood low while regulating | fb less vref | others |
|---|---|---|---|---|
| fixed, tt | 1 to 42 | sample 21 (fb 21.1 mV under vref) | -21.1 to 21.6 mV (sigma 7.5) | 71.3 deg or more, 74 mV or less |
| fixed, ss_cold | 1 to 42 | sample 21 (fb 23.5 mV under vref) | -23.5 to 23.6 mV (sigma 8.2) | 76.3 deg or more, 93 mV or less |
| make fresh, seed 301, tt | 60 | none | -13.3 to 19.3 mV (sigma 7.4) | 71.4 deg or more, 75 mV or less |
| make fresh, seed 301, ss_cold | 60 | none | -14.9 to 20.7 mV (sigma 8.2) | 76.4 deg or more, 71 mV or less |
| make fresh, seed 301, ff_hot | 20 | none | -9.1 to 15.4 mV (sigma 6.6) | 63.8 deg or more, 79 mV or less |

In the loop bench's transient from rest, bal was held within a few mV of fb on those two draws,
and the phase margin stayed at 71.3 and 76.3 deg; this bench does not reach a wake-up state in
which bal is held further from fb.

Where the offset comes from (schematic, ss_cold, 1 uA, 22 draws a case with mismatch in one
group only, scratch ngspice runs outside signoff): the OTA's 4/4 um load in weak inversion, whose
gm is about three times the degenerated pair's, 5.4 mV sigma at fb; the input pair (8/2 um) with
its resistors 2.9 mV; the feedforward's idle outputs, whose single 1/2 um xffus copies the fall
side's current into vup, 4.4 mV; all mismatch together 6.5 mV. A 2/24 um load gave 1.5 mV and a
stacked xffus 2.9 mV in the same runs.

Tried (development runs; offset figures from the loop bench over samples 1 to 42, extracted core,
or from the schematic draws above; large-signal figures from the whole-circuit bench, top, with
each variant's core redrawn and extracted, at the corners without mismatch, against 85bfc23's 1.2795 / 1.2844 / 1.2764 V burst peak, 50.7 /
54.3 / 44.9 mV fall dip and 63.1 / 65.9 / 67.3 mV release at tt / ss_cold / ff_hot):
1. The OTA's input pair at 8/8 um (64 um2 a side), its load at 2/24 um in moderate inversion
   (redrawn and extracted: DRC clean and LVS matched, 295.2 x 184.2 um), and the feedforward's
   fall-side nMOS (xffsd, xffso, xffus) at 2/4 um, four times a unit's area. The offset at fb fell
   to 3.66 and 3.93 mV sigma (-7.1 to 8.9 mV at tt, -7.9 to 9.2 mV at ss_cold) and pgood stayed
   high on all 84 draws, with 71.0 and 76.2 deg or more and the boost at 69 mV or less. But the
   fall side slowed: the fall dip rose to 69.6 mV at ss_cold and 59.3 mV at ff_hot, ready stood
   high with vout at 1.1051 V at ff_hot, the burst peak rose to 1.2908 V at ss_cold, and the top
   bench stopped at tt ('timestep too small' at vin, 446 us). A stacked xffus (three in series of
   three 1/2 um units) instead moved fb by 2.6 mV between 1.6 and 3.0 V at ss_cold (no
   mismatch, schematic), since its drain no longer saw xffso's drain-voltage effect; it was not
   taken to the top bench. With all three changes the schematic's offset was 3.1 to 3.3 mV
   sigma and centred within 0.4 mV of vref (40 draws at tt and ss_cold, 20 at ff_hot).
2. The OTA changes alone: fall dip 52.0 / 55.6 / 46.5 mV and release 65.1 / 67.7 / 69.4 mV, but
   the burst peak rose to 1.2838 / 1.2893 / 1.2809 V, over 1.28 V at tt and ff_hot, where it is
   met. The pair alone gave 1.2834 / 1.2883 V at tt / ss_cold, the load alone 1.2895 V at
   ss_cold (the top bench stopped at tt, 'timestep too small').
3. The pair at 8/8 um with the tail at 100 nA (five units), for more slew: 1.2891 / 1.2810 V at
   ss_cold / ff_hot (tt stopped, 'timestep too small'), and the quiescent current rose to 376.5
   nA at tt.

None was kept: each cut of the offset cost the burst peak by 4 to 5 mV, and why a larger pair or
load slows that event was not found. The row stays pending at samples 21. One draw of the
first variant's loop bench (tt sample 30) crawled at 20 ns steps from 1.01 ms on in its
transient from rest and passed the bench's 30 minutes (by hand it had not finished after 3.5
minutes at 2 or at 0.5 us steps either); the loop deck now puts 1 fS
from every node to ground, with which the same deck ran to its end.

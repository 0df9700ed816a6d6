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

## Output overshoot when a burst raises the input
Regulating at 1.6 V and 1 uA, a source step to 3.0 V (through 1 kohm into 100 nF) drove vout to
1.448 V; from a rail sagged to 1.15 V it reached 1.675 V (modes bench, tt). Cause: the gate must
follow vin at 14 mV/us, which needs about 70 nA through the 5 pF Miller capacitor, and the
degenerated input pair only steers that much of its 80 nA tail at a large error. Attempts:
- A 3 to 8 pF capacitor from vin to the gate: no gain (peaks 1.287 to 1.483 V), because the
  200 pF output holds the Miller capacitor's far end still.
- An overshoot comparator (fb above vref by 2.4%) switching 200 nA onto the gate: peaks 1.286 V
  and 1.367 V, but the gate then overshot and vout dipped to 1.058 V.
- A shunt from vout to ground driven by the same comparator: chattering and dips to 0.87 V.
- Kept: the comparator with a 40 nA pull-up: 1.327 V and 1.539 V, lowest 1.148 V. The row
  line_burst_peak stays open in signoff/pending.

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

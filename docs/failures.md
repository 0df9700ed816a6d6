# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept. Runs are
named by bench and corner (`signoff sim signoff/perlow.toml BENCH --corner tt`) unless stated.

## Operating points settled in the zero-current state
The first trim search took one `.op` per code and condition. At tt, 4 of its 18 check points
returned vout near 0 V: gmin and source stepping failed, and ngspice's fallback transient
operating point left the reference at zero current, where nothing edge-triggered starts it.
Fix: the trim search and the top-level trim now take every figure from transients that start
at 0 V and raise the enables, as the product does. Benches that need an operating point (loop,
line, noise, dropout, ota) set `.nodeset` on the bias, gate and comparator nodes.

## Loop bench lost its operating point after the overshoot comparator was added
With the comparator in `perlow_pass`, the loop bench at 20 uA converged to a state with the
pass device off and printed a loop gain of -20 dB. Cause: the comparator's output is another
high-gain node, and Newton's gmin and source stepping both failed. Fix: a nodeset on the
comparator output and `rshunt=1e13` in the operating-point benches (under 1 pA a node). The
noise bench does not use rshunt, because 10 Tohm shunts add their own thermal noise (it read
316 uVrms with them and 4.2 uVrms without).

## Timestep too small during start-up
The load-step bench stopped at 129 us with 'timestep too small' at node vin once the supply
coupling capacitor was added to the reference. Cause: the default charge tolerance of 1e-14 C is
ten femtofarads at a volt, coarse for nanoamp nodes. Fix: `chgtol=1e-16` with Gear integration
for every simulation, set once in signoff/perlow.toml.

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

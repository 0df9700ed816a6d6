# Perlow datasheet

Perlow is a 1.2 V low-dropout regulator hard macro on IHP SG13G2 that draws about 360 nA of
quiescent current and needs no output capacitor. It supplies the level-crossing comparators
(1 to 20 uA) and counter logic of a self-powered strain usage monitor, whose rectified
piezoelectric rail (1.6 to 3.0 V) arrives in bursts at 1 to 10 Hz. Between bursts it sleeps at
a few nanoamps; on each burst a 32 kHz sequencer on the always-on 1.2 V logic supply wakes it in
under 300 us. Its reference is a weak-inversion beta multiplier with a bulk-tied pMOS diode over
a PTAT resistor segment, trimmed in 16 steps of 1.4%.

Every figure in this sheet names the run that made it. "Transistors" means the whole regulator
simulated in ngspice with its drawn core (reference, diode, error amplifier and Miller capacitor)
extracted from the layout and the other blocks as schematics with estimated wire loads; "model"
means the Verilog-A model (model/perlow.va) with parameters taken by block simulations at the
same corner.

## Pins

The subcircuit's port order is `.subckt perlow vin vout gnd vlogic ref_en pass_en trim3 trim2
trim1 trim0 pgood`; the model has the same pins in the same order.

| pin | direction | domain | function |
|---|---|---|---|
| vin | supply | 1.6 to 3.0 V | input rail, after the chip's storage capacitor |
| vout | output | 1.2 V | regulated output, 1 to 20 uA |
| gnd | supply | 0 V | ground and substrate |
| vlogic | supply | 1.08 to 1.32 V | always-on logic supply for the control pins |
| ref_en | input | vlogic | 1 releases the reference, its start-up, the error amplifier and the comparator |
| pass_en | input | vlogic | 1 releases the pass gate (held at vin while 0 or while the bias is not good) |
| trim3..trim0 | input | vlogic | static trim code, 0 to 15, code 8 nominal, output rising with the code |
| pgood | output | vlogic | power good: the output above about 97% of its regulated value, 0.6% hysteresis |

The sequencer perlow_seq (rtl/perlow_seq.sv) has clk (32.768 kHz), rst_n, en and pgood in and
ref_en, pass_en and ready out, all on vlogic.

## Operating conditions

| quantity | range | as simulated |
|---|---|---|
| input vin | 1.6 to 3.0 V | corners at 1.6 V (ss_cold), 1.8 V (tt), 3.0 V (ff_hot); sweeps over 1.6 to 3.0 V |
| logic supply vlogic | 1.08 to 1.32 V | 1.08 V (ss_cold), 1.2 V (tt), 1.32 V (ff_hot) |
| temperature | 0 to 70 C | 0 C (ss_cold), 27 C (tt), 70 C (ff_hot); trim check at 0, 27 and 70 C |
| load current | 1 to 20 uA | a kit nMOS mirror sink, whose current falls to zero with vout |
| load capacitance | 200 pF on vout, no external capacitor | 200 pF of cap_cmim |
| input source | storage capacitor behind the rectifier | 100 nF behind 1 kohm in every bench |
| process | tt, ss, ff with res, cap wcs/bcs | tt, ss_cold (ss, wcs), ff_hot (ff, bcs); 5 or 10 fixed-seed mismatch samples where matching matters |

## Electrical characteristics

Each row is the worst figure at each corner over the mismatch samples and load points run there
(the lowest for a lower limit, the highest for an upper one, the range where both apply).
A dash is a corner the row does not run at.

<!-- TABLE_BEGIN -->
<!-- TABLE_END -->

## Main curves

Made by `make datasheet-plots` at ef3ae50 (`signoff sim` runs of the benches named, transistors),
unless said otherwise. Each plot names its run.

![Wake-up at tt](wake.png)

Wake-up at tt (bench top): en to within 2% of 1.1997 V in 244 us, of which the synchroniser
takes 81.5 us, the reference count 122.1 us, the gate's slew 12.5 us and the output's 28.0 us.
The signoff run gives 288.1 us at ss_cold and 231.2 us at ff_hot (table above).

![Load step 1 to 5 uA](loadstep.png)

Load step from 1 to 5 uA and back, 10 us edges, at trim code 8 (bench loadstep): undershoot
56.4, 55.3 and 58.0 mV and overshoot on the return 45.2, 44.3 and 47.3 mV at tt, ss_cold and
ff_hot. The deck holds code 8 untrimmed, so at ss_cold it settles at 1.2547 V and its peak,
1.299 V, lies above the output window; trimmed outputs are those of the trim check.

![Whole circuit through a burst at tt](burst.png)

The input burst at tt (bench top, with the sequencer in Icarus; `make figures` of 9eabd9e's
circuits): the rail rises, en wakes the regulator, the load steps from 10 to 20 uA and back, a
60 us source dropout drops pgood and ready, the rail is lost and returns with en high, en falls
and a second wake-up follows.

![Loop gain and phase at 1 and 20 uA](loop.png)

Loop gain broken at fb at tt (bench loop): at 1 uA unity gain at 6.15 kHz with 71.9 deg of phase
margin, at 20 uA 6.45 kHz and 88.2 deg; 76 dB at 1 Hz. The 1 uA curve has a notch near 40 kHz,
about 45 dB under unity, whose cause has not been looked into.

![Trim codes and the untrimmed spread](trim.png)

Trim at tt over 10 fixed-seed mismatch samples (bench trim): chosen codes 7 to 10, untrimmed
output 1.1593 to 1.2311 V, trimmed output over 0 to 70 C, 1.6 to 3.0 V and 1 to 20 uA 1.1842 to
1.2340 V.

![Output noise density](noise.png)

Output noise at tt and 10 uA, an estimate from .noise (bench noise): 22 uV/sqrt(Hz) at 10 Hz,
3.5 at 1 kHz, 360 uVrms from 10 Hz to 100 kHz, above the 300 uVrms of the stretch row.

![Burst records on the model](records.png)

Bursts at 1 Hz over 5 s on the model at tt, fed by the piezoelectric source's equivalent
through two diodes into 100 nF (`make records`, RUN_RECORDS); doc/records.md gives every burst
at every corner, at 1 and 10 Hz.

## Layout

![The drawn core](perlow_core_layout.png)

The drawn core (iref, vref, the error amplifier and the 5 pF Miller capacitor) is 271.2 x
184.2 um, 49941 um2, drawn from the kit's device cells by layout/perlow_core.py with
common-centroid mirrors and interdigitated resistors. `signoff run signoff/perlow_core.toml`
holds it to zero DRC errors, an LVS match and the reference's start-up on its extracted netlist
alone. The pass device, divider, comparator and level shifters are not drawn yet; their area
is not given here.

## Sequencer timing

Counted in edges of the 32.768 kHz clock (30.5 us), as the sequencer's self-checking bench checks
them (benches/logic/perlow_seq_tb.sv):

| event | response |
|---|---|
| en rises | ref_en rises on the 3rd edge (two synchroniser stages, then the register) |
| ref_en high | pass_en rises 4 edges later (N_REF = 4): 122 us for the reference to settle |
| pgood rises with pass_en high | ready rises on the 5th edge (two synchroniser stages, three good samples) |
| pgood falls, however briefly | ready falls at once, without a clock; it rises again only after three new good samples |
| en falls | ref_en, pass_en and ready fall on the 3rd edge |
| rail lost with en high | the sequence is not restarted: ready follows pgood |

RUN_FLOW

## Integration notes

- **Storage capacitor and source.** Every bench feeds vin from the source through 1 kohm into
  100 nF; the burst records on the model feed it from the piezoelectric source's equivalent
  (a voltage source behind its capacitance) through two diodes. The regulator has no input
  capacitor of its own: the storage capacitor is the chip's.
- **vlogic before enable.** The up level shifters read 0 while vlogic is absent, so the macro
  stays off; raise vlogic before ref_en and pass_en. The modes bench covers vlogic absent while
  vin rises.
- **Enables.** Raise ref_en first and pass_en at least 4 clocks later, as the sequencer does. The
  pass gate is also held at vin until the bias-good sense lets go (about 65 to 110 us after
  ref_en), so an early pass_en is safe but does not wake the output sooner.
- **Trim.** Choose the code at 27 C, 2.3 V input and 10 uA: wake at code 8, read vout, and pick
  the code nearest 1.2 V (each step is about 1.4%). The trim bench does this for each mismatch
  sample and then checks the chosen code over 0 to 70 C, 1.6 to 3.0 V and 1 to 20 uA.
- **pgood's edge.** pgood leaves perlow_ls_dn with a slow edge (tens to hundreds of ns): drive
  it into a buffer, as the whole-circuit bench does with sg13g2_buf_1, not into a clock or a
  long wire. This stands on the pending list (pgood_edge).
- **Load.** The output needs no capacitor, but the loop was designed and checked with 200 pF on
  vout and a load of 1 to 20 uA; keep the load capacitance near that.

## Rows not met

RUN_UNMET

# fukat

fukat is a power-gated clocked comparator macro on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C).
While an optical link sleeps, it slices the TIA's differential output on each rising edge of a
1 MHz strobe so that the far end's wake pattern can be caught. Its analog blocks draw under 5 uW,
and a configurable analogue transistor (CAT) in the preamplifier trims the input offset to within
5 mV. The CAT is a pair of bleed current sources beside the preamp's diode loads, picked by
critical device identification, so each code step is a current and the offset moves linearly
with the code. The bleed gates hang on their own line inside the preamp, held by followers from
nbias and a clamp, so that the reference's loop never carries them and a trim change settles
within four strobe periods. The reference's core is cascoded, so its current, and with it the
CAT step, follows temperature but not the supply. In autotrim mode the macro runs the offset search
itself at each wake, with the half step as a fourth bit, and holds its offset within 3 mV
noise-free on transistors while the far end's pattern may already be at the pins. Its wake then
takes 20.3 us to ready, which misses the specification's 10 us.

A real-number SystemVerilog model of the macro, built around the real wake sequencer and fitted
from block benches at each corner, agrees with the extracted core on the offset at every code,
the decision delay and the supply current, and drives a thousand-sample trim-yield study. The
datasheet is `doc/datasheet.rst`.

```
            vdda ──┬───────────────┬───────────────┬───────────────┐
                [header]        [header]        [header]           │
                vdd_ref         vdd_pre         vdd_lat            │
                   │               │               │               │
               ┌───┴────┐ nbias ┌──┴──────┐ prep ┌─┴──────────┐ ┌──┴──────┐
 inp ─ 5k ───► │  beta  │──────►│ preamp  │─────►│ StrongARM  │►│ NOR SR  │──► dout
 inn ─ 5k ───► │ multi- │       │ NMOS    │ pren │ PMOS input │►│ latch   │
               │ plier  │       │ pair,   │─────►│ pair       │ │ + buffer│
               └────────┘       │ CAT     │      └─────▲──────┘ └─────────┘
                                └───▲─────┘          strobe
                    code[2:0], fine, quarter, isolate
 strobe ──►┌──────────────────┐ en_ref, en_pre, en_lat
 en ──────►│ wake sequencer   │─────────────────────────────────────────► ready
 autotrim ►│ with the search  │─────────────────────────────────────────► code[2:0], fine
 trim, cal►└──────────────────┘
```

## Pins

| pin | direction | description |
|---|---|---|
| vdda, vssa | supply | analog blocks |
| vddd, vssd | supply | wake sequencer, same voltage as vdda |
| inp, inn | input | TIA output, 0.9 V common mode, source impedance up to 5 kOhm |
| strobe | input | 1 MHz decision clock, decides on the rising edge, stopped in power-down |
| en | input | wake request, asynchronous; low is power-down; must be held low until vdda and vddd are within range, because the sequencer has no power-on reset and the reference starts when en_ref rises |
| trim0, trim1, trim2 | input | CAT code, a higher code raises the offset; may change while ready is high; after a change of one code or a step of the trim procedure, decisions are valid again from the fourth rising strobe edge (N = 4), but a change from 7 to 0 is not settled on the fourth edge at ss_cold |
| cal | input | search aid: while high, half a CAT unit of bleed moves from the outn side to the outp side, which lowers the offset by half a step at the same total bleed; low in normal use; the same wait of N = 4 edges after a change |
| dout | output | 1 when inp − inn exceeds the offset, valid within 20 ns of the strobe's rising edge; low in power-down |
| ready | output | decisions are valid from the next rising strobe edge |
| autotrim | input | 1 selects the on-chip offset search at each wake; sampled on the second rising strobe edge after en rises and ignored until en falls; must be held steady from en's rise to that edge, because it is not synchronised; the wake then takes 20.3 us to ready and 21.3 us to the first correct decision, which misses the specification's 10 us |
| code0, code1, code2 | output | the CAT code in force (the search's result with autotrim high, the trim pins otherwise), code2 the most significant bit; low in power-down |
| fine | output | the half-step bit in force (the search's fourth bit with autotrim high, cal otherwise); 1 lowers the offset by half a step; low in power-down |

After en rises, the sequencer raises en_ref on the second rising strobe edge, en_pre on the third,
en_lat on the fourth and ready on the eighth, so the first decision is taken on the ninth edge.
The wait after en_lat lets the bleed stacks form their channels, which takes a few microseconds
at their 18 nA.

## Trim

The code is found by a three-step binary search from code 4 while the TIA is quiet (zero
differential input) and cal is high. After each change of trim or cal the search waits for the
fourth rising strobe edge and takes seven decisions; a bit is kept when most of them are 1.
Because cal lowers the offset by half a step, the search rounds to the nearest code instead of
truncating. Cal then returns low, and decisions are valid from the fourth edge after that. A
search takes 30 strobe periods.

## Autotrim

With autotrim high the macro finds its own code at each wake, the trim and cal pins are ignored,
and the host may leave the TIA running. The half step that cal drives in manual mode becomes a
fourth, least significant bit (fine), so the code and the fine bit give sixteen levels half a step
apart. While the search runs, the preamp's gates are cut from the pins and joined, so the pair
sees no difference whatever the TIA drives, and a quarter-unit steer lowers the offset by a
quarter step, so the search rounds to the nearest level instead of truncating.

The search starts at code 4 with fine high and decides the four bits from the top. Each trial
level is applied on a falling strobe edge, and the decision on the fourth rising edge after it is
the trial's single vote: the bit is kept when it is 1. The starting level is in force from edge 2
and its vote falls on edge 6, by when the preamp has settled after en_pre, so the votes fall on
edges 6, 10, 14 and 18. After the last vote the quarter steer and the isolation turn off, ready
rises on the 21st rising strobe edge after en and the first decision is taken on the 22nd.

With en 0.3 us before a strobe edge, ready comes 20.3 us after en and the first correct decision
21.3 us after it, so autotrim mode misses the specification's 10 us wake, which manual mode meets.
Three of the four trials switch CAT stacks at their gates, and such a change needs about 3 us
before a decision reads the new level, so no single-comparator search over the three bits fits in
10 us (Design notes, Wake time in autotrim mode).

The code and the fine bit hold until en falls, and the code and fine pins show them, so a host can
read the result and apply it later in manual mode. Every register of the sequencer is clocked by
the strobe through a gate of its own that passes only the edges on which it may change, and every
gated clock stops once ready is high in both modes. The datasheet gives the edge table.

## Results

Every block is on transistors, and every leaf (reference, headers, preamp with its CAT,
StrongARM latch, SR latch and buffers) is drawn and simulated from its layout with extracted
capacitance. The wiring between the leaves is not drawn yet and carries no estimate.

Runs behind the figures: **A** is the whole `signoff run signoff/fukat.toml` (tt, ss_cold, ff_hot,
every leaf extracted) on this commit's netlists, 2026-12-26, the run that `.ci/run` makes on a
clean clone, **B** is `signoff run` on the six leaf configurations (`signoff/fukat_bias.toml`,
`fukat_header.toml`, `fukat_preamp.toml`, `fukat_latch.toml`, `fukat_srlatch.toml`,
`fukat_buffer.toml`) of 2026-12-25, whose leaves have not changed since, **C** is `make cdi`, **D**
is `make step-spread`, **E** is `make crossings` and **Y** is `make trim-yield` of 2026-12-26 on
this commit. C, D and E are earlier runs on the schematic and were not repeated on this commit.
Every run of B ends SIGNOFF PASS, and A ends SIGNOFF OPEN with the four open rows below. The
datasheet (`doc/datasheet.rst`) gives the same figures as minimum, typical and maximum, with its
curves.

| figure | limit | tt | worst of ss_cold, ff_hot | run | met |
|---|---|---|---|---|---|
| offset after the best code, 20 mismatch samples at each corner | ±5 mV | −2.38 to 3.56 mV | −2.85 to 4.26 mV (ff_hot) | A | yes |
| offset after the best code, stretch | ±3 mV | 4 of 20 outside | 2 of 20 outside (ss_cold), 8 (ff_hot) | A | no |
| untrimmed offset sigma at code 4, 20 samples | printed | 2.37 mV | 2.39 mV (ff_hot) | A | printed |
| CAT span, codes 0 and 7 (zero mismatch) | ≥ 20 mV each way | 25.7, 25.7 mV | 23.2, 23.2 mV (ss_cold) | A | yes |
| offset step between codes | 5.5 to 8.5 mV | 7.27 to 7.34 mV | 6.64 mV (ss_cold) to 8.36 mV (ff_hot) | A | yes |
| half step h from cal at code 4, against half the mean step | printed | 3.66 mV, 0.998 | 3.31 mV, 0.997 (ss_cold); 4.19 mV, 1.001 (ff_hot) | A | printed |
| quarter step q at code 4, against a quarter of the mean step | printed | 1.82 mV, 0.994 | 1.65 mV, 0.995 (ss_cold); 2.09 mV, 0.998 (ff_hot) | A | printed |
| preamp gain at codes 0, 4, 7, cal low | 2 to 3, constant | 2.38, 2.39, 2.38 | 2.35, 2.36, 2.35 (ss_cold); 2.47, 2.48, 2.47 (ff_hot) | A | yes |
| decision time, 10 mV through 5 kOhm, worse polarity | ≤ 20 ns | 3.50 ns | 5.57 ns (ss_cold) | A | yes |
| correct decisions of 200 alternating | 200 | 200 | 200 | A | yes |
| kickback at inp and inn behind 5 kOhm | ≤ 1 mV | 0.12 mV | 0.14 mV (ff_hot) | A | yes |
| wake pattern bits correct, whole macro | 32 | 32 | 32 | A | yes |
| en to ready | ≤ 10 us | 7.30 us | 7.30 us | A | yes |
| en to first correct decision | ≤ 10 us | 8.30 us | 8.31 us (ss_cold) | A | yes |
| bias lines off settled at the first decision after ready | ≤ 1 mV | 0.003 mV | 0.003 mV (ff_hot) | A | yes |
| preamp output off settled at the first decision, input-referred | ≤ 0.5 mV | 0.039 mV | 0.088 mV (ss_cold) | A | yes |
| bias lines off settled on the fourth edge after a change of 4 to 3, 3 to 4 or cal | ≤ 1 mV | 0.13 mV | 0.26 mV (ss_cold) | A | yes |
| preamp output off settled on the fourth edge after a change of 4 to 3, 3 to 4 or cal, input-referred | ≤ 0.5 mV | 0.055 mV | 0.16 mV (ss_cold) | A | yes |
| active power, analog supply, 1 MHz | ≤ 5 uW | 4.39 uW | tt only | A | yes |
| macro after ready, analog supply, the buffers' digital supply and the logic's flow estimate, 1 MHz | ≤ 5 uW | 4.41 uW (estimate) | tt only | A | yes |
| macro while the autotrim search runs, edges 2 to 21 (en_ref's edge to ready), analog and digital supplies of a transistor wake and the logic's flow estimate | ≤ 5 uW | 5.50 uW for about 19 us (estimate) | tt only | A | no |
| power-down current | ≤ 100 nA | | 0.97 nA (ff_hot) | A | yes |
| power-down current of the digital supply, whole macro (project row, the same limit) | ≤ 100 nA | | 0.12 nA (ff_hot) | A | yes |
| reference start-up to 2% | ≤ 2 us | 1.51 us | 1.71 us (ss_cold) | A | yes |
| reference start-up at 1.62 and 1.98 V, 0 and 70 C | ≤ 2 us | 1.50 to 1.55 us | 1.63 to 1.71 us (ss_cold) | A | yes |
| reference start-up to 2%, 20 mismatch samples | ≤ 2 us | 1.42 to 1.62 us, one draw without a time | 1.61 to 1.85 us (ss_cold), the same draw without a time | A | no |
| reference start-up, 20 mismatch samples at ss, 1.62 V, 70 C | ≤ 2 us | | 1.52 to 1.76 us | A | yes |
| reference loop gain | ≤ 0.8 | 0.46 | 0.46 (ss_cold) | A | yes |
| virtual rails while off | ≤ 0.1 V | 3.1 mV | 3.3 mV (ff_hot) | A | yes |
| decisions at ±10 mV on every trim sample | 3 of 3, ≤ 20 ns | 3, 3.56 ns | 3 of 3, printed at ss_cold and ff_hot; the row judges tt | A | yes |
| input-referred noise, estimate (preamp .noise, latch noise over its integration time referred through the preamp gain) | ≤ 1 mV rms (stretch) | 0.23 mV | 0.24 mV (ss_cold) | A | yes |
| autotrim: offset at the held code and fine bit, 20 samples at each corner, noise-free | ±3 mV | −1.68 to 1.45 mV | −1.99 to 1.76 mV | A | yes |
| autotrim: wake pattern bits correct after ready, same run | 8 of 8 | 8 | 8 | A | yes |
| autotrim: en to ready, same run (the specification's wake row) | ≤ 10 us | 20.30 us | 20.30 us | A | no |
| autotrim: en to the first correct decision, same run (the specification's wake row) | ≤ 10 us | 21.30 us | 21.30 us | A | no |
| autotrim: en to ready, held to the search's own 21 edges (project row) | ≤ 21 us | 20.30 us | 20.30 us | A | yes |
| autotrim: difference between the isolated gates at the votes, 10 mV pattern at the pins | ≤ 0.1 mV | 0.0001 mV | 0.042 mV (ss_cold) | A | yes |
| autotrim: bias lines at the first decision after ready | ≤ 1 mV | 0.26 mV | 0.58 mV (ss_cold) | A | yes |
| isolation: difference between the gates, 10 mV toggling at the pins, running core | ≤ 0.1 mV | 0.0001 mV | 0.0034 mV (ss_cold) | A | yes |
| isolation: leakage into a pin with the search idle | ≤ 1 nA | | 0.021 nA (ff_hot) | A | yes |
| preamp alone: gain at code 4, extracted | 2 to 3 | 2.41 | 2.32 (ss_cold), 2.66 (ff_hot) | B | yes |
| latch alone: decision from 10 mV, extracted | ≤ 12 ns | 3.40 ns | 8.07 ns (ss_cold) | B | yes |
| reference alone: start-up at ss_cold into the preamp's nbias load, extracted | ≤ 2 us | | 1.64 us | B | yes |
| header: drop of vdd_lat below vdda around the strobe edges, extracted | ≤ 30 mV | | 15.8 mV (ff_hot) | B | yes |
| SR latch: set or reset to dout into 10 fF, extracted | ≤ 3 ns | | 0.70 ns (ss_cold) | B | yes |
| buffer: output edge into 50 fF, extracted | ≤ 2 ns | | 1.76 ns (ss_cold) | B | yes |
| leaf areas: reference, header, preamp, latch, SR latch, buffer | 2500, 150, none, none, 150, 50 um2 | 2337, 73.3, 22221, 213, 69.3, 14.3 um2 | | B | yes |
| code 3 to 4 step spread, 100 samples | ≤ 0.9 mV at 3 sigma | 0.97 mV | not run | D | no |
| model against transistors, offset at the eight codes | ≤ 1 mV | 0.078 mV | tt only | A | yes |
| model against transistors, quarter step at code 4 | ≤ 0.25 mV | 0.01 mV | tt only | A | yes |
| model against transistors, delay at 2, 10 and 50 mV | ≤ 20% | 6.6% | tt only | A | yes |
| model against transistors, supply current in each state | ≤ 10%, off ≤ 5 nA | 0.14%, off 0.0005 nA | tt only | A | yes |
| host's search in the model, samples within 5 mV, 1000 a corner, voted noise | printed | 100% | 100% | Y | printed |
| host's search in the model, samples within 3 mV | printed | 78.1% | 88.0% (ss_cold), 62.4% (ff_hot) | Y | printed |
| host's search in the model, worst trimmed offset | printed | −4.08 mV | 3.62 mV (ss_cold), −4.52 mV (ff_hot) | Y | printed |
| autotrim in the model, samples within 3 mV, 1000 a corner, noise on its single votes | printed | 100% | 100% | Y | printed |
| autotrim in the model, worst offset | printed | −2.31 mV | −2.20 mV (ss_cold), −2.84 mV (ff_hot) | Y | printed |
| sequencer bench failures, Icarus | 0 | 0 | no corners | A | yes |
| outputs unknown after reset, Icarus | 0 | 0 | no corners | A | yes |
| sequencer through the stock OpenROAD flow: violations | 0 | 0 | no corners | A | yes |
| worst slack with 5% derate, slow and fast Liberty | ≥ 0 ns | slow 0.59 ns, fast 0.15 ns | no corners | A | yes |

Run E's figures, at five crossings of the supply, temperature and resistor ranges, are in the
design notes under Crossings.

All six drawn leaves pass zero DRC errors in KLayout's and Magic's rules and match their
schematics in LVS (run B). The layout notes (`doc/layout.rst`) give each leaf's arrangement,
matching, area and extracted capacitance.

Critical device identification (run C, tt) still picks a bleed CAT (the outn-side one, weighted
offset sensitivity 0.51, the same as the outp side) against 0.43 for the strongest input-pair
device and 0.14 for the strongest latch device, with delay and current weights under 0.02. Groups
that hold a minimum-width device, such as the bias line's replica and followers, are not
perturbed, because a 5% narrower minimum device has no model. The table is in
`cdi/sensitivity.csv`.

Each planted fault is caught in run A or B. cat_weights_swapped (the CAT's two- and four-unit
stacks exchanged in the netlist and the layout alike, so LVS passes) moves model_offset,
ready_early (ready's gate and data read en_pre) gives 27028 sequencer bench failures and
vote_inverted (a bit kept when its vote is 0) 8596. startup_gate (the start-up device's
gate on en_ref, netlist and layout alike) takes the active power to about 80 uW, because the
reference then settles far outside the bias bench's current band and the start-up rows give no
time. buffer_short_channel (the buffers back at l=0.15, netlist and layout alike) takes the
digital power-down current to about 685 nA, and layout_cat_finger fails LVS of the preamp.

Rows still open, with the figure reached, are listed in `signoff/pending`, which CI prints. Each
has its attempts or its cause recorded in the design notes:

* the stretch figure for the trimmed offset (within 3 mV) with the host's three-step search:
  14 of 60 trim-bench samples outside (run A), and 21.9%, 12.0% and 37.6% of the model's samples
  outside at tt, ss_cold and ff_hot (run Y); three bits cannot reach it with the span that
  ss_cold needs (Design notes, Preamp and CAT). Autotrim reaches it: −1.99 to 1.76 mV on
  transistors noise-free (run A) and every model sample within 3 mV with noise on its votes (run Y);
* the code 3 to 4 step spread, 0.97 mV at 3 sigma against the 0.9 mV budget since the faster
  start-up (run D, Design notes, Reference);
* the specification's wake rows in autotrim mode (wake_ready_autotrim and
  wake_first_decision_autotrim): ready 20.30 us and the first correct decision 21.30 us after en
  against 10 us, at every corner (run A). Three attempts and the analysis that puts 10 us out of
  reach with a gate-switched CAT are in the design notes (Wake time in autotrim mode);
* the macro's power while the autotrim search runs (row search_total_power), 5.50 uW
  against 5 uW at tt over edges 2 to 21 (run A): the domains' start-up charge, about 5 pC, which
  a manual wake pays too, adds about 0.5 uW over the search's 19 us. The logic is down from 1.54
  to 0.369 uW, but five attempts on the analog supply's standing current each broke another row
  (Design notes, Power while searching, and Wake time in autotrim mode);
* the reference's start-up on mismatch samples (row bias_startup_mismatch): one draw of the
  extracted reference settles 21.5% above UT·ln4/R at tt and ss_cold, outside the bias bench's
  20% band, so the bench gives it no start-up time (run A, Design notes, Reference);
* the crossings outside the sign-off corners (run E): the largest step reaches 8.52 mV at ff with
  resistors high, and the preamp gain leaves 2 to 3 with the resistor corner against the
  transistor corner (Design notes, Crossings). The reference's start-up now holds 2 us at every
  crossing.

## Running

CI runs `.ci/run`, which checks the tools, installs the Python packages and runs `make check`:
the unit tests, the drawn leaves, then `signoff run` whole on every configuration in signoff/, side
by side, each configuration's report printed when all have ended.

```
.ci/run         # what CI runs
make check      # the unit tests, the layout, then `signoff run` on every configuration
```

Other targets, outside CI:

| target | what it runs |
|---|---|
| `make wake` | the whole macro waking from zero and slicing the wake pattern at tt |
| `make autotrim` | the whole macro waking with autotrim high at tt, 20 mismatch samples: the held code, the pattern after ready and the held offset |
| `make logic`, `make reset` | the sequencer's bench around the model and its reset test, in Icarus |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, timed at both Liberty corners, and the macro's power decks after ready and through an autotrim wake at tt |
| `make layout` | the six drawn leaves in build/layout, and their pictures in doc/ |
| `make crossings` | the shortest benches at the crossings of the supply, temperature and resistor ranges, with 20 start-up samples at each |
| `make cdi` | critical device identification, into `cdi/sensitivity.csv` and `cdi/result.toml` |
| `make step-spread` | the 100-sample spread of the code 3 to 4 step, into `cdi/step_spread.toml` |
| `make trim-yield` | the model fitted at each corner and a thousand-sample trim-yield study of the host's search and of autotrim, into `doc/trim_yield.toml`; it reads the offset spread and noise estimate of the last whole sign-off run |
| `make datasheet` | the datasheet's curves in doc/, from the trim-yield run and the last whole sign-off run |

In the macro's decks the sequencer runs in Icarus through d_cosim, with the model line that each
deck defines. d_cosim loses a pin change that reaches it within the model's delay after another
one, so a deck that moves trim or cal pins together gives the model a delay shorter than the skew
between their edges, or moves them further apart than the delay.

The trim bench leaves the waveforms of each sample's search (strobe, dout, the bleed line, nbias,
the preamp outputs, the pins and the input noise) in `search.txt` in that sample's run folder.

The project needs ngspice 45 with its shared library and the d_cosim bridge to Icarus
(`ivlng.so`), Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy,
pytest and matplotlib (the datasheet's curves), KLayout with its Python module (`klayout`, found
through `$PYTHON_EXE` where it is set), Magic and Netgen, OpenROAD and Yosys with the
OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`, the sign-off tool that judges every row of
the specification.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one SPICE subcircuit per block, hand-written except the preamp's CAT stacks, which `fukat_preamp_cat.py` types out; the macro `fukat.spice` |
| rtl/ | the wake sequencer and the real-number model of the macro, in SystemVerilog |
| tb/ | the Icarus benches: the model against the transistors, the sequencer's bench, the reset test and the trim-yield study |
| benches/ | ngspice decks and the Python command benches (trim, span, model) with their post scripts |
| fukat/ | measurement code: offset bisection, the code search on the running circuit, decision and kickback checks, bias-line settling, the supplies through an autotrim wake, identification arithmetic, the model's fits and the flow's reports |
| flow/ | the sequencer's configuration, constraints and timing script for the stock OpenROAD flow |
| scripts/ | `make cdi`, `make step-spread`, `make trim-yield`, `make datasheet`, `make flow`, the Icarus bench runner and the crossings configuration |
| layout/ | one klayout.db script for each leaf and `primitives.py`, the drawing primitives that they share |
| cdi/ | generated identification table, pick and step spread |
| signoff/ | the locked limits, the configurations of the macro and of each drawn leaf, and the pending list |
| doc/ | datasheet, design review, design notes, layout notes, the trim-yield result and the generated pictures |

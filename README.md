# fukat

fukat is a power-gated clocked comparator macro on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C).
While an optical link sleeps, it slices the TIA's differential output on each rising edge of a
1 MHz strobe so that the far end's wake pattern can be caught. Its analog blocks draw under 5 uW,
and a configurable analogue transistor (CAT) in the preamplifier trims the input offset to within
5 mV. The CAT is a pair of bleed current sources beside the preamp's diode loads, picked by
critical device identification, so each code step is a current and the offset moves linearly
with the code.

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
                               trim[2:0], cal
 strobe ──►┌──────────────────┐ en_ref, en_pre, en_lat
 en ──────►│ wake sequencer   │─────────────────────────────────────────► ready
           └──────────────────┘
```

## Pins

| pin | direction | description |
|---|---|---|
| vdda, vssa | supply | analog blocks |
| vddd, vssd | supply | wake sequencer, same voltage as vdda |
| inp, inn | input | TIA output, 0.9 V common mode, source impedance up to 5 kOhm |
| strobe | input | 1 MHz decision clock, decides on the rising edge, stopped in power-down |
| en | input | wake request, asynchronous; low is power-down |
| trim0, trim1, trim2 | input | CAT code; a higher code raises the offset. It may change while ready is high, and decisions are valid again from the fourth rising strobe edge after a change (not met yet, see below) |
| cal | input | search aid: while high, half a CAT unit of bleed moves from the outn side to the outp side, which lowers the offset by half a step at the same total bleed; low in normal use; the same wait as trim after a change |
| dout | output | 1 when inp − inn exceeds the offset, valid within 20 ns of the strobe's rising edge |
| ready | output | decisions are valid from the next rising strobe edge |

After en rises, the sequencer raises en_ref on the second rising strobe edge, en_pre on the fourth,
en_lat on the fifth and ready on the sixth.

The code is found by a three-step binary search from code 4 while the TIA is quiet (zero
differential input) and cal is high. A bit is kept when the majority of seven decisions is 1.
Because cal lowers the offset by half a step, the search rounds to the nearest code instead of
truncating. After each change of trim or cal the search waits four strobe periods and counts the
decisions from the fourth rising edge on, so a search takes 30 strobe periods.

## Results

First whole circuit, every block on transistors (schematic with estimated wire loads, no
layout yet).

Runs behind the figures, all on the schematic netlists. Before the cal pin was added
(2026-12-24): **A** is the whole `signoff run signoff/fukat.toml` (tt, ss_cold, ff_hot), **B** is
`make trim-corners` with the bench-made search input, **C** is `make cdi` and **D** is
`make step-spread`. With the cal pin (2026-12-25): **E** is
`signoff sim signoff/fukat.toml trim --corner tt --samples 4`, **F** is the span bench at each
corner, **G** is each other deck once at tt (pd at ff_hot), and **H** is the trim bench without
mismatch at ss_cold and ff_hot. Where a row names two runs, the tt figure comes from the first
and the corner figure from the second.

| figure | limit | tt | worst of ss_cold, ff_hot | run | met |
|---|---|---|---|---|---|
| offset after the best code, 20 mismatch samples | ±5 mV | −3.87 to 2.46 mV (4 samples) | −3.71 to 4.26 mV (ff_hot, before cal) | E, B | yes at tt on 4 samples, corners not run with cal |
| offset after the best code, stretch, 20 mismatch samples | ±3 mV | −3.87 to 2.46 mV (1 of 4 outside) | −3.71 to 4.26 mV (ff_hot, before cal) | E, B | no |
| untrimmed offset sigma at code 4 | printed | 2.56 mV (4 samples) | 2.18 mV (ff_hot, before cal) | E, B | printed |
| pbias off its settled value at the search's first counted decision, after cal rises and after code 4 to 2 | none yet | 26 to 28 mV, 231 to 236 mV | 36 mV, 276 mV (ss_cold) | E, H | open |
| CAT span, codes 0 and 7 (zero mismatch) | ≥ 20 mV each way | 23.8 mV | 21.0 mV (ss_cold) | F | yes, schematic only |
| offset step between codes | 5.5 to 8.5 mV | 7.27 to 7.42 mV | 6.41 to 8.59 mV | F | no (8.59 mV at ff_hot) |
| half step from cal at code 4, and its ratio to half the mean step | printed | 3.75 mV, 1.02 | 3.28 mV, 1.02 (ss_cold); 4.38 mV, 1.03 (ff_hot) | F | printed |
| preamp gain at codes 0, 4, 7 with cal low | 2 to 3, constant | 2.47, 2.48, 2.46 | 2.45, 2.47, 2.45 (ss_cold) | F | yes |
| preamp gain at code 4 with cal high | as with cal low | 2.48 | 2.47 (ss_cold), 2.49 (ff_hot) | F | yes |
| decision time, 10 mV through 5 kOhm, worse polarity | ≤ 20 ns | 4.5 ns | 7.0 ns (ss_cold) | G, A | yes, schematic only |
| correct decisions of 200 alternating | 200 | 200 | 200 | G, A | yes, schematic only |
| wake pattern bits correct, whole macro | 32 | 32 | 32 | G, A | yes |
| en to ready | ≤ 10 us | 5.30 us | 5.30 us | G, A | yes |
| en to first correct decision | ≤ 10 us | 6.30 us | 6.31 us (ss_cold) | G, A | yes |
| active power, analog supply, 1 MHz, 50 to 60 us after en | ≤ 5 uW | 3.18 uW | tt only | G | yes |
| power-down current, ff_hot | ≤ 100 nA | | 2.4 nA | G | yes |
| reference start-up to 2% | ≤ 2 us | 9.6 us | 9.6 us (ss_cold, before cal) | G, A | no |
| reference loop gain | ≤ 0.8 | 0.41 | 0.43 (ss_cold) | G, A | yes |
| virtual rails while off | ≤ 0.1 V | 2.8 mV | 3.2 mV (ff_hot) | G, A | yes |
| decisions at ±10 mV on every trim sample | 3 of 3, ≤ 20 ns | 3, 3.1 ns | 3, 4.7 ns (ss_cold, zero mismatch) | E, H | yes |
| input-referred noise, estimate (preamp .noise, latch noise over its integration time referred through the preamp gain) | ≤ 1 mV rms (stretch) | 0.37 mV | 0.42 mV (ff_hot, before cal) | G, A | yes |
| code 3 to 4 step spread, 100 samples | ≤ 0.9 mV at 3 sigma | 1.40 mV | not run | D | no |
| model against transistors, sequencer bench, reset test, flow | | | | | not built |

Critical device identification (run C, tt) picks the outn-side bleed CAT: its weighted offset
sensitivity is 0.66 against 0.49 for the strongest input-pair device and 0.13 for the strongest
latch device, with delay and current weights under 0.1. The table is in `cdi/sensitivity.csv`.

The StrongARM latch is drawn and signed off alone by `signoff/fukat_latch.toml`: zero DRC errors
in KLayout's and Magic's rules, LVS matched, and a decision time from 10 mV at the preamp's output
level of 3.54, 8.36 and 1.79 ns after extraction at tt, ss_cold and ff_hot, against 12 ns. The
macro's rows still simulate its schematic.

The preamp with its CAT is drawn and signed off alone by `signoff/fukat_preamp.toml`: zero DRC
errors in both rule sets, LVS matched, and a gain at code 4 of 2.54, 2.39 and 2.97 after
extraction at tt, ss_cold and ff_hot, against 2 to 3. Its outputs carry about 80 fF of wiring, far
above the schematic's estimate. The macro's rows still simulate the preamp's schematic too. The
core layout notes in doc/ give the arrangement and the extracted capacitances of both cells.

Rows still open, with the figure reached, are listed in `signoff/pending`, which CI prints.

## Running

On a machine with the tools below:

```
make wake      # the whole macro waking from zero and slicing the wake pattern at tt
make layout    # the drawn latch and preamp in build/layout, and their pictures in doc/
make check     # the unit tests, the layout, then `signoff run` on every configuration in
               # signoff/, whole
```

`make cdi` runs the critical device identification and writes `cdi/sensitivity.csv` and
`cdi/result.toml`. `make step-spread` runs the 100-sample spread of the code 3 to 4 step and writes
`cdi/step_spread.toml`.

The trim bench leaves the waveforms of each sample's search (strobe, dout, pbias, nbias, the
preamp outputs, the pins and the input noise) in `search.txt` in that sample's run folder.

The project needs ngspice 45 with its shared library and the d_cosim bridge to Icarus
(`ivlng.so`), Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy and
pytest, KLayout's Python module (`klayout`, found through `$PYTHON_EXE` where it is set), Magic
and Netgen, and `signoff`, the sign-off tool that judges every row of the specification. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one SPICE subcircuit per block, hand-written except the preamp's CAT stacks, which `fukat_preamp_cat.py` types out; the macro `fukat.spice`; estimated wire loads in `wires/` |
| rtl/ | the wake sequencer in SystemVerilog |
| benches/ | ngspice decks and the Python command benches (trim, span) with their post scripts |
| fukat/ | measurement code: offset bisection, the code search on the running circuit, decision checks, identification arithmetic |
| scripts/ | `make cdi` and `make step-spread` |
| layout/ | the klayout.db script that draws the core leaves |
| cdi/ | generated identification table, pick and step spread |
| signoff/ | the locked limits, the configurations of the macro and of the drawn latch, and the pending list |
| doc/ | design review, design notes, core layout notes and the generated picture of the latch |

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
                                 trim[2:0]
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
| trim0, trim1, trim2 | input | CAT code, a higher code raises the offset; after a change, decisions are valid from the third rising strobe edge |
| dout | output | 1 when inp − inn exceeds the offset, valid within 20 ns of the strobe's rising edge |
| ready | output | decisions are valid from the next rising strobe edge |

After en rises, the sequencer raises en_ref on the second rising strobe edge, en_pre on the fourth,
en_lat on the fifth and ready on the eighth, so that the preamp's bleed line has settled.
The bleed gates hang on their own line (pbleed) inside the preamp, held by a follower from a
replica step device and a clamp for large upward steps, so that neither the reference's loop nor a
trim change upsets the other. The code is found by a three-step binary search from
code 4, each decision taken with a differential input of 3.9 mV × T/300 K, so that the search
rounds to the nearest code.

## Results

First whole circuit, every block on transistors (schematic with estimated wire loads, no
layout yet).

Runs behind the figures, all on the schematic netlists of this commit, 2026-12-24:
**A** is the whole `signoff run signoff/fukat.toml` (tt, ss_cold, ff_hot), **B** is
`make trim-corners`, **C** is `make cdi` and **D** is `make step-spread`.
**E** is `signoff sim` of the bias, macro, retrim, power, pd and span benches on the bias line
revision (bias, macro and retrim at the three corners, span at tt and ss_cold). The rows
that A gave and E did not rerun (trim, decide, noise, the step figures at ff_hot) are from
the circuit before that revision.

| figure | limit | tt | worst of ss_cold, ff_hot | run | met |
|---|---|---|---|---|---|
| offset after the best code, 20 mismatch samples | ±5 mV | −3.16 to 3.40 mV | −3.71 to 4.26 mV (ff_hot) | A at tt, B | yes |
| offset after the best code, stretch, 20 mismatch samples | ±3 mV | −3.16 to 3.40 mV (4 of 20 outside) | −3.71 to 4.26 mV (ff_hot) | A at tt, B | no |
| untrimmed offset sigma at code 4 | printed | 2.17 mV | 2.18 mV (ff_hot) | A at tt, B | printed |
| CAT span, codes 0 and 7 (zero mismatch) | ≥ 20 mV each way | 25.7 mV | 22.5 mV (ss_cold) | E | yes, schematic only |
| offset step between codes | 5.5 to 8.5 mV | 7.27 to 7.42 mV | 6.4 to 8.6 mV | A | no (8.6 mV at ff_hot) |
| preamp gain at codes 0, 4, 7 | 2 to 3, constant | 2.37, 2.38, 2.37 | 2.36, 2.38, 2.36 (ss_cold) | A | yes |
| decision time, 10 mV through 5 kOhm, worse polarity | ≤ 20 ns | 4.4 ns | 7.0 ns (ss_cold) | A | yes, schematic only |
| correct decisions of 200 alternating | 200 | 200 | 200 | A | yes, schematic only |
| wake pattern bits correct, whole macro | 32 | 32 | 32 | A | yes |
| en to ready | ≤ 10 us | 7.30 us | 7.30 us | E | yes |
| en to first correct decision | ≤ 10 us | 8.30 us | 8.31 us (ss_cold) | E | yes |
| active power, analog supply, 1 MHz, 50 to 60 us after en | ≤ 5 uW | 4.39 uW | tt only | E | yes |
| power-down current, ff_hot | ≤ 100 nA | | 2.3 nA | E | yes |
| reference start-up to 2%, tail unit and step stack | ≤ 2 us | 5.43 us | 6.66 us (ss_cold) | E | no |
| reference start-up to 2%, 20 mismatch samples | ≤ 2 us | 5.19 to 5.77 us | tt only | E | no |
| bias lines at the first decision after ready (nbias, pbleed) | ≤ 1 mV | 0.006 mV | 0.053 mV (ss_cold) | E | yes |
| bias lines three strobe periods after code 4 to 3 and 3 to 4 | ≤ 1 mV | 0.155 mV | 0.495 mV (ss_cold) | E | yes |
| reference loop gain | ≤ 0.8 | 0.41 | 0.43 (ss_cold) | E | yes |
| virtual rails while off | ≤ 0.1 V | 2.8 mV | 3.3 mV (ff_hot) | E | yes |
| decisions at ±10 mV on every trim sample | 3 of 3, ≤ 20 ns | 3, 3.2 ns | 3, 5.0 ns (ss_cold) | A at tt, B | yes |
| input-referred noise, estimate (preamp .noise, latch noise over its integration time referred through the preamp gain) | ≤ 1 mV rms (stretch) | 0.38 mV | 0.42 mV (ff_hot) | A | yes |
| code 3 to 4 step spread, 100 samples | ≤ 0.9 mV at 3 sigma | 1.40 mV | not run | D | no |
| model against transistors, sequencer bench, reset test, flow | | | | | not built |

Critical device identification (run C, tt) picks the outn-side bleed CAT: its weighted offset
sensitivity is 0.66 against 0.49 for the strongest input-pair device and 0.13 for the strongest
latch device, with delay and current weights under 0.1. The table is in `cdi/sensitivity.csv`.

Rows still open, with the figure reached, are listed in `signoff/pending`, which CI prints.

## Running

On a machine with the tools below:

```
make wake      # the whole macro waking from zero and slicing the wake pattern at tt
make check     # the unit tests, then `signoff run signoff/fukat.toml`, whole
```

`make cdi` runs the critical device identification and writes `cdi/sensitivity.csv` and
`cdi/result.toml`. `make step-spread` runs the 100-sample spread of the code 3 to 4 step and writes
`cdi/step_spread.toml`.

The project needs ngspice 45 with its shared library and the d_cosim bridge to Icarus
(`ivlng.so`), Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy and
pytest, and `signoff`, the sign-off tool that judges every row of the specification. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, the macro `fukat.spice`, estimated wire loads in `wires/` |
| rtl/ | the wake sequencer in SystemVerilog |
| benches/ | ngspice decks and the Python command benches (trim, span) with their post scripts |
| fukat/ | measurement code: offset bisection and code search, decision checks, identification arithmetic |
| scripts/ | `make cdi` and `make step-spread` |
| cdi/ | generated identification table, pick and step spread |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review and design notes |

Design notes
============

Each design failure met while building the circuit, with its cause and fix. Figures are from
ngspice 45 with the SKY130 models, on the schematic unless a note says extracted.

Reference
---------

* **Current 25 to 31% above UT·ln4/R.** The first core (nfet_01v8 w=8 l=2) gave 253 nA against
  199 nA at tt. The kit's subthreshold slope factor exceeds 1 + dVth/dVsb, so the source resistor
  sees more than UT·ln4. Drain-induced barrier lowering was checked and accounts for about 1%.
  We moved the core to nfet_01v8_lvt w=40 l=1 and set the mirror into the small device to 0.7 of
  the diode. The current per unit is now 1.06, 0.99 and 1.11 times UT·ln4/R at tt, ss_cold and
  ff_hot.
* **Slow first start-up.** Injecting into the small device's gate pushed pbias above vdda through
  the large devices' gate-drain capacitance, and pbias then discharged only through the resistor
  (6 us at tt). The start-up now pulls pbias down directly, armed by en_ref so it never fights
  the power-down hold, and a node precharged from vdda turns it off once nbias rises.
* **A charge-transfer kick** (pbias to nbias) released too early and left the core in the zero
  state at tt. It was dropped.
* **Start-up time above 2 us.** pbias carries the preamp's bleed sources, about 460 um2 of
  long pfet gate, and is driven by the reference's own diode at about 200 nA inside a positive
  loop of gain 0.4. With the real preamp as the load, the start-up takes 8.4, 9.6 and 7.3 us at
  tt, ss_cold and ff_hot (attempt 1, bias bench with the gear method).
* **Attempt 2 at the start-up.** A switched 15-times copy of the core, released by a timer,
  landed within 2% in about 2.3 us while boosted, but its release step of 2 to 3% alone pushed
  the settling past 2 us at tt and ss_cold, and it drew 6 to 15 uA while boosting. It was not
  installed. The loop has two slow nodes, pbias and the small device's gate, and tau = C/gm is
  capped by the static current, so a buffer or a diode outside the loop does not escape it
  within the power budget. The row stays open.
* **pbias kicked by the preamp's enable.** When vdd_pre steps from 0 to vdda, the bleed gates
  couple it into pbias, which rises by about 90 mV and takes over 10 us to recover through the
  reference's slow loop. The first decisions after ready still come out right at 10 mV, but the
  offset then differs from its settled value, and the first power figure (2.70 uW, taken 8 to
  18 us after en) was low. The power bench now averages from 50 to 60 us (3.18 uW at tt). The
  disturbance itself stays open.
* **Attempt 3 at the start-up.** Thirty repeated copies of the core joined to pbias while a
  timer runs, released through a slow edge, started within 2 us at every corner without
  mismatch (1.49, 1.93 and 1.23 us), but on ten mismatch samples at tt the release step of 2 to
  17% left seven samples between 2.2 and 7.0 us, because after release the core settles to its
  own mismatched point. It was not installed. A start-up that never sets the DC point, such as a
  small internal pbias diode with a follower driving the line, is the remaining direction.
* **Bleed line taken out of the loop.** The bleed gates now hang on their own line, pbleed,
  inside the preamp. A replica step device (pfet w=1 l=8 at about 105 nA) sets the level and
  three nfet followers (w=5 l=2, about 140 nA each, two nbias units as their sink) hold the line,
  which carries about 4 pF of gate. The followers run at 4/3 of the level shift's current, which
  puts pbleed 10 mV below the replica and gives the first cut's bleed currents (0.088 I_ref a step
  stack at every corner). A comparator on a two-device step stack against five nbias units in
  series switches in an nbias copy of a few uA while the line is more than 28 to 44 mV above its
  level (ss_cold to ff_hot), because the followers only source current. The bleeds and their
  pull-offs moved to vdda, so en_pre no longer kicks the line, and pbleed is held at vdda and its
  sinks are switched off while en_pre is low. pbias now carries only the loop's own devices.
  The line adds 0.67 uA, and the power bench gives the figure listed in the README.
* **Diode on the bleed line (new design, attempt 1).** A pfet diode of six w=1 l=8 devices at
  0.63 uA with a bang-bang clamp brought the bleed unit within 2% in 3.75 us at tt. The diode sat
  at a Vsg of 1.1 V, so its gm was only I/115 mV and the line settled with a time constant of about
  0.6 us, while the reference itself overshot by 80% after its start-up kick.
* **Follower line with a shorter kick and a doubled nbias diode (new design, attempt 2).** The
  start-up device at l=4 instead of l=1 stops pulling pbias down before the core overshoots, and two
  nbias units settle nbias twice as fast. In a scratch deck with the bias bench's load, the tail
  came within 2% in 1.46 us at tt, but with a clamp that tripped close to the line level the step
  stack still needed 3.3 us at tt, 4.5 us at ss_cold and 2.3 us at ff_hot. A step stack is six devices
  in series, and its own internal nodes settle with a time constant of about 0.3 us after a gate
  step, so the unit current lags the line. The second nbias unit costs 0.21 uA, which put the power
  bench at about 4.95 uW, so it was not kept.
* **Follower line with a robust clamp (new design, attempt 3, installed).** With one nbias unit and
  the clamp's trip moved well above the line level (see the next item), the bias bench gives 5.43, 6.66 and 4.49 us at tt, ss_cold and ff_hot, and 5.19 to 5.77 us on 20
  mismatch samples at tt, against 2 us. The line now reaches 1 mV well before the first decision
  after ready, so the row that matters for decisions holds, but the start-up row stays open. What
  remains is the time to bring the core, nbias and the step stacks within 2% together. A start-up
  that does not overshoot and a faster nbias are the next steps; both cost current that the power
  budget no longer has.
* **Trip point of the clamp.** With the sense stack against four nbias units the clamp tripped
  only 1.7 mV above the line level at ss_cold, so a mismatch sample could switch it on at rest and
  fight the followers. Five units in series put the trip at 28 mV (ss_cold) to 44 mV (ff_hot).
* **Bleed currents 9% low.** With four followers at the level shift's current the line sat 2.6 mV
  above the replica, and the w=1 replica carries less current per micron than the w=4 diode of the
  first cut, so pbleed was 10 mV high. The step fell to 6.6 mV and the preamp gain to 1.7 at tt.
  Three followers carry 4/3 of the shift's current and pull the line back to the first cut's level
  (steps 7.27 to 7.42 mV, gain 2.39 to 2.40 at tt).
* **Bleed line not settled at the first decision at ss_cold.** With ready on edge 6, pbleed was
  still 3.2 mV off at the first decision, because the line forms only when en_pre rises at edge 4.
  The sequencer now raises ready on edge 8, so the first decision is on edge 9.
* **Start-up time measured from crossings.** The bias bench took the start-up time from the last
  crossing of each edge of the 2% band. The step stack's current rises without overshoot, so the
  upper edge was never crossed and the measurement failed. The bench now takes the last instant
  outside the band.
* **Current creep in the bias bench.** With the default trapezoidal method, a lone long-channel
  device on ideal sources showed its current creeping 3 to 10% over several microseconds after
  a gate step. The bias bench uses the gear method, under which the current is flat.

* **Attempt 4: less gate on nbias.** The clamp's trip reference was five w=1 l=16 nfets in series
  on nbias (80 um2 of gate on a device 80 um long). Its channels form in about 3 us, and nbias sagged
  15 mV while they did, which held the tail 16% low 2 us after en_ref. Three w=0.5 l=16 devices in
  series carry the same 0.15 to 0.18 of a unit with a third of the gate and a sixth of the
  transit time. The tail now comes within 2% in 1.70, 2.35 and 1.85 us at tt, ss_cold and ff_hot
  (bias bench, schematic). Two w=0.42 l=20 devices gave the same ratio but no operating point at
  ss and 0 C (the model returned NaN), so they were not used.
* **Attempt 5: shorter core devices.** With the core at w=20 l=0.5 (the same W/L) the tail settled in
  1.46 and 1.98 us at tt and ss_cold, but the current rose to 1.21 to 1.24 of UT·ln4/R at ff_hot,
  outside the bench's 20% guard, and w=30 l=0.75 was slower than l=1 (2.24 us at tt). The core
  stays at w=40 l=1. bias_startup stays open at ss_cold (2.35 us) and on mismatch samples (up to
  3.4 us at ss_cold).
* **Start-up figure on the reference's own output.** The bias bench now times the start-up on the
  tail current that the reference delivers through nbias, with the preamp loading nbias. The step
  stack on the bleed line is printed beside it as bleed_start_us (4.8 us at tt): that line belongs
  to the preamp, forms with en_pre, and a six-device stack needs microseconds to form its channels.
  Its state at the first decision is judged by the macro bench rows instead.
* **Bleed line still 1.5 mV off at the first decision (ss_cold).** After the cal change below the
  twelve-device half units hung on pbleed and needed about 8 us after en_pre to form their channels,
  during which the line sat 1.5 to 2 mV high. With the half units gone and en_pre moved to edge 3,
  the lines are within 0.004 mV at the first decision at every corner.

* **Current followed the supply.** The large core devices' drains sat on pbias, which follows
  vdda, and at l=1 their drain-induced barrier lowering raised the current by 9% from 1.62 to
  1.98 V at tt (DC sweep of the cell alone). The CAT step follows this current, which put the
  largest step at 9.14 mV at ff_hot.
* **Attempt 6: cascoded core (installed).** A diode-connected lvt cascode (w=7 l=1) on the small
  device and a second one (w=10 l=1) under pbias hold both core devices near the same drain
  voltage, about 0.3 V. In the DC sweep the current moves by 0.3% from 1.62 to 1.98 V. With the
  drain-induced lowering gone, the core could go back to w=20 l=0.5, which attempt 5 had rejected
  for its current at ff_hot. It now sits at 0.995 to 1.006 of UT·ln4/R at tt, ss_cold and ff_hot,
  and n1 carries a quarter of the old gate. The whole signoff run of 2026-12-25 gives 1.66, 1.94
  and 1.27 us at tt, ss_cold and ff_hot, and 1.46 to 1.93 us on 20 mismatch samples at tt. The
  ss_cold margin is only 60 ns. A bias bench run at ss_cold with 20 mismatch samples, which no row
  asks for, had 16 above 2 us (up to 2.95 us, signoff sim, schematic, same day, with the bleed
  line's earlier one-device replica). There the start-up device is released late, because the
  sense device waits for nbias to reach a threshold that is highest at ss and 0 C.
* **Tried with attempt 6 and not kept.** Two nbias units with a doubled copy, with the core still
  at l=1, were slower (2.43 us at tt). An lvt sense device released the start-up before the core
  ran (2.83 us at tt). A core at w=30 l=0.75 took 2.02 us at ss_cold, although its step spread was
  lower (0.85 against 0.93 mV at 3 sigma in a DC estimate over 100 samples: the preamp's trip
  point at codes 3 and 4 from operating points, a scratch script that is not kept).

* **Start-up followed the supply (W3).** At ff, 70 C and low resistors the start-up fell from
  2.46 us at 1.62 V to 1.28 us at 1.98 V while the settled current moved by 0.4% (bias bench,
  supply swept, extracted preamp). The waveforms of a copy of the bias deck that also saves the
  kick, pbias, nbias, pbleed and the clamp show the kick as the element that depends on vdda. Its
  gate is precharged to vdda, and when en_ref rises the falling arm node and pbias couple it down
  to about half of vdda, so it pulls 1.1 uA at 1.62 V and 2.0 uA at 1.98 V and lets go 0.57 and
  0.35 us after en_ref. The pull sets how far the core overshoots and how much charge the copy
  leaves on nbias. At 1.98 V nbias lands at its level, and at 1.62 V it is 16 mV short 1.5 us
  after en_ref and creeps in with its own time constant of about 0.48 us. Temperature enters
  through the release, because the sense device's threshold falls with temperature. The bleed
  line's clamp fires once pbleed passes its trip and pulls 10 to 12 uA for about 0.1 us, but the
  last exit from the 2% band was always the creep, not its glitch.
* **Landing made insensitive (installed).** With one nbias unit the landing must be right within
  a few percent, which a kick precharged from vdda and released at a temperature-dependent
  threshold cannot give. Two nbias units with two copies halve the time constant, the pbias pfets
  at l=4.5 (the same W/L on a third of the gate) bring the core back from the kick's overshoot
  within a few hundred ns, and a second kick device (w=0.42 l=2) moves the landing from short to
  slightly over at the slow ends. Neither the two units at l=8 (2.34 us at tt, 2.65 us at ss,
  1.62 V, 70 C) nor the pfets at l=4 with one unit (3.34 us there) was enough alone. Over the
  sign-off corners and the crossings the start-up now takes 0.95 to 1.52 us at zero mismatch
  (bias bench, extracted preamp, scratch runs of each variant). The kick's pull itself still
  follows vdda. The dependence is tolerated, not removed, because a fixed precharge level would
  need a standing path in power-down or a source that exists before the reference does.
* **Pfet length against the current.** At l=4 with the mirror at 0.6 the start-up was fast (0.81 to
  1.33 us), but the current moved to 1.024, 1.043 and 0.999 of UT·ln4/R at tt, ss_cold and
  ff_hot, a 5.8% spread with temperature at ss against 1.2% before, because the short mirror's
  output conductance counts at its higher Vsd. l=4.5 with the mirror at 0.62 brings the spread
  back (0.976 to 1.032 over all corners and crossings). The ratio falls smoothly from 1.075 at l=3
  to 0.977 at l=5, and l=4.5 is the shortest length with the cascoded core's spread.
* **Not kept.** A core at half current with four copies was slower (1.45 to 2.05 us), because pbias
  then carries more gate at half the transconductance. A half-width extra nbias unit put the
  current at 1.23 of UT·ln4/R at tt and 0 C through its narrow-width threshold. A wider sense
  device changed the worst case by under 0.05 us.
* **Cost of the faster start-up.** The second nbias unit and its copy draw about 0.2 uA, so the
  power bench rises by about 0.41 uW at tt. The model bench fits the reference's current and
  start-up time from the transistors, and the model's defaults, which the logic benches use, now
  carry the rounded fit at tt (0.77 uA and 1.3 us, make trim-yield of 2026-12-25).
* **Lines still moving when the start-up row passes.** The row times the nbias copy alone. At
  ff_hot and 1.62 V pbleed is still about 1 mV off 2 us after en_ref, and the bench's
  bleed_start_us is 2.0 to 3.3 us (bias bench's samples at ss, 1.62 V, 70 C). The bleed line
  forms with en_pre and is judged at the first decision by the macro rows, which hold (0.002 mV
  at worst in run A). In the macro, en_pre kicks nbias up by about 58 mV, and it is back within
  1.2 mV a microsecond later (6.7 mV before the change, tt).
* **Step spread over budget again.** The pbias pfets at l=4.5 carry a third of the gate they had at
  l=8, so their mismatch moves the reference current, and with it every CAT step, further.
  `make step-spread` gives 0.97 mV at 3 sigma for the code 3 to 4 step (mean 7.23 mV, 100 samples,
  tt, schematic, 2026-12-25) against 0.88 mV before and 0.9 mV in the budget. The pbias diode
  enters both the core's mirror ratio and the ratio of the output copies, so it weighs most. A
  diode of more area at the same W/L would cut the spread but loads pbias again and slows the
  start-up, and it was not tried. The figure stays listed (pending item step-spread). The autotrim
  rows, whose gap error it sets, hold at every corner.

* **Core extracted as plain nfets.** The first drawing of the reference had no lvtn layer, so
  Magic extracted the core and both cascodes as nfet_01v8 and LVS failed on every net of the core
  (signoff extract, 2026-12-25, with the lvtn box taken out again).
  The core row and the cascodes now sit under one lvtn box, 0.18 um beyond their diffusion.
* **Mirror ratio in whole fingers.** Drawn in equal w=0.45 fingers, the mirror can no longer take
  0.62 of the diode by width. The earlier w=1.4 mirror carried more current per micron than its
  w=2.25 diode, so 0.62 by width did not carry over to counted fingers. In the unfinished first attempt
  5 fingers against 8 left the current about 25% low and 4 against 5 about 4% low (scratch runs,
  not kept and not rerun). The diode is now six fingers, each copy six, and the mirror five. The
  bias bench puts the nbias copy at 1.011, 1.003 and 1.017 of UT·ln4/R at tt, ss_cold and ff_hot
  (signoff sim, schematic with the drawn segments, 2026-12-25), against 0.995 to 1.006 with the
  single devices.
* **Segment length from the other model set.** The design review put the l=180 resistor at
  200.8 kOhm and each added segment at 0.59 kOhm, which asks for a total about 3.7 um shorter
  with eight segments. Those are the figures of the kit's ngspice library, which gives 200.79 kOhm for l=180 and 198.16 kOhm for eight segments of 21.655 um. The benches
  load the kit's combined models, in which a segment adds 0.96 kOhm to 0.995 kOhm a micron, so
  the total is 6.76 um shorter. An operating point at 36 mV across each (scratch deck on the
  corner files that signoff loads, not kept) gives:

  .. list-table::
     :header-rows: 1

     * - Corner
       - One l=180 device (kOhm)
       - Eight segments of 21.655 um (kOhm)
     * - tt
       - 180.05
       - 180.07
     * - ss_cold
       - 195.76
       - 195.85
     * - ff_hot
       - 162.64
       - 162.61

  The bias bench's replica, now eight segments too, reads the same 180.07, 195.85 and 162.61 kOhm.
* **Start-up slower on the extracted reference.** On the first drawing the bias bench's start-up
  at ss_cold rose from 1.58 us on the schematic to 1.97 us with the reference extracted. Of 20
  mismatch samples there, 6 took 2.03 to 2.12 us and one gave no time because its current settled
  at 1.20 of UT·ln4/R (signoff sim of the bias bench through a scratch configuration that adds the
  reference's layout to the macro's, not kept). The extracted netlist numbers its devices
  differently, so its samples are other draws than the schematic's. Deleting groups of the
  extracted capacitors from the nominal run showed that the wiring accounts for all of it
  (1.57 us with none), and pbias for most. Coupling from pbias into nbias and n1top counted more
  than its size, because those nodes move against pbias during the start-up. In the grid of pbias
  pfets each row had an nbias track over its gates, and a pbias track for the diode's drains ran
  0.4 um from the next row's n1top track. The drain tracks now lie in a wider gap between the
  rows, the diode's drains land on their own gate bar, pbias leaves the grid on one track, and the
  met3 spines and the band tracks are ordered so that pbias sits between quiet nets. The pbias
  coupling into nbias and n1top fell from 14.3 and 14.9 fF to 4.8 and 3.5 fF, and the cell grew
  from 2,049.6 to 2,337.0 um2. In the same scratch configuration the nominal start-up at ss_cold
  is now 1.82 us and the slowest of the 20 samples 1.986 us, so bias_startup_mismatch holds by
  only 14 ns once the macro simulates the drawn reference. Of the remaining 0.25 us, deleting
  single groups from the nominal deck saves 0.06 us for pbias to vdda (31.5 fF, mostly poly over
  the well), 0.04 us for pbias to nbias (4.8 fF) and 0.04 us for the kick node.
* **One draw outside the current band on the drawn reference.** The whole signoff run of
  2026-12-25, every leaf extracted and the wire estimates gone, starts the reference within 1.86 us
  on every run but two, which are the same mismatch draw at tt and ss_cold. Its current settles at
  1.215 of UT·ln4/R, outside the bias bench's 20% band, so the bench gives no start-up time and
  bias_startup_mismatch fails. Over 20 schematic samples at tt the current spreads with a sigma of
  about 6%, with the earlier single pfets (0.86 to 1.11) and with the drawn unit fingers (0.88 to
  1.11) alike (signoff sim of the bias bench, 2026-12-25), so the drawing did not widen it. The
  draw lies about 3.5 sigma out. A larger core pair and mirror would narrow the spread, but their
  gate load slows the start-up, which keeps 0.15 us of margin in this run. The row stays open in the
  pending list.

Preamp and CAT
--------------

* **Bleed current not proportional to width.** At l=8 the pfet_01v8 model's current is affine in
  width (about 32 nA + 37.5 nA/um above w=7 and 80 nA + 31 nA/um for w=1 to 5), so a w=8 bleed
  carries 332 nA instead of two units' 400 nA, and a w=0.42 finger carries 86 nA whatever its
  gate. Binary fingers of one, two and four times a narrow width therefore cannot make a 7 mV
  step. Each step is now a stack of six w=1 l=8 devices in series (17.7 nA), and bits 1 and 2
  repeat the stack two and four times, so the weights are binary by construction. The main
  device is sized for current (w=7.6), because W_main = W_nom − 3.5·W_step does not hold in this
  kit.
* **Bleed outranked only narrowly.** With a 70 kOhm degeneration resistor the ±5% width run
  showed the bleed CAT at only 1.02 times the input pair, because a 5% width change moves the
  bleed current by only about 70% of 5%. The main device moved into the w ≥ 7 range, the step
  current fell to 17.7 nA and the resistors rose to 95 kOhm. The ratio is now 1.38 to 1.43.
* **Sneak path into the dead rail.** Trim-bit inverters on vdd_pre would hold a finger's pass
  gate and pull-up on together while vdd_pre is off and pbias is already live, because en_ref
  comes two strobe periods before en_pre. The inverters sit on vdda.
* **Code 3 to 4 step spread over the whole chain.** The preamp alone, with ideal reference
  currents, gave 0.49 mV at 3 sigma over 100 samples. With the real reference, the tail mirror
  and the latch in the loop, `make step-spread` gives 1.40 mV at 3 sigma (mean 7.26 mV), against
  0.9 mV in the budget. Mismatch of the reference and the mirrors scales the step itself, which
  the block run did not see. This stays open.

* **Step too large at ff_hot.** The largest step between codes is 8.59 mV at ff_hot against
  6.48 mV at ss_cold, a ratio of 1.33 where the temperature alone gives 1.26. The reference
  current sits at 0.99 of UT·ln4/R at ss_cold and 1.11 at ff_hot, and the step follows it. A
  trial with the degeneration at 93 kOhm gave 8.52 mV at ff_hot and a span of 22.4 mV at
  ss_cold, so the step cannot shrink further without taking the ss_cold span below its 22.3 mV
  budget. The project row for the largest step stays open; the trimmed offset holds at ff_hot.
* **Trimmed offset misses the 3 mV stretch figure.** The whole signoff run gives −3.16 to
  3.40 mV at tt, with 4 of 20 samples outside 3 mV (make trim-corners: up to 4.26 mV at ff_hot).
  The search rounds only to within half a step, about 3.6 mV for the 7.3 mV step at tt, plus the
  step mismatch. Holding 3 mV on every sample needs steps under about 5 mV, while a span of 20 mV
  each way from three bits needs at least 5.7 mV at ss_cold, where the step is smallest. The
  stretch figure stays open (pending item trimmed-stretch); it needs a fourth trim bit or a
  step that does not track the reference current over temperature.
* **Stretch figure after the step window was closed.** The whole signoff run of 2026-12-25 with
  the cascoded reference gives −3.87 to 3.79 mV, with 13 of 60 samples outside 3 mV (7 of them at
  ff_hot). Three recorded states of the design have missed it: the first cut with the bench-made
  dither (4 of 20 outside at tt), the voted search with cal (12 of 60) and the step window closed
  (13 of 60). With three bits, an ss_cold span of 20 mV needs a step of at least 5.7 mV there,
  and the step's temperature ratio of 1.25 takes it to at least 7.1 mV at ff_hot, where rounding
  alone leaves up to 3.6 mV. The figure stays open; a fourth bit would close it.

* **Uneven steps from the decision's time step.** On the extracted core the span bench gave local
  steps of 8.28 to 9.14 mV at ff_hot, while the preamp's DC trip point moved by 8.47 to 8.51 mV
  per code at ff, 1.8 V and 70 C. At ngspice's default step around the strobe edge (0.5 ns in this
  deck), a decision close to the trip point moved by up to 0.3 mV from one bisection to the next.
  The decision deck now holds a dead source whose PWL corners put a time point every 0.2 ns from
  1 ns before to 6 ns after the strobe edge. At tt and 1.98 V the steps became 7.66 to 7.73 mV
  against 7.66 to 7.69 mV in DC, the same offsets that a 0.1 ns step over the whole transient gave
  at 4.5 times the run time. The trim bench and `make step-spread` bisect through the same deck.
* **Step window (V3).** With the cascoded reference the step follows temperature only. The span
  bench gives 6.56 to 6.64 mV at ss_cold, 7.27 mV at tt and 8.20 to 8.28 mV at ff_hot (signoff
  sim, extracted core, 2026-12-25), a ratio of 1.25 between ff_hot and ss_cold, where the
  temperature alone gives 1.26.
* **Step spread over budget (1.80 mV).** Most of it was the bisection's time-step noise above,
  and part was the replica. With the fine time step and the cascoded reference, `make step-spread`
  gave 0.94 mV at 3 sigma. The replica on the bleed line is now two strings of two step devices,
  the same I-V as one at four times the area, and the run gives 0.88 mV (mean 7.16 mV, tt, 100
  samples, schematic, 2026-12-25) against 0.9 mV.

* **Quarter cascodes off the centroid (first cut).** One w=4 finger each in the order FP1 FN SN SP
  FP2 left the quarter step first order in a gradient and gave q/(s/4) of 0.987 at every corner
  (span bench). Each quarter cascode is now two w=2 fingers, mirrored so that every
  current-carrying cascode shares one centroid.
* **Half and quarter steps short of s/2 and s/4.** The split units feed their split nodes about
  0.25 V below vdda, while a step's drain sits near the output at about 0.89 V, so a split unit
  carries 0.4% less current than a step stack. The mean step over eight codes also runs 0.2% above
  the local step at code 4. h was 0.993 and q 0.988 of s/2 and s/4. Widening the unit devices
  trimmed tt and broke ff_hot (0.985), because w=1 and l=8 sit on the model's bin edges, where
  0.5% more width gives 1.24% less current at ff_hot. The steering cascodes, mid-bin at w=4 and
  smooth at w=2, are now 2.5% (cal) and 3% (quarter) wider instead. Any later size change of a
  step device must be checked at ff_hot for the same reason.
* **poly.7 on the widened fingers.** The first widening stopped 0.225 um past the gate, and Magic
  flagged 12 p-diffusion overhangs under 0.25 um. The widening now reaches 0.25 um past each gate.
* **Span ratios from coarse end codes.** h and q were divided by a mean step from the coarse
  offsets of codes 0 and 7 (78 uV resolution), so they moved by 0.15 to 0.3% between near-equal
  layouts. Codes 0 and 7 are now refined like code 4 (2 uV).
* **Kickback figure rang numerically.** With the isolation switches, the pins are small nodes
  between the 5 kOhm and the switch, and with a 10 ns maximum step the trapezoidal rule rang on
  them by ±0.3 mV, which the kickback window read as 0.31 mV at tt and 0.45 mV at ss_cold. Under
  Gear the decide edge gives 0.055 mV at tt, and the 0.13 mV at the reset edge is the same under
  every method. The decide bench now integrates with Gear, and the decision delay moved by under
  0.04 ns.
* **pbleed beside outp.** The band above the CAT array gave outp 14.0 fF to pbleed against 2.4 fF
  for outn, so every pbleed kick at a code change (about 0.55 V at the first edge) reached outp
  alone, and the retrim bench's output error at ss_cold on the fourth edge rose from 0.079 to
  0.131 mV with the longer quarter row. A second vdda track between outp and pbleed brings the
  coupling to 4.8 fF, and the error to 0.095 mV.
* **Pattern's common mode through the isolation.** With isolate high both gates follow inp, so the
  pattern's common mode reaches the preamp's outputs, 0.06 to 0.09 mV input-referred peak to peak
  at code 4 with cal and quarter high (isolate bench, zero mismatch). It grows with the bleed
  imbalance, to 0.16 mV at code 0 in DC. The residual row reads the gates' difference only. The
  autotrim rows see the end-to-end effect on the held code.
* **End of the search.** When isolate falls, the pins take a glitch of about −50 mV for about 1 ns
  from the switches' charge and the isolate tracks' coupling (5.6 and 3.2 fF to the pins), which
  the TIA sees once at the end of every search. The split nodes are still 0.26 mV from settled at
  the fourth edge at ss_cold, while the preamp output is within 0.045 mV input-referred.
* **Pins and split units not symmetric.** inp carries 15.7 fF and inn 10.8 fF of wiring. The cal and
  quarter units sit about 10 um from the array's centroid, so a vertical gradient enters h/s and
  q/s directly. Moving them changes the array's order, which the cat_weights_swapped fault
  rewrites, so they stay.

Calibration pin and trim search
-------------------------------

* **Half unit from the step devices (first cut, since replaced).** cal switched a stack of twelve w=1 l=8 devices, two step
  stacks in series, off the outn side and an equal stack onto the outp side. It lowers the
  offset at code 4 by 3.75 mV at tt, against half the mean step of 3.66 mV (ratio 1.02; 1.02 at
  ss_cold and 1.03 at ff_hot), and the preamp gain is 2.48 with cal high and with cal low.
* **Span down lost a quarter step (first cut).** With cal low the half unit sits on outn, so every code's
  zero-mismatch offset rose by about s/4 (1.8 mV at tt). Code 0 now reaches −21.0 mV at ss_cold
  against −22.6 mV before, still above 20 mV but with less room for the extracted core. The
  search trims this systematic offset like any other.
* **Search on the running circuit.** The trim bench runs one transient from an operating point at
  code 4 with cal low. It raises cal, then changes the code for each bit, always 100 ns after the
  strobe falls, and counts the decisions on the fourth to tenth rising edges after the change.
  ngspice halts after each step's last counted decision, the bench reads dout, gives the pins
  new PWL corners in the future and resumes, so no operating point is taken between bits. The
  search takes 30.4 us of circuit time, and a whole sample takes 39 to 44 s at tt, 36 s at ss_cold and 42 s at ff_hot on one core.
* **PWL corners added while halted are skipped.** ngspice arms a PWL source's next corner only
  when it reaches the one before, so corners written during a halt were stepped over. Each new
  corner is also set as a breakpoint through the shared library.
* **Long commands are cut.** ngspice cuts a command line at 1023 characters and runs the rest as
  another command, which first showed up as a noise source stuck at 1 V. The noise PWL is written
  into the deck, and the session refuses commands over 1000 characters.
* **Input noise per decision.** The noise bench's estimate (0.37 to 0.42 mV rms) already refers
  the preamp's and the latch's noise to one decision, so the bench applies one seeded Gaussian
  value per strobe period, changed half a period before its edge, at 0.42 mV rms. White noise at
  the pins would be filtered by the preamp and act far smaller.
* **Bias line upset by the search.** At tt the rise of cal lifts pbias by 66 mV, and 26 to 28 mV
  are left at the first counted decision. Going from code 4 to 2 connects six step stacks
  (288 um2 of gate) and disconnects six, which lifts pbias by 341 mV; 231 to 236 mV are left at
  the first counted decision and nbias sits 200 mV low. The votes after that change follow the
  upset rather than the trim, and all four samples picked code 3, including one whose offset at
  code 4 (3.56 mV) was already inside the half step. A one-off search on that sample with a
  60-period wait let pbias settle and picked code 4. The calibration gates need a line that the
  reference loop does not carry (pending item search-bias-settling).
* **Decisions read 150 ns after the strobe.** The fresh-operating-point decisions of the offset
  bisection were read 300 ns after the strobe. Reading at 150 ns gives the same offsets at tt and
  ss_cold and saves a quarter of the bisection time. A strobe only 20 ns after the operating
  point moved the offset by 0.7 mV, so the strobe stays 100 ns after it.

* **Half units too slow to switch.** The macro search picked code 3 on two of four samples whose
  right code was 4, with votes such as 0000111. A twelve-device stack switched at its gates forms
  its channels from the top down, one device after the other, at its own 9 nA: the half step was
  still 2.4 mV short six periods after cal rose (channel transit of an 96 um channel). Unit stacks,
  48 um long, settle within 0.2 mV by the fourth edge.
* **Steered half unit moved the latch's load.** The first fix kept the half units on and steered
  one drain between outn and outp with switches. The span bench then gave a half step of 1.80 mV at
  tt where the preamp outputs moved by the full 3.7 mV: with cal high the steered node's capacitance
  sat on outp, and the latch's kickback shifted the decision by about 2 mV.
* **Cal from a split unit.** One always-on unit stack feeds four matched w=8 l=2 cascodes. One goes
  to outp, one to outn while cal is low and to outp while it is high, and one sits off on outn, so
  each output carries two cascode drains in both states. The cascodes run at a twentieth of the
  unit's current density, which keeps the unit's drain about 0.2 V below vdda. The half step is now
  0.98 to 1.00 of half the mean step at every corner, the span is symmetric (22.5 mV each way at
  ss_cold), and a cal change settles within 0.05 mV by the fourth edge.
* **Preamp gain above 3 at ff_hot.** With both half units on, the gain bench gave 3.12 at ff_hot.
  The main bleeds went from w=7.6 to w=7.3, which leaves more current in the diodes: 2.36, 2.24 and
  2.72 at tt, ss_cold and ff_hot.
* **Operating point missed at ss_cold.** The preamp's gain bench swept a DC input, and the
  reference's operating point failed at ss_cold once the clamp reference changed. The bench now
  starts the reference in a transient and steps the input after it has settled.
* **Settling judged on the lines only.** The retrim rows judged nbias and pbleed, which settle long
  before the stacks that hang on them carry their final current. The retrim deck also reads the
  preamp's output just before each decision and refers its distance from settled to the input,
  and the macro bench does the same at the first decision after ready. The retrim input is zero,
  as in the search; at 10 mV the reading also carried the gain's change during the line's recovery.

* **Clamp too slow in the extracted preamp.** On the drawn preamp the clamp's comparator node
  (sense) carried 62 fF of wiring against a 32 nA reference, so it tripped about 1.7 us after a
  trim change and pbleed was still 21 mV off on the fourth edge at tt (0.22 mV on the schematic).
  The clamp is now drawn as one group with sense on a short wire (2.5 fF), and its pull-down is
  w=4 instead of w=2, because at ss_cold the redrawn clamp still left 1.10 mV. A fourfold
  reference was tried first and rejected: its gate on nbias put the reference's start-up back at
  3.2 us.
* **First decision of the decide bench wrong on the extracted core.** The bench raised en_pre
  3.3 us before its first decision, where the sequencer allows 6 us, and the extracted bleed
  stacks had not formed their channels (199 of 200 at tt). The bench now wakes the core on the
  sequencer's edges and decides first at 7.5 us.
* **Step spread up to 1.80 mV at 3 sigma.** `make step-spread` (tt, 100 samples, schematic) gives
  a mean step of 7.27 mV and 1.80 mV at 3 sigma, against 1.40 mV before the bleed line moved off
  pbias. The unit current now mirrors a single w=1 l=8 replica (8 um2) instead of the reference's
  w=4 diode, so the replica's mismatch scales every step. The later runs with a finer time step
  and a larger replica are under Preamp and CAT (Step spread over budget).

* **Waveforms through wake and a trim change (CI run of 2026-12-25, tt, ss_cold, ff_hot).** The
  rails rise in order and sit under 3.3 mV while off; nbias is settled about 1 us after en_ref.
  When en_pre releases pbleed from vdda, the w=4 clamp pull-down drives it 0.26 V (tt), 0.22 V
  (ss_cold) and 0.33 V (ff_hot) below its level before the followers pull it back, well before
  ready, so the bleeds briefly carry more current. The analog supply draws 3.0 uA on average
  through the wake at tt and 2.46 uA settled, with the latch's spikes at each strobe edge. In the
  retrim deck pbleed jumps by about 0.6 V at each code change, the clamp pulls it back within
  about 2 us, and the preamp output steps to its new level and settles before the fourth edge.
* **Waveforms with the cascoded reference (whole signoff run of 2026-12-25, macro bench).** One
  microsecond after en_ref, nbias is 8 to 23 mV below its level (ff_hot to ss_cold). When en_pre
  releases pbleed, the clamp's pull-down switches on with its gate on nbias and lifts nbias by 16
  to 20 mV; it is back within 0.6 mV two microseconds later and within 0.004 mV at the first
  decision. pbleed dips 0.23 to 0.32 V below its level, as before. The analog supply draws
  2.29 uA on average from en to ready at tt and 2.31 uA settled (1.93 uA at ss_cold, 3.00 uA at
  ff_hot). The rails sit under 3.3 mV while off.
* **Waveforms through a trim change with the cascoded reference (retrim deck of the final CI run,
  rerun with the analog supply current saved, 2026-12-25).** Code 4 to 3 and back lifts pbleed by
  0.65 to 0.75 V, and the clamp then drives it 0.21 to 0.29 V below its level before the followers
  bring it back within 0.1 mV by the second edge. The bleeds carry more current meanwhile, so the
  preamp output overshoots on the second edge (30 mV at tt, 48 mV at ss_cold, against a settled
  8.5 and 7.6 mV) and is within 0.1 mV of settled by the third. nbias dips 0.2 to 0.3 mV on the
  first edge. The analog supply draws about 0.9 uA more for 2 us after a code change (1.1 uA at
  ff_hot) and nothing more after a cal change, where pbleed moves by only 62 to 78 mV.

* **N = 4 claimed for any change.** The documents gave N = 4 after any change of trim or cal, while
  the retrim bench covers 4 to 3, 3 to 4 and cal only. A scratch run on the extracted core at
  ss_cold, with the code stepped from 7 to 0 50 ns before a rising edge and the input 0.5 mV above
  code 0's settled threshold, still decided 0 on the fourth edge and 1 from the fifth; 1.5 mV above,
  the fourth edge was right. The pin rows and the datasheet now claim N = 4 for a change of one
  code, of cal and for the procedure's steps, and name the 7 to 0 case. The preamp output's distance
  from settled, divided by the gain, overstates the threshold's error after such a change, because
  at code 0 that output is large and the gain is still moving.

StrongARM and SR latch
----------------------

* **116 ns decisions.** The first cut had an l=0.5 input pair in weak inversion and stacked
  cross-coupled pfets fighting their body effect (wells on vdda). We use an l=0.2 pair (w=24,
  sized for offset) and l=0.25 cross-coupled pfets.
* **lvt cross-coupled pfets leaked 270 nA at ff_hot.** Back to pfet_01v8, and the tail switch
  moved from l=0.15 to l=0.25 (32 nA off at ff_hot at l=0.15).
* **Width run aborted on the reset devices.** A 5% cut of a w=0.42 device has no model. Every
  latch device that carries signal is at w ≥ 0.5.
* **Model bin edge.** The cross-coupled pfets at w=1.0 sat on a bin edge, so both signs of the
  width change moved the offset the same way. They are at w=1.3.
* **Metastable SR latch after the operating point.** A clear device resets the state while
  en_lat is low, so the first decision after wake starts from zero.
* **Decision time falls off at a high input common mode.** The pair needs the preamp's output at
  least about 0.9 V below vdd (0.95 V at ss_cold). The preamp's pfet_01v8 diodes sit 0.87 to
  1.01 V below it, so the preamp uses no lvt loads.

Wake sequencer and benches
--------------------------

* **Two strobe edges per edge.** With separate low and high thresholds, the input bridge to the
  sequencer passes through the unknown state, which Verilog counts as a second posedge, so every
  stage advanced twice. The bridge has one threshold at vdd/2.
* **Figures not read.** The sign-off tool reads `name = number` without the bench's prefix.
* **Parameters in .control.** `{vdd}` cannot be used inside .control; the power bench measures
  the supply level with meas instead.
* **Last decision judged against the next one.** The decide bench ran past its 200th decision,
  and the check saw the 201st edge's change as a late error. The run now stops before that edge,
  and the check bounds the last bit by one strobe period.
* **Offset figure refused as a unit slip.** At ff_hot the macro bench printed
  offset_at_ready_mv = 0.011, and signoff took so small a figure against a 0.5 mV limit for a value
  in volts and left the row unmeasured. The figure is in mV, so the macro bench now declares it as
  printed, and the retrim deck does the same for its offset.
* **make crossings stopped before its summary.** signoff sim returns nonzero when a row is missed,
  and the shell loop took the last crossing's status as its own, so a miss at the last crossing
  stopped make before the summary lines. The loop now goes on regardless, and the last line still
  fails any crossing whose run did not finish.
* **Rails and lines through an autotrim wake.** Scratch copies of the autotrim deck that also save
  the rails, the enables, the buffers' inputs and both supplies (tt sample 1, ss_cold sample 12,
  ff_hot sample 1, 2026-12-25, before the two fixes below, which leave the analog side as it was)
  show vdd_ref steady, vdd_pre within 1.4 mV and vdd_lat within 11 mV (tt;
  15 mV at ff_hot) of vdda on each decision, and nbias and pbleed at the same values, within their
  per-decision ripple of 0.5 and 1.7 mV, in every vote window and after ready. The code changes
  kick pbleed as in the retrim bench and the preamp's outputs rise to about 1.6 V in common mode
  for about 1.5 us, both gone before the votes. At tt the analog supply averages 2.51 uA from en
  to 5 us and 2.40 uA over the search.
* **Sequencer model never cleared in the power deck.** The same reading of the power deck
  showed its digital supply drawing 25.5 uA at tt after ready. The fine buffer's input sat at 0.9 V and the
  core's cal line at 1.79 V, so the CAT's half step was on with cal low. The sequencer's flops
  clear on en's falling edge, and en held low from time zero gives Icarus no edge, so the
  timeline flops stayed unknown: search was unknown, and in manual mode fine = search ? ... : cal
  was unknown whenever cal was low. The macro and autotrim decks were spared only because a strobe
  edge while en is low clocks the flops through an unknown gated clock and clears them; the power
  deck raises en at 0.2 us, before the first strobe edge. The kit's flops clear while en is low,
  a level, so the silicon is not affected. The sequencer's source now clears on a copy of en that,
  in simulation only, starts high and follows en from 1 ps, so the clear always sees an edge;
  synthesis takes en itself. The power deck now prints the digital supply beside the analog one
  (row macro_total_power counts it): 0.0001 uW at tt.
* **Buffers leaked on vddd in power-down.** The same reading showed the digital supply drawing
  0.31 uA at ff_hot with en low. The fourteen kit-device buffers (enables, ready, the level in
  force for the core and for the pins) were minimum-length inverters, each leaking 18 nA at ff,
  1.98 V, 70 C. The specification's power-down row counts only the analog blocks, so nothing
  judged it. The buffers are now l=0.5 (pfets w=1.5 for even edges), 0.8 to 1.6 ns into 50 fF,
  and the new bench pd_digital reads 0.12 nA at ff_hot against 290.9 nA before (row
  power_down_digital, at most 100 nA, the specification's analog figure; planted fault
  buffer_short_channel).
* **Figures moved by the clear and the buffers.** In the whole sign-off run that `.ci/run` made on
  a clean clone with both changes (2026-12-25), the macro bench's rails while off fell from 3.0 to
  3.4 mV to 1.6 to 2.1 mV, two ff_hot samples of the autotrim bench held an offset one bisection
  step (0.078 mV) closer to zero, the search's gate and line residuals and the bias lines at ready
  moved in their fourth decimal, the macro's total rose from 4.7849 to 4.7859 uW and the analog
  supply's power from 4.61128 to 4.61137 uW. Every other figure of the run is unchanged. The two
  changes were not run apart, so which one moved the rails was not traced.

* **en high while the supplies rise.** The sequencer's flops clear only while en is low, and the
  reference's start-up kick is precharged only while en_ref is low. Scratch runs of the extracted
  core with en_ref, en_pre and en_lat rising with the supply (ramps of 1 and 100 us) left nbias 460
  to 640 mV below its level and every decision at zero input at code 4 wrong, at tt, ss_cold, ss at
  1.62 V and 70 C and fs at 1.62 V and 0 C, and at ff_hot on the 1 us ramp. The ngspice view hides
  it, because its input bridge reads en as low through the first half of the ramp and clears the
  flops. The pin tables and the datasheet's Wake section now require en low until vdda and vddd
  are within range.
* **Close pin changes lost by d_cosim.** trim2 falling and trim1 rising together through kit buf_1
  drivers, a few tens of picoseconds apart, left code 000 at the core instead of 010 at tt in a
  scratch deck, and a later trim0 rise gave 001 instead of 011. d_cosim drops a change that
  arrives within the model's delay after another. With the delay at 10 ps, or the pins moved 20 ns
  apart, the code followed. The macro netlist and the README say how a deck avoids it; the trim
  bench drives the core directly and is not affected.

Model and sequencer
-------------------

Figures in this section are from the model bench at tt (`signoff sim signoff/fukat.toml model
--corner tt`, extracted core) and from `make trim-yield`, both on 2026-12-25.

* **Latch offset and delay from a bare resistor.** The first latch bench drove the latch through
  the preamp's output resistance alone (490 kOhm). The strobe's kickback then moved the inputs
  freely, which gave a latch offset of 1.61 mV (0.67 mV at the input) and delays 2.5 times those
  of the core (model 10.2 ns against 3.8 ns at 2 mV). The preamp bench now also reads the
  output capacitance from the admittance at outp at 10 MHz, and the latch bench puts it on each
  input. The offset error fell from 0.78 to 0.16 mV and the delay error to 5.8%.
* **Reference-on current 29% low in the model.** The bleed line's replica, level shift and
  followers run on vdda from nbias, so they draw 231 nA as soon as the reference runs, not with
  en_pre. The model carries them as their own current on en_ref, and every state now agrees
  within 0.1%.
* **Decisions unknown at ss_cold on the fourth edge.** The trim settling time was counted to the
  strobe edge's 50% crossing, 0.5 ns after the ideal edge, so at ss_cold (3.40 us, exactly four
  periods less 0.6 us) the model refused the decision on the fourth edge that the transistors
  take correctly. It is now counted to the sample just before the edge. Note that the preamp
  needs all four edges at ss_cold, where the output is still outside 0.5 mV at the input on the
  third edge.
* **Reference start with the preamp off.** The wake bench, where en_pre follows the reference by
  6 us, sees one tail copy reach 98% of its final current 2.34 us after en_ref at tt, against
  1.66 us in the bias bench, where the preamp is on from the start. The macro still sees both
  bias lines within 0.004 mV at the first decision after ready, so no row misses. We record it
  because the model's reference start-up parameter (2.84 us at tt, the last exit from the 2%
  band) comes from the wake bench.
* **Unit mismatch against the measured step spread.** The first block Monte Carlo run took each
  unit current over the nominal one, which gave a common error of 5.9% sigma, against the 4.0%
  that `make step-spread` measures for the step itself. A reference current that moves the
  replica moves the pair's tail too, and with it the transconductance that refers the step to
  the input. Each sample's currents are now taken over its own transconductance, which gives
  3.8%.
* **Preamp output common mode through a trim change (model bench's wake bench, CI run of
  2026-12-25, tt).** We read the blocks' waveforms through the wake, a code change from 4 to 3 and
  a cal change. After the code change both preamp outputs rise together from 0.89 V to 1.71 V,
  0.8 us after the change, while the bleeds carry the extra current of the dipping bleed line.
  They are still at 1.36 V on the second edge after the change and back at 0.89 V by the third.
  The difference, referred to the input, reads 6.97 mV on the second edge against 3.57 mV
  settled, and it is within 0.02 mV from the third edge on. en_pre gives the same rise to 1.72 V.
  The cal change moves the common mode by under 60 mV. Only decisions before the fourth edge
  see the high common mode, where the latch's PMOS pair is slow, so the N = 4 wait covers it. The
  preamp supply current is 145 nA low on the second edge and within about 25 nA of settled from
  the fourth, read just before each edge.
* **Two slips in the first model bench.** The preamp bench's deck was written with its arguments
  swapped, and the tail copy's current was read with the source's sign, so the start-up time
  looked for a negative current. Both stopped the bench with an error, and no figure was printed.
* **Icarus traps.** `$isunknown` on a concatenation returned 1 for known bits, so the model
  tests the reduction XOR against x instead. `$countones` of a function's result counted wrongly,
  so the reset test copies the flags to a variable first.
* **Flow.** The stock power grid needs a core wider than 28.8 um, so the die is 40 by 40 um.
  The tie cell needs padding at every legalising step (npc.2). The worst slack is hold at both
  Liberty corners. The flow's own LVS step does not run as installed, so the sequencer's layout
  is not compared with its netlist.

Autotrim
--------

Figures in this section are from the autotrim bench in run A (the whole sign-off run of
2026-12-25, 20 samples at each corner, extracted core) unless a note says otherwise.

* **Offset bisection after the search read the preamp's memory.** The first running-transient
  bisection changed the input 150 ns after each edge and read the next decision. After a step
  from ±80 mV the preamp recovers over about a microsecond, so code 3 of one sample read 0.04 mV
  against −3.55 mV from fresh operating points (a mock of the bench on the schematic). The bench
  now waits one spare period after any step larger than 30 mV and counts only the second
  decision. The same mock then gave −3.63 and 3.48 mV against ±3.55 mV, within the bisection's
  0.08 mV resolution, in 31 s a sample.
* **Gates kicked apart while isolated.** With isolate high the gates are joined, yet the first
  autotrim run (`signoff sim signoff/fukat.toml autotrim`, 20 samples a corner, on the preamp's
  first layout) read up to 9.0 mV between them at ss_cold. The largest difference falls on
  en_lat's edge, where the latch's first strobe kicks both gates and gaten, which hangs on the
  tie, moves further than gatep, which hangs on the pin. Each trial's code change moves the
  preamp's outputs by about 0.8 V in common mode and leaves up to 0.5 mV between the gates on the
  wait edges. The row autotrim_gate_residual now judges the gates at the 28 votes, and the bench
  prints the largest difference over every isolated edge beside it (gate_transient_mv). In run A
  the votes see at most 0.0005 mV at tt and ff_hot but 0.0785 mV at ss_cold (sample 12, first vote
  after the second trial's code change), where the difference decays through the tie from 0.24 mV
  a microsecond earlier. The row holds, but the node is still moving at that vote. A wider tie,
  or a fourth wait edge, would settle it and was not tried.
* **Bleed line kicked at the end of the search.** When the quarter steer and the isolation switch
  off together, on the falling edge after the last vote, pbleed jumps by about 24 mV at tt (that
  first run, sample 1) and is back within 0.024 mV at tt and 0.0745 mV at ss_cold by the first
  decision, four edges later. The row autotrim_lines_settled judges
  nbias and pbleed there at every corner.
* **Gates' common mode follows one pin.** The tie joins gaten to gatep, and gatep stays on inp, so
  the gates' common mode moves by half the wake pattern (±5 mV) while the search runs. The pair
  rejects it, and the votes see the residual above.
* **Model bench stopped on the merged sequencer.** The model's parameter list gained QUARTER_A
  with the search, while the model bench did not fit it yet, so the bench stopped with the
  parameter missing and printed no figure. The preamp bench now fits the quarter current from
  the outputs held at code 4 with quarter high and low, and the model bench compares the
  model's quarter step with the transistors' (row model_quarter).
* **Trial margin.** The search applies each trial on the falling edge, 3.5 us before the fourth
  rising edge, where its votes start. The retrim bench changes the code 50 ns before a rising
  edge, 3.05 us before the fourth, and holds the bias lines within 0.03 mV and the output within
  0.09 mV input-referred there at every corner (run A), so each trial has 0.45 us more than the
  worst phase that the bench checks.
* **Code pins before the search.** Until autotrim is sampled on edge 2 the code pins and the CAT
  follow the trim pins (code 3 in the bench). The preamp is still off and pbleed is held at vdda
  until en_pre on edge 3, so nothing reaches the offset. A code change that moves several bits
  passes through other levels for a few ns at the pins, and pbleed's kick grows with the number of
  stacks switched (0.98 V at tt for code 6 to 5). Both are gone before the votes.
* **Supply through the search.** Averaged over the search, the analog supply draws 2.40 uA at tt,
  2.17 uA at ss_cold and 3.10 uA at ff_hot, against 2.37, 2.13 and 3.06 uA after ready (run A,
  one sample a corner, time-weighted), so the quarter steer and the isolation cost nothing
  measurable.
* **Unit check on model_quarter.** The first whole run with the quarter row (run A) failed it: the
  tool read 0.006 mV against a 0.25 mV bar as a possible unit slip. The model bench now names the
  figure as printed, and CI's run gives the same 0.006 mV as met.
* **Crossings with every bench on samples.** The start-up change gave `make crossings` a
  `--samples 20`, which also ran the decide bench on 20 mismatch samples at every crossing, and
  one crossing took over 18 minutes. The flag is gone, because the start-up rows bring their own
  20 samples, and the five crossings now run side by side in about 8 minutes.
* **CI time near its 30 minutes.** `.ci/run` on a clean clone took 21 min 49 s on 264220f, then
  on this machine 28 min 53 s on 9f1470a, 28 min 2 s on 96ee40e and 29 min 27 s on 3f47012
  (all 2026-12-25). The spec check took 1367 to 1472 s of it and the faults 267 to 293 s, most of
  that in cat_weights_swapped's model bench. The run folders show the benches dispatched in the
  order of their rows, the locked rows first. The autotrim bench's 60 runs of about 70 s each
  start after the bias bench's 95 runs, at about 890 s, and end at about 1400 s. Listing the
  autotrim [[bench]] entry first among the benches (96ee40e, 3f47012) did not change that order,
  so it went back beside its rows. The runs' spans add up to roughly 11,000 core-seconds for the
  spec check, so on 8 cores it is close to bound by work and not by order (an estimate from the
  folders' times, not a measured CPU total). A shorter autotrim transient or fewer trim-bench
  decisions would give margin; neither was tried.
* **Power while searching.** The sequencer's flops and clock gates drew 1.54 uW at 1 MHz while the
  search ran and 0.24 uW after ready (flow estimate with the logic bench's activity, run A). With
  the rewritten search logic they drew 0.399 uW over edges 2 to 48 of an autotrim wake and
  0.037 uW after ready (`signoff sim signoff/fukat.toml flow --corner tt`, branch search-logic,
  2026-12-25). The run of the earlier logic through the same power read gives the same 1.54 and
  0.24 uW. With the timeline gated stage by stage, plain port buffers and the counter's hold cut
  below, they draw 0.346 uW and 0.021 uW (flow bench at tt, branch search-logic at a2f8bff,
  2026-12-25, from a copy of the configuration that lists the macro's cells for the flow bench, as
  its power deck needs). The three steps gave 0.359, 0.357 and 0.346 uW in the search. The
  project row search_total_power now adds the analog supply over the same edges.
* **Search logic clocked per event.** The search now holds no latch clock gate and no clock tree.
  Every clock is the strobe through one NOR or OR gate, and each enable changes only while the
  strobe is high. The position in a slot is a five-bit Johnson count in which every bit has its
  own gate, so one flop is clocked on each edge. The vote counter ripples, so only its first stage
  sees each vote, and the level register is clocked once a slot. In the search window the largest
  instances are the counter's first stage (33 nW), the position bits (14 to 18 nW each) and the
  counter's second stage (16 nW), all in the a2f8bff run. dout stays out of every gate's enable,
  because the logic bench spoils it 700 ns after each rising edge, in the low half that a NOR gate
  passes.
* **Timeline gated per stage.** The timeline's nine flops shared the timeline's clock, which
  passes six edges of the search window (edges 3 to 7 and 48), so each flop saw six clock edges
  for at most one change, about 48 nW in all. Each stage now has an OR gate of its own behind the
  timeline's gate, reading the stage and the one below, and passes only the edge on which its
  stage rises. The stages and their gates draw about 14 nW in the window. The logic bench checks
  every stage's pulses after every rising edge: one pulse from its own edge on (edge 1 for
  sync_first up to edge 7 for the last bias-wait stage, 8 or 48 for ready) and none before.
* **Port buffers.** The stock flow buffers every port with a delay cell. The one on dout, which
  toggles on every edge after ready, drew 29 of the 37 nW after ready. The smallest plain buffer
  (buf_1) draws 12 nW there, and the search window loses about 2 nW.
* **Hold cut on the counter's upper stages.** The level reads the counter's upper stages, whose
  clocks are declared at the strobe's falling edges without their latency, so the flow saw a hold
  race on the same falling edge and inserted a delay cell on each stage (12.7 nW in the window).
  The stages change only on the falling edges of positions 3 to 8 and in the clear of positions 1
  and 2, and the level is clocked on the falling edge of position 9, so no stage changes on an
  edge that the level takes. The SDC cuts the hold check from those clocks to the strobe and keeps
  the setup check. No gate-delay simulation of the counter was run.
* **Hold buffers from a ripple clock on the wrong edge.** The first ripple vote counter had its
  stages declared as clocks divided by two from the strobe. A divided clock puts its edges on the
  strobe's rising edges, but the stages toggle on its falling edges, so the counter's clear looked
  0.9 ns short of its removal time. The flow inserted 75 hold buffers, which drew 0.51 uW of the
  1.14 uW that the search then took. The stages' clocks now sit on the strobe's falling edges.
* **Generated clocks that stopped the flow.** With the position bits gated by their own outputs,
  OpenSTA's search for a generated clock's source latency ran for minutes without end after clock
  tree synthesis, because it follows register outputs and went round the position's gates. The
  ripple stages are now primary clocks on the stages' clock pins, with their edges on the strobe's
  falling edges. Their latency, under a nanosecond, is left out against the half period of margin
  on every path into or out of them.
* **Power read counting a gated clock at every edge.** OpenSTA gives a pin on a clock network the
  clock's own activity instead of the dump's on some pins and not others. The level gate, which
  pulses four times in a search, was counted at every edge, and with it the level's five flops
  (0.25 uW too much). The power read now declares the strobe as a virtual clock, so every pin takes
  its activity from the dump. It gives the earlier logic the same figures as before.
* **Port budgets need an upright clock.** With every register behind a NOR gate the SDC's port
  budgets stopped, because no register sees the strobe's rising edge without an inversion. The
  timeline is therefore clocked through an OR gate.
* **Flow with the search.** The sequencer now holds 23 flops and 17 clock gates, eight of them
  behind the timeline's gate, and the die grew from 40 by 40 to 60 by 60 um. No clock net gets a
  tree, because none drives more than eight pins. en pulls
  code and fine low through one gate each, untimed against the strobe, so those paths leave the
  output budget.

Power while searching
---------------------

The flow bench now runs one autotrim wake of the whole macro on transistors (tt, zero mismatch,
the leaves from signoff's netlist) with an ammeter in each leaf's supply pin, and averages vdda
and vddd over edges 2 to 48 after en, the same window as the logic's search estimate. The row
search_total_power adds the three.

* **Analog supply over the search (X2).** Before the cut the analog supply averaged 4.76 uW over
  the search window at tt. The block split (second attempt below) is: reference 1.44 uW, preamp
  vdda (bleeds, bleed line and clamp) 2.40 uW, preamp rail (diode loads) 0.48 uW, latch with the SR
  latch 0.24 uW, and the clamp takes 0.30 pC a level change above the settled current, five
  changes a search. The only current that no row needed was the bleed line's sink, which held two
  reference units to pull the line down after a code change. Each attempt below was judged by the
  same search run and the retrim bench at the three corners (extracted preamp and latch).

  1. One unit of sink. 4.45 uW, but offset_after_change read 0.627 mV at ss_cold against 0.5 mV.
     Repeated with three w=2.5 followers at the shift's current density, 4.448 uW and 0.639 mV.
  2. 4/3 of a unit (w=1, l=12) into four w=2.5 followers. 4.558 uW, retrim pbleed error 0.135,
     0.245 and 0.068 mV and output error 0.055, 0.175 and 0.029 mV input-referred at tt, ss_cold
     and ff_hot. This one is kept.
  3. 8/7 of a unit (l=14) into the same four followers. 4.510 uW, still above the budget, with
     offset_after_change at 0.129 mV at ss_cold.
  4. One unit into four followers. 4.486 uW, but the span bench's gain fell to 1.72 at tt (2.38
     before), because the followers then run at 50 nA against the shift's 70 nA, which lifts
     pbleed, weakens the bleeds and leaves the diode loads more current.
  5. 8/7 of a unit into three followers (76 nA each). 4.480 uW, but the preamp's gain rose to 3.03
     at tt (row preamp_gain, at most 3) and offset_after_change read 4.04 mV at ss_cold.

  The line settles through the followers' gm, which in weak inversion follows the sink current,
  while pbleed's level follows the followers' current density against the shift's. The diode
  loads carry the small difference between the tail and the bleeds, so the gain is steep in
  pbleed, and the sink and follower count cannot move apart. Less current needs the line to
  settle another way, for example a clamp that releases nearer the level, which was not tried.
  The analog figure stays at 4.55 uW over the search with the preamp and latch extracted, and
  4.61 uW with every leaf extracted (flow bench, tt, run A), against the 4.5 uW budget. With the
  logic at 0.346 uW the row search_total_power reads 5.01 uW and stays open.
* **Trim offsets on the running transient (X3).** We compared the trim bench's fresh-reset
  bisection with a bisection on the running transient after the search (one decision a period,
  a spare period after each step over 30 mV, as the autotrim bench does), on two samples at each
  corner (extracted preamp and latch). At tt the two differed by 0.156 mV and at ff_hot by 0.078 mV,
  but at ss_cold one sample read 0.039 mV at code 3 on the running transient against −1.445 mV
  fresh. A third method, the input held for five periods from a fresh operating point and the
  sixth decision read, gave −1.367 mV, and the bias lines on the running transient matched the
  operating point within 0.1 mV. The running bisection therefore read the decisions' history at
  that sample, the preamp's memory that the spare period was added for. With a spare period after
  every step the three methods agreed within 0.31 mV on both samples, on a later preamp (the
  fourth attempt above). The running method would also save little: a trim run at ss_cold took 75
  to 92 s, of which the 26 fresh decisions took 45 to 53 s, while the same decisions on the running
  transient with a spare period each would add about 60 us of transient, about 38 s at that corner
  at the search's own rate (an estimate). The
  trim bench keeps the fresh method. The autotrim bench reads its offset on the running macro,
  and the same history can move it at ss_cold. Its row has about 1 mV of margin
  (−1.99 to 1.76 mV on CI's draw), and this risk is written here, not measured on every sample.
* **Gates still moving at the first vote (held-out finding).** The autotrim bench on a second
  fixed-seed draw (seed 1, 20 samples at ss_cold, extracted preamp and latch) read 0.1273 mV
  between the isolated gates at the first vote after a trial's code change (sample 10019), against
  0.1 mV. The tie between gatep and gaten is now w=4 (it was w=1). The same draw then reads at most
  0.0475 mV at every vote, and at most 0.22 mV over every isolated edge (0.68 mV before). The tie is
  off after the search, and the isolate bench reads 0.0036 mV of residual at ss_cold and 0.021 nA
  of leakage at ff_hot with it. The bench printed the first vote's figure (gate_first_vote_mv)
  beside the row's until each trial took a single vote, which the row now reads.

Wake time in autotrim mode
--------------------------

The specification's wake row (10 us from en to ready and to the first correct decision) binds
autotrim mode as well. The search ran after the bias wait in four slots of three waiting edges and
seven votes, so ready rose on the 48th edge after en: 47.30 us, with the first correct decision at
48.30 us, at every corner (autotrim bench, two samples a corner, 2026-12-26).

* **Settling after a trial's level change.** A scratch deck of the core with the extracted leaves
  (zero mismatch, the enables on the sequencer's edges, zero input, isolation and quarter on)
  stepped the level as the search does, on falling strobe edges, through 4 to 2, 2 to 3, 3 to 1,
  1 to 0 with fine low, 4 to 6, 6 to 7, a fine change and the end of the search, and read the
  preamp output just before each rising edge, referred to the input. The worst distance from
  settled over these changes and the three corners was:

  ============================  ======  ======  ======  ======  ======  ======
  rising edge after the change    1       2       3       4       5       6
  ============================  ======  ======  ======  ======  ======  ======
  time after the change (us)     0.5     1.5     2.5     3.5     4.5     5.5
  worst, input-referred (mV)     28      137     133     33      1.4     0.13
  ============================  ======  ======  ======  ======  ======  ======

  Every change kicks pbleed: a code change by 80 to 555 mV, as the switched gates bring their
  charge from vdda, and a fine or quarter change by 57 to 71 mV through the steering drivers,
  which swing down to pbleed. The line returns through the followers with a time constant of
  about 0.67 us, read from the smooth decays between edges, and where the clamp overshoots,
  the bleeds outrun the tail and both outputs rise to about 1.6 V, then slew back on the diodes'
  tens of nA. The largest figures come from changes into codes 0 to 2, where the outp diode
  carries least; there the output sits far from balance at zero input while the gain still moves,
  so the figure overstates the threshold's own error. A single unit stack switched on an ideal
  gate line carried nothing for the first microsecond and came within 3% of its current after
  2.5 us, because its 48 um channel forms at its own 16 nA (scratch deck at tt). After en the
  preamp output lies 10 to 53 mV off on edge 5 and within 0.05 mV on edge 6.
* **Why 10 us is out of reach.** Sixteen levels need four decisions, and three of the four trials
  switch CAT stacks at their gates, as the specification's CAT asks, and the fourth moves the
  steered half unit. With the first vote on edge 6 and about three microseconds after each
  gate-switched change, ready cannot come before about edge 18 even with one vote a trial. The
  line's time constant follows the followers' current in weak inversion, so a fivefold faster line
  would take about 1.1 uA more, 2 uW at 1.8 V (an estimate), which the 5 uW budget does not hold,
  and the stacks' own channel transit would remain.
* **First attempt: a vote on the first edge after each change.** A scratch sequencer with the
  votes on edges 6 to 9 and ready on edge 9 met the time (ready 8.30 us, first correct decision
  9.30 us where the search was right), but the search ended on codes 1 to 7: offsets from −18.3
  to 21.1 mV (26 of 60 samples outside 3 mV), 30 samples with pattern bits wrong after ready,
  the isolated gates up to 0.52 mV apart and pbleed 6 to 71 mV off at the first decision
  (autotrim bench, 20 samples at each corner, 2026-12-26).
* **Second attempt: a vote on the fourth edge (kept).** One vote a trial on the fourth rising
  edge after its level change, the first on edge 6, so the votes fall on edges 6, 10, 14 and 18
  and ready on edge 21: 20.30 us, first correct decision 21.30 us. The held offsets span −1.99 to
  1.76 mV, the range that seven votes gave in the last whole run, the gates lie within 0.043 mV at
  the votes and the lines within 0.58 mV at the first decision (same bench and samples). The
  sequencer keeps this timing.
* **Third attempt: a vote on the third edge.** Votes on edges 6, 9, 12 and 15 and ready on edge 18
  (17.30 us, first correct decision 18.30 us) picked the same levels, but the isolated gates lay
  up to 0.176 mV apart at the votes at ss_cold (12 of 20 samples over autotrim_gate_residual's
  0.1 mV), still settling through the tie after the code change (same bench and samples).
* **One vote instead of seven.** The transistor benches are noise-free. With the input-referred
  noise estimate of 0.23 to 0.24 mV rms a single vote within about 0.7 mV of its trip point can go
  either way, against about 0.3 mV for seven votes. The model's study with that noise on every
  decision (make trim-yield, 2026-12-26) still puts all of its thousand samples a corner within
  3 mV, worst −2.84 mV at ff_hot, against −2.58 mV with seven votes in the study of 2026-12-25,
  which also drew its offsets from a wider spread.
* **Changes into the low codes.** A vote on the fourth edge after a change into code 0, 1 or 2 at
  ss_cold sees the largest figures of the table above. Such an error matters only where the level
  under test lies near the part's own trip point, which for a level at code 2 or below means an
  offset more than about 13 mV from zero at ss_cold, over five times the untrimmed spread of
  2.4 mV. No sample of the transistor run comes near it, and those decisions were not bisected.
* **Logic with one vote.** The vote counter, its ripple clocks and the SDC's hold cut are gone, and
  the position is a two-bit Johnson count: 17 flops and 13 clock gates. dout first fed the level's
  next-state gates directly, and as it toggles on every edge after ready the logic drew 0.063 uW
  there; it now passes through the vote window, and the logic draws 0.026 uW after ready and
  0.369 uW over edges 2 to 21 (flow bench at tt, 2026-12-26). That gate, a nand4 with dout on one
  input and its output held, drew a negative internal power in the kit's Liberty, which the flow's
  power read refused as a broken report; it now takes a negative internal part when the
  instance's total is positive.
* **Bench's driven votes spoiled after the case.** With one vote a trial the logic bench drives
  random values between the votes, and the block that spoils each driven value 700 ns after its
  edge still ran once after the votes case had stopped driving, so the bare sequencer read a 1 in
  the next case and 1,600 checks failed. The spoil now writes only while the bench still drives.
* **Model's first vote unknown.** The first trim-yield study on the new search ended every tt
  and ss_cold sample with code and fine unknown. The model counted the preamp's settling from the
  moment the reference had started, so at tt it found the preamp settled 4.6 us after en_ref
  (2.27 us for the reference and 2.35 us for the preamp, both fitted from the model bench's wake,
  where en_pre follows en_ref by 6 us) and at ss_cold also 4.6 us, while the first vote falls
  4.0 us after en_ref and the transistors' preamp output is within 0.05 mV there at every corner.
  The model now counts the preamp's settling from en_pre alongside the reference's start: 3.35 and
  3.55 us after en_ref at tt and ss_cold, which still leaves edge 5 (3.0 us, 27 and 53 mV off on
  transistors) unknown.
* **Power over the shorter search.** search_total_power averages the supplies from edge 2 to ready,
  now 19 us instead of 46. The domains' start-up charge, about 5 pC, which a manual wake pays as
  well, and the five level changes (0.30 pC each) weigh on fewer edges: the analog supply averages
  5.005 uW against 4.614 uW over edges 2 to 48, and the row reads 5.498 uW (flow bench at tt,
  2026-12-26).
* **Waveforms of the new wake.** In the autotrim run's ss_cold sample 8 the code follows the trim
  pins' code 3 until edge 2, then 4, 6, 5 and 4 with fine low for the last trial and high after
  it. The changes to 6 and to 5 lift pbleed by 166 and 306 mV, and the clamp pulls it 173 and
  194 mV below its level before the followers return it, within 5 mV by the second edge. The
  last trial's change (code0 off, fine low) and the end of the search (fine high, quarter and
  isolation off) lift it by 162 and 132 mV with no undershoot, and it decays over about three
  microseconds (5.8 and 2.6 mV on the third edge), which is why the bias lines lie 0.58 mV off at
  the first decision after ready at ss_cold, as they did with seven votes. While isolated the gates
  follow inp with the pattern; they part by 20 mV on en_pre's edge and by 2.5 mV on the last
  trial's change, and lie within 0.043 mV of each other at every vote of the run.

Every leaf drawn
----------------

The macro's configuration now simulates all six leaves from their layouts with extracted
capacitance, and the wire-load estimates of the undrawn leaves are gone. Against the README's
previous run A (preamp and latch extracted, the rest on schematics with wire estimates), the
whole signoff run of 2026-12-25 moved these rows, each for the cause given:

* The bleed line's sink cut (Power while searching) slows the line after a code change. At
  ss_cold bias_lines_after_trim rose from 0.030 to 0.26 mV, offset_after_change from 0.086 to
  0.16 mV and autotrim_lines_settled from 0.0745 to 0.56 mV, all against 1 mV or 0.5 mV. The
  same cut took the awake analog power from 4.61 to 4.39 uW, and with the new logic's idle power
  (0.021 uW, from 0.24) the macro after ready went from 4.79 to 4.41 uW.
* The drawn reference's wiring slows its start-up. bias_startup rose from 1.16 to 1.51 us at tt
  and from 1.52 to 1.71 us at ss_cold, and bias_startup_slow from 1.34 to 1.77 us (Reference).
  Power-down current rose from 0.78 to 0.97 nA at ff_hot with the extracted reference and
  headers.
* The extracted netlists number their devices differently, so every mismatch sample is a new
  draw. The trimmed offset now spans −2.85 to 4.26 mV (−4.18 to 3.79 mV before), the untrimmed
  sigma at code 4 is 2.37 mV (2.96 mV), and autotrim holds −1.99 to 1.76 mV. One draw takes the
  reference's current out of the bias bench's band (Reference).
* The wider isolation tie (H1) lowered the gates' residual at the votes from 0.0785 to
  0.049 mV at ss_cold, and raised the isolation's leakage into a pin from 0.0068 to 0.021 nA at
  ff_hot, against 1 nA.
* The largest step between codes at ff_hot rose from 8.28 to 8.36 mV against 8.5 mV, and the
  span at ss_cold fell from 23.5 to 23.2 mV. The virtual rails while off reach 3.3 mV (2.1 mV).

Every other row moved by less than 10% of its figure or less than a tenth of its limit.

* **CI time with four more configurations (X3).** The latch configuration alone takes 13 s, so
  its fourfold was little, but drawing every leaf made each simulation slower: the spec check of
  the macro took 1,997 s on the first whole run with every leaf extracted, against 1,367 to 1,472 s
  before, and `signoff run signoff/fukat.toml` 35 min 19 s. The extracted reference alone adds
  about 10% to an autotrim run. Four changes brought it back: the KLU solver (12 to 15% less time
  on the trim and autotrim benches, the same offsets), a 40 ns step ceiling between strobe edges
  in the autotrim bench (12% less, the gates within 0.0001 mV), the model bench's codes bisected
  in four processes (5 min 6 s to 2 min 1 s) and the configurations signed off side by side.
  Two tries did not hold: a 5 or 10 ns ceiling on the fresh-reset decisions, with or without a
  0.5 ns grid after the strobe, moved near-trip decisions by more than the span bench's 0.25 mV
  refinement window, and a 40 ns ceiling on the trim bench's search saved nothing. The noise
  deck keeps the sparse solver, because ngspice's noise analysis has no KLU path. `.ci/run` on a
  clean clone of 74c8bb5 with an empty HOME then took 25 min 5 s (spec check 1,294 s, faults
  194 s), and every configuration ran whole.
* **The flow stopped under make's own flags.** The first side-by-side check ran the
  configurations through `make -k -O -j`, and the flags reached the stock flow's make through the
  environment, so the flow stopped after the floorplan with "not remade because of errors" and
  search_total_power had no value (clean clone of 5618aaf). The configurations now start from a
  plain shell loop, each into its own log.
* **Two faults no longer reached the simulated circuit.** startup_gate and buffer_short_channel
  patched only the netlists, while the macro now simulates the drawn leaves, so neither row
  changed (run on 5618aaf). Both patches now change the layout script alike, built with `make
  layout`, and LVS of each patched leaf matches. With its start-up device held on, the reference
  settles at about 22 times UT·ln4/R, where the bias bench gives no start-up time, so
  startup_gate is caught on the active power (about 80 uW) instead of the start-up rows.
* **pbleed still settling at the first decision after ready.** On the autotrim waveforms at
  ss_cold (CI's run of 3fce57f, sample 1) pbleed returns from the last trial's kick and the
  quarter's release over about 3 us and is still moving by a fraction of a millivolt at edge 49,
  where the line was flat before the sink cut. The row autotrim_lines_settled reads exactly this
  (0.56 mV at worst against 1 mV). The whole macro's wake (rails in order, nbias and pbleed flat
  from about 6 us, supply current steady) and the retrim bench's trim changes show nothing else
  moving at the judged edges.

Crossings
---------

`make crossings` runs the bias, span, decide, macro and pd benches at five crossings of the
specification's ranges (drawn core extracted, other blocks schematic), with the start-up rows'
own 20 mismatch samples at each. The figures below are from its third run on 2026-12-25, after
the reference's start-up was mended; its fourth run, on the long-channel buffers and the
sequencer's simulation clear (Wake sequencer and benches), printed the same figures. Every crossing decided 200 of 200 alternating inputs, sliced
all 32 bits of the wake pattern with ready at 7.30 us and the first correct decision by 8.31 us,
and held the bias lines within 0.003 mV of settled at the first decision.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up
     - Start-up, 20 samples
     - Span down, up
     - Steps
     - Gain, code 4
     - Decision
     - Power-down
   * - ss, 1.62 V, 70 C
     - 1.24 us
     - 1.18 to 1.34 us
     - 28.7, 28.6 mV
     - 8.13 to 8.28 mV
     - 2.48
     - 4.99 ns
     - 0.37 nA
   * - ff, 1.62 V, 70 C
     - 0.95 us
     - 0.90 to 1.02 us
     - 28.4, 28.3 mV
     - 8.05 to 8.13 mV
     - 2.32
     - 3.01 ns
     - 0.59 nA
   * - ff, 1.98 V, 0 C
     - 1.14 us
     - 1.06 to 1.30 us
     - 23.8, 23.7 mV
     - 6.72 to 6.80 mV
     - 2.35
     - 2.49 ns
     - 0.42 nA
   * - ss, 1.62 V, 0 C, resistors low
     - 1.35 us
     - 1.27 to 1.51 us
     - 23.0, 23.0 mV
     - 6.56 to 6.64 mV
     - 3.16
     - 5.60 ns
     - 0.29 nA
   * - ff, 1.98 V, 70 C, resistors high
     - 1.29 us
     - 1.20 to 1.47 us
     - 29.7, 29.5 mV
     - 8.44 to 8.52 mV
     - 1.99
     - 2.51 ns
     - 0.78 nA

* The reference now starts within 1.52 us at every crossing, also on the 20 mismatch samples, and
  within 1.52 us at both ends of the supply and temperature ranges. The second run had missed
  2 us at 1.62 V and 70 C (3.05 us at ss, 2.46 us at ff) and on some samples at every crossing
  (up to 3.18 us). The cause and the fix are under Reference.
* The largest step reaches 8.52 mV at ff with resistors high, 0.02 mV above 8.5 mV and within one
  step of the coarse bisection (78 uV). The second run gave 8.44 mV there, and the cause of the
  difference was not traced.
* The preamp gain falls to 1.99 at ff with resistors high and rises to 3.16 at ss with resistors
  low, outside the planned 2 to 3. The degeneration resistor sets the pair's transconductance,
  while the diode's share of the current does not follow it. Decisions stay correct and within
  5.6 ns at both.
* These misses stay listed (pending item crossings).

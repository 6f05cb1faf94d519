Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
specification and the plan alone, and later by a second reading of the plan. Each finding that
held is listed below with the test or run that covers it. R1 to R12 and S1 to S2 were met or
missed on the first whole circuit as the README of that time gave; B1 to B4 come from the review of
that circuit, and V1 to V5 from the review of the revised plan. Their figures are in the README's
results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Met
   * - R1
     - A CAT on a device that carries the signal gives an offset logarithmic in code, so the span
       rows and the trimmed offset cannot both hold.
     - high
     - Trim a current. The CAT is a pfet bleed source beside each diode load, referred to the
       input through the degenerated pair.
     - span bench (all eight codes, local steps), trim bench, identification table
     - yes (trim at all three corners)
   * - R2
     - A model that reads the per-code offsets back matches by construction, and a ±40 mV
       bisection returned a clipped figure.
     - high
     - The offset bisection spans ±80 mV in eleven decisions, decides both ends first and gives
       no figure unless they differ. The model uses the CAT's binary weights as designed.
     - tests/test_offset.py; model row (model_offset) and fault cat_weights_swapped
     - yes
   * - R3
     - A start-up that never turns off still settles to its own final value, so the start-up row
       passes.
     - high
     - start_us is printed only when the settled current lies within 20% of UT·ln4/R at that
       corner, with current_na beside it.
     - bias bench; fault startup_gate, which the active power row catches since the reference is
       drawn, because the start-up rows then give no time
     - yes (rows met at every corner except one mismatch draw, fault caught)
   * - R4
     - dout is low until the latch is enabled, so a pattern opening with a 0 passes with no
       decision made.
     - medium
     - The pattern opens with a 1, and the first correct decision is the first rise of dout
       within 20 ns of a strobe edge with every later bit correct.
     - macro bench; tests/test_decisions.py (a dout that never rises gives no figure)
     - yes (tt)
   * - R5
     - The span budget leaves out systematic and extraction offset.
     - medium
     - Span target 22 mV at ss_cold.
     - span rows
     - yes, 22.6 mV at ss_cold on the schematic
   * - R6
     - Small calibration devices make the code 3 to 4 step mismatch eat the residual margin.
     - medium
     - Steps are long-channel stacks, 3 sigma of that step at most 0.9 mV.
     - make step-spread (100 samples); span bench's local steps
     - no since the faster start-up: 0.97 mV at 3 sigma over the whole chain at tt (make step-spread,
       2026-12-25), 0.88 mV before it; pending item step-spread
   * - R7
     - With the bulks on vssa the reference gives about 150 nA, not 200 nA.
     - medium
     - R of about 180 kOhm, currents from UT·ln4/R.
     - bias bench (current_na)
     - yes (210 nA at tt)
   * - R8
     - Code 4 sits half a step above the nominal, so the worse polarity of ±10 mV gets only about
       5 mV.
     - medium
     - Delay reported on the worse polarity.
     - decide bench (valid_rise_ns, valid_fall_ns, valid_ns)
     - yes (tt)
   * - R9
     - A switch pfet with its well on a virtual rail forward-biases during wake.
     - medium
     - Every well on vdda. Every net that leaves a domain is held from vdda while it is off.
     - tests/test_sources.py; macro bench prints each rail's highest voltage while its enable is
       low (project rows rail_ref_off, rail_pre_off, rail_lat_off)
     - yes (tt, below 3 mV)
   * - R10
     - A preamp gain of 4 is out of reach with the degenerated pair.
     - high
     - Gain 2 to 3 from bleeds carrying most of the branch current, the latch pair sized for
       offset, and the bleed sized to outrank the latch pair in the identification.
     - identification table; decide bench; span bench (gain)
     - yes at tt (gain 2.4)
   * - R11
     - Trimming one bleed alone makes the gain depend on the code.
     - high
     - The partner bleed is the same CAT on the inverted code.
     - span bench (gain at codes 0, 4 and 7; local steps)
     - yes at tt (2.37, 2.38, 2.37)
   * - R12
     - No residual margin left at ff_hot.
     - medium
     - Dither b = 3.9 mV × T/300 K at first; it is retired for the cal pin (S2).
     - trim bench; tests/test_offset.py
     - yes with the dither (−3.71 to 4.26 mV at ff_hot); with cal, tt only so far (V1)
   * - S1
     - A few millivolts of mirror mismatch between the tail and the bleeds starves the diode
       loads, and no row sees it.
     - medium
     - Tail and bleeds are long-channel mirrors (nfet l=16, pfet l=8). The trim bench also takes
       a 0, a 1 and a 0 at ±10 mV on every mismatch sample at the picked code.
     - project rows trim_sample_decisions and trim_sample_delay; preamp block run of the diode
       current (3 sigma 24% at tt, 100 samples)
     - yes (all three corners)
   * - S2
     - The search needs +b between inp and inn, which the macro's user cannot apply, so the trim
       row passes only with a bench-made input.
     - medium
     - The cal pin lowers the offset by half a step during the search, so the search runs at zero
       input.
     - span bench (half_step_mv, h_over_half_step); trim bench
     - see V2
   * - B1
     - The bias is not settled at ready: the first cut drew 0.64 to 0.73 uA against 1.78 uA during
       the first decisions, with pbias 89 mV above and nbias 97 mV below their settled values.
     - high
     - The bleed gates moved to their own line (pbleed) inside the preamp, held by followers and a
       clamp; pbias carries only the loop; en_pre on edge 3 and ready on edge 8.
     - macro bench rows bias_lines_at_ready, bias_lines_settled and offset_at_ready at every corner
     - see the results table
   * - B2
     - The pending row trim-corners was listed as a fault of the sign-off tool, but a row with
       samples runs at its own corners once it names them.
     - low
     - The locked trimmed-offset rows name tt, ss_cold and ff_hot; the row and the make target
       are gone.
     - trim bench, 20 samples at each corner in the whole run
     - yes
   * - B3
     - Kickback into the TIA is claimed but not measured.
     - medium
     - The decide bench reads the differential disturbance at inp and inn behind the 5 kOhm
       around every strobe edge, with the input's own steps moved to the middle of the low phase.
     - project row kickback (at most 1 mV) at every corner
     - see the results table
   * - B4
     - An ngspice output file was committed at the root.
     - low
     - Removed and ignored.
     - .gitignore
     - yes
   * - V1
     - A trim or cal change upsets the bias line for microseconds, and a bench that decides from
       a fresh operating point cannot see it.
     - high
     - The trim bench runs the search on the running circuit at the strobe rate, waiting four
       strobe periods after each change. The line is driven outside the reference's loop, and a
       clamp removes the charge that a change pushes onto it.
     - project rows bias_lines_after_trim and offset_after_change (retrim deck, changes at the
       worst phase, fourth edge); trim bench
     - see the results table
   * - V2
     - Half a unit of bleed added on one side for the search changes the gain.
     - medium
     - cal steers half of an always-on unit between the sides through matched cascodes, so the
       total bleed and the gain stay the same.
     - span bench (gain_code4 with cal low and high, h_over_half_step)
     - see the results table
   * - V3
     - A step that follows the reference's spread leaves no residual margin at ff_hot.
     - medium
     - Cascodes in the reference hold both core devices at the same drain voltage, so its
       current no longer follows the supply (design notes, Reference, attempt 6). The step then
       moves by 1.25 from ss_cold to ff_hot, the temperature's share.
     - span bench (step_max_mv, step_min_mv); make step-spread; make crossings
     - yes
   * - V4
     - Decision noise is left out of the residual.
     - medium
     - Each bit is the majority of seven decisions, and the trim bench adds seeded input noise of
       0.42 mV rms, one value per decision.
     - trim bench; tests/test_search.py
     - see the results table
   * - V5
     - The model cannot see the CAT weights.
     - medium
     - The model builds each code from the designed weights times the unit current measured on
       bit 0, and the yield study draws a common and a per-stack error of the units and an error
       of the cal half unit from a block Monte Carlo run.
     - model row (model_offset), fault cat_weights_swapped, make trim-yield
     - yes

The bias line plan (bleed gates on a line of their own, driven outside the reference's loop) was
reviewed the same way, by hand calculation. The findings that held are below, with how the
circuit answers them and the runs of the bias line revision that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Met
   * - P1
     - A pfet diode of unit stacks drives the line with a time constant of 0.5 to 1 us, so code
       4 to 3 needs 2.8 to 4.3 us to come within 1 mV.
     - high
     - No diode on the line. A replica step device sets the level and three nfet followers in
       weak inversion hold the line; a clamp pulls large upward steps down.
     - retrim deck at every corner (retrim.error_mv on the fourth edge after each change)
     - see the results table
   * - P2
     - The line cannot be within 1 mV of its level at the first decision on edge 7.
     - high
     - en_pre moves to edge 3, ready to edge 8 and the first decision to edge 9, 8.3 us after
       en in the macro bench.
     - macro bench at every corner (macro.bias_error_mv, macro.offset_at_ready_mv)
     - see the results table
   * - P3
     - A clamp set at half a device current trips 40 to 67 mV above the level.
     - medium
     - The trip is set by a two-device sense stack against a reference of three short nbias copies
       in series (0.15 of a unit), well above the line's level at every corner.
     - retrim bench; operating-point sweep of the trip at each corner (design notes)
     - yes
   * - P4
     - The clamp's comparator node floats in power-down, and the pull-down fights the hold.
     - high
     - A pfet on en_pre holds the comparator node at vdda, the pull-down is an nbias copy, and
       the line's sinks are switched off while en_pre is low.
     - pd bench at ff_hot
     - yes (0.70 nA)
   * - P5
     - Bleed sources on vdda with their pull-offs on vdd_pre turn every deselected stack fully on.
     - medium
     - The pull-offs and the switch inverters are on vdda.
     - pd bench; macro bench rail rows
     - yes

The autotrim mode and the reference's start-up over the whole range were planned together and
reviewed by one reader with no part in the plan, by hand calculation from the specification, the
plan and the design as built. The five findings that held are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Met
   * - W1
     - A settled offset by fresh-reset bisection restarts the whole macro from zero for each of
       its thirteen decisions, which takes the autotrim bench to about 19 min on 8 cores and CI
       past 30 min.
     - high
     - The autotrim bench bisects the held offset on the same running transient after ready,
       one decision a period, judges eight pattern bits after ready, and the vote_inverted fault
       names the logic bench only.
     - autotrim bench; tests/test_autotrim.py; CI's time in the closing note of the issue
     - see the results table
   * - W2
     - The residual window was mirrored. The gaps alternate between h and s − h, and q lowers
       the offset, so the residual lies in [q − g, q), up to −3.7 mV at ff_hot with the gap error
       and the voted noise.
     - medium
     - h is trimmed to s/2 so both gaps are equal, and the quarter steer lowers the offset by
       about s/4 while the search runs. The transistor rows are judged noise-free within ±3 mV
       and the model's study prints the share within 3 mV with the voted noise.
     - autotrim rows at every corner; span bench (h and q against s/2 and s/4); model_quarter
       row; make trim-yield in autotrim mode
     - see the results table
   * - W3
     - The start-up's stated cause does not fit the crossings. At ff, 70 C and low resistors it
       takes 1.27 us at 1.98 V and 2.46 us at 1.62 V while the core's current moves by 0.3%, and
       on mismatch 15 of 20 samples miss 2 us at ss_cold itself.
     - medium
     - A supply sweep of the bias deck shows the start-up kick, precharged to vdda, as the
       element that depends on it. Its pull still follows vdda, but two nbias units, shorter
       pbias pfets and a second kick device make the start-up insensitive to where it leaves
       nbias (Design notes, Reference).
     - bias_startup_range (both supply and temperature ends at every corner);
       bias_startup_mismatch at every corner and bias_startup_slow at ss, 1.62 V, 70 C,
       20 samples each; make crossings with 20 samples at each crossing
     - see the results table
   * - W4
     - Twenty more flops for the search on a free-running strobe take the macro to about
       5.5 uW at tt after ready, in manual mode too.
     - medium
     - The search's flops run through the kit's clock-gate cell only while the search runs, and
       the sequencer's clock stops once ready is high.
     - macro_total_power row; make flow printing the logic's power while searching and idle;
       logic bench
     - see the results table
   * - W5
     - A short across the pins also removes the input noise that the benches stand in at the
       TIA source, so the votes on transistors are noise-free.
     - medium
     - The autotrim bench says that it is noise-free, and the voted noise is carried by the
       model's thousand-sample study, which runs the macro's own search.
     - autotrim bench notes; make trim-yield in autotrim mode
     - see the results table

The search-time power and the drawing of every leaf were planned together and reviewed by one
reader with no part in the plan, from the design as built, by hand and without simulation. Five
findings held. A held-out run of the autotrim bench at the same review gave a sixth, listed as H1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Met
   * - X1
     - Switching the reference's second nbias unit off once the start-up is over moves the tail's
       final current by about 1.5% at one sigma after the 2 us that the start-up rows allow, and
       the bias bench has no sequencer to drive such a switch.
     - high
     - Both units stay on. The analog cut went into the bleed line's sink, which no start-up
       transient contains.
     - bias_startup, bias_startup_range, bias_startup_mismatch and bias_startup_slow, on the drawn
       reference
     - yes
   * - X2
     - The planned logic levers left about 0.7 uW, and macro_total_power took the analog supply
       after a manual wake on schematics, so it missed the clamp at each trial, the buffers and
       the extracted leaves.
     - high
     - The flow bench runs one autotrim wake on transistors through signoff's netlist and adds
       vdda and vddd over edges 2 to 48 to the logic's estimate over the same edges. Every
       sequencer clock is the strobe through one gate, with no clock tree. The flow prints each
       window's largest instances and the supply of each leaf.
     - row search_total_power; the flow bench's notes
     - no, 5.01 uW against 5 uW at tt (pending)
   * - X3
     - CI was close to 30 minutes with no room for four more configurations.
     - high
     - The macro's simulations use the KLU solver (12 to 15% less time), the autotrim bench
       steps at most 40 ns between strobe edges (12% less), the model bench bisects its codes in
       four processes (5 min 6 s to 2 min 1 s at tt) and the configurations are signed off side by
       side. The trim bench keeps its fresh-reset offsets, because a running bisection read one
       ss_cold sample 1.48 mV off and would have saved little (Design notes, Power while
       searching). The autotrim transient already ended at the bisection's last decision.
     - the clean-clone time of `.ci/run`
     - yes, 25 min 5 s on a clean clone (Design notes, Every leaf drawn)
   * - X4
     - The area budgets counted one header and one buffer, and their sum did not fit the macro's
       target.
     - medium
     - Budgets per cell with the instance counts. The macro's target is set from the floorplan
       sum when it is assembled, after the preamp is compacted.
     - each leaf's own configuration (area figure and its budget)
     - yes for the leaves; the macro is not assembled
   * - X5
     - Splitting the reference resistor changes its value, and LVS passes a one-device
       schematic against the drawn segments.
     - medium
     - The schematic and the bias bench's replica carry the eight drawn segments with a total
       length that keeps the value in the models that the benches load, and the dummies sit on
       one net.
     - fukat_bias configuration (LVS, start-up on the extracted reference); bias and span rows on
       the drawn reference
     - yes
   * - H1
     - On a second fixed-seed draw one ss_cold sample read 0.128 mV between the isolated gates at
       the first vote after a trial's code change, against 0.1 mV.
     - medium
     - The tie between the gates is w=4 instead of w=1. With one vote a trial, the row reads
       each trial's first vote.
     - autotrim_gate_residual at every corner; the same draw rerun (Design notes, Power while
       searching)
     - yes
   * - H2
     - The documents let en rise with the supplies, claimed N = 4 after any trim change and hid
       d_cosim dropping close pin changes.
     - medium
     - The pin tables, datasheet and netlist state each limit.
     - documents only
     - yes
   * - H3
     - Autotrim: ready 47.3 us after en, against 10 us.
     - high
     - One vote per trial, on the fourth edge: 20.3 us. Gate-switched CAT changes settle in about
       3 us, so 10 us is out of reach.
     - wake rows in autotrim mode
     - no (pending)

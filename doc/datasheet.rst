fukat datasheet
===============

fukat is a power-gated clocked comparator for SKY130 at 1.8 V. It slices the differential output
of a TIA on each rising edge of a 1 MHz strobe while an optical link sleeps, draws about 4.6 uW
from its analog supply while awake and under 1 nA while powered down, and trims its input offset
to within 5 mV with a three-bit configurable analogue transistor (CAT).

The signal path is a degenerated NMOS preamplifier, a StrongARM latch with a PMOS input pair and
a NOR SR latch with an output buffer. A cascoded beta-multiplier reference biases the preamp.
Each analog domain (reference, preamp, latch) has its own header switch, and a wake sequencer on
the digital supply turns the domains on in order on the strobe and then asserts ready. The CAT is
a pair of bleed current sources beside the preamp's diode loads, so one code step is a fixed
current and the offset moves linearly with the code.

.. image:: fukat_preamp_layout.png
   :width: 45%
.. image:: fukat_bias_layout.png
   :width: 45%

.. image:: fukat_latch_layout.png
   :width: 22%
.. image:: fukat_header_layout.png
   :width: 22%
.. image:: fukat_srlatch_layout.png
   :width: 22%
.. image:: fukat_buffer_layout.png
   :width: 22%

Every leaf is drawn and simulated from its layout: the preamp with its CAT, the quarter steer and
the input isolation (170.9 by 130.1 um, 22,221 um2), the reference (2,337 um2), the StrongARM
latch (213 um2), the header (73.3 um2, three in the macro), the SR latch (69.3 um2) and the
buffer (14.3 um2, fourteen in the macro). The leaves are not yet placed and wired into one macro
layout, and the sequencer is a 60 by 60 um block from the stock flow.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - analog blocks, 1.62 to 1.98 V
   * - vddd, vssd
     - supply
     - wake sequencer and enable buffers, same voltage as vdda
   * - inp, inn
     - input
     - TIA output, 0.9 V common mode, source impedance up to 5 kOhm
   * - strobe
     - input
     - 1 MHz decision clock, decides on the rising edge; may be stopped in power-down
   * - en
     - input
     - wake request, asynchronous; low powers every domain down and clears the sequencer; must be held low until vdda and vddd are within range, because the sequencer has no power-on reset and the reference starts when en_ref rises
   * - trim0, trim1, trim2
     - input
     - CAT code, trim2 the most significant bit; a higher code raises the offset
   * - cal
     - input
     - search aid, low in normal use; high moves half a CAT unit of bleed from the outn side to the outp side, which lowers the offset by half a step
   * - dout
     - output
     - 1 when inp minus inn exceeds the offset; valid within 20 ns of the strobe's rising edge; low while the latch domain is off
   * - ready
     - output
     - decisions are valid from the next rising strobe edge
   * - autotrim
     - input
     - 1 selects the on-chip search at each wake; sampled on the second rising strobe edge after en rises and ignored until en falls; not synchronised, so it must be steady from en's rise to that edge
   * - code0, code1, code2
     - output
     - CAT code in force, code2 the most significant bit: the search's result with autotrim high, the trim pins otherwise; low in power-down
   * - fine
     - output
     - half-step bit in force: the search's fourth bit with autotrim high, cal otherwise; 1 lowers the offset by half a step; low in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - vdda, vddd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Strobe frequency
     -
     - 1 MHz
     -
   * - Input common mode
     -
     - 0.9 V
     -
   * - Source impedance at inp and inn
     -
     -
     - 5 kOhm

Wake
----

While en is low every domain is off, dout is low and the sequencer is cleared. en must be held low
until vdda and vddd are within range, because the sequencer has no power-on reset and the reference
starts when en_ref rises. en is synchronised by two flops on the strobe. After en rises, the
sequencer asserts en_ref on the second rising strobe edge, en_pre on the third, en_lat on the
fourth and ready on the eighth, so the first valid decision is taken on the ninth edge. The four
edges between en_lat and ready let the bleed stacks form their channels. Dropping en clears every
output at once, and the sequence restarts from the next rise of en. A stopped strobe holds the
sequence where it is.

.. image:: datasheet_wake.png
   :width: 80%

The curve is the whole macro waking from zero at tt in the macro bench of the whole sign-off run,
with the sequencer in Icarus through d_cosim and a 10 mV wake pattern at the pins. Averaged over
a strobe period, the analog supply current is about 2.7 uA while the pattern toggles dout. The
bleed line (pbleed) is held at vdda until en_pre, and its clamp pulls it below its level for
about 0.5 us before the followers hold it. At the first decision after ready, nbias and the bleed line lie
within 0.002 mV of their settled values at every corner.

Trim procedure
--------------

The code is found while the TIA is quiet (zero differential input at the pins):

#. Set cal high and trim to code 4.
#. For each bit from trim2 down to trim0, set that bit, wait for the fourth rising strobe edge
   after the change, and take seven decisions. Keep the bit when most of them are 1.
#. Set cal low with the code found. Decisions are valid again from the fourth rising strobe edge.

Because cal lowers the offset by half a step during the search, the search rounds to the nearest
code instead of truncating. The seven votes keep the input-referred noise (0.23 to 0.24 mV rms estimated)
from flipping a bit. After a change of one code, a change of cal or a step of this procedure,
decisions are valid from the fourth rising strobe edge (N = 4). A larger change can take longer:
after a change from 7 to 0 at ss_cold the fourth edge is not yet settled. A search takes 30
strobe periods.

.. image:: datasheet_offset.png
   :width: 60%

Autotrim
--------

With autotrim high the sequencer trims the offset itself at each wake, and the trim and cal pins
are ignored. The code c and the fine bit f give sixteen levels, ``O(c, f) = O(4, 0) + (c - 4) s -
f h`` with h = s/2, numbered ``L = 2c + 1 - f`` from the lowest. While the search runs, the
preamp's gates are cut from the pins and joined, so the TIA may already drive the wake pattern,
and a quarter-unit steer lowers the offset by q = s/4, so the search ends on the level nearest
to zero rather than the highest one below it. The search starts at L = 8 (code 4, f = 1) and
decides the four bits of L from the top. A trial sets the bit under test on a falling strobe
edge, and the decision on the fourth rising edge after it is the trial's single vote. dout is
sampled on the falling edge after that decision, and the bit is kept when it is 1.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Rising strobe edge after en
     - Event
   * - 1, 2
     - en synchronised; en_ref rises and autotrim is sampled on edge 2
   * - 3, 4
     - en_pre and en_lat rise; the isolation and the quarter steer are on from edge 2
   * - 6
     - vote on bit 3 of L (code2), from the starting level
   * - 10, 14, 18
     - votes on bits 2, 1 and 0 of L (code1, code0, then the complement of f); each trial is
       applied on the falling edge after the previous vote
   * - after 18
     - on the falling edge, the last bit is set and the quarter steer and the isolation turn off
   * - 21
     - ready rises, 20 to 21 us after en at 1 MHz, as en rises within the period; both clocks stop
   * - 22
     - first valid decision

Autotrim mode misses the specification's 10 us wake. With en 0.3 us before a strobe edge, ready
comes 20.3 us after en and the first correct decision 21.3 us after it, against 7.3 and 8.3 us
in manual mode. Three of the four trials switch CAT stacks at their gates, and a decision reads
the new level only about 3 us after such a change, so the search cannot finish within 10 us.

en falling at any time clears the search and every output. A stopped strobe freezes the search,
which goes on with the next edges. In manual mode (autotrim low) the sequence and the trim pins
behave as described above, and ready rises on edge 8.

Noise-free on transistors the held offset lies within ±3 mV, and the search is immune to the
10 mV wake pattern at the pins. With the input-referred noise a vote can flip near a level, so
the model's study below gives the share of samples within 3 mV.

Power in each mode
------------------

Awake after ready the macro draws 4.41 uW at tt in either mode. Averaged from en_ref's edge to
ready in an autotrim wake (edges 2 to 21) it draws 5.50 uW, which misses the specification's 5 uW
(an open row, listed in the README). The wake costs more than listening because the domains start
up, the sequencer's search logic is clocked and each trial's level change kicks the bleed line.
The domains' start-up charge, about 5 pC, comes with a manual wake as well, and over the 19
periods of the search it adds about 0.5 uW.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Mode, 1 MHz strobe, tt
     - Analog supply
     - Digital supply (buffers)
     - Logic (flow estimate)
     - Total
   * - Autotrim, while searching (edges 2 to 21)
     - 5.01 uW
     - 0.124 uW
     - 0.369 uW
     - 5.50 uW
   * - Awake after ready, either mode
     - 4.39 uW
     - 0.0001 uW
     - 0.026 uW
     - 4.41 uW
   * - Powered down (en low, strobe stopped), ff_hot
     - 0.97 nA
     - 0.12 nA
     - not simulated
     -

The search row comes from one autotrim wake of the whole macro on transistors, every leaf
extracted, zero mismatch, and the row after ready from the power deck after a manual wake. Both
are estimates, because the logic's figure is the flow's power read with the activity of a
gate-level wake (run A).

Electrical characteristics
--------------------------

Figures are at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The source
column says whether a figure comes from the extracted leaves (every leaf drawn, the wiring between
them not yet), the schematic or the model. Runs:

* **A**: the whole `signoff run signoff/fukat.toml` of 2026-12-26 on this commit's netlists, the
  run that `.ci/run` makes on a clean clone. It ends SIGNOFF OPEN on the four open rows in the
  README.
* **B**: `signoff run` on the six leaf configurations of 2026-12-25, whose leaves have not changed
  since.
* **D**: `make step-spread`, 100 mismatch samples at tt.
* **Y**: `make trim-yield` of 2026-12-26 (results in `doc/trim_yield.toml`).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 12 9 15

   * - Characteristic
     - Min
     - Typ
     - Max
     - Condition
     - Run
     - Source
   * - Offset after the host's trim, 20 mismatch samples a corner
     - -2.85 mV
     -
     - 4.26 mV
     - every corner
     - A
     - extracted
   * - Offset after autotrim, 20 mismatch samples a corner
     - -1.99 mV
     -
     - 1.76 mV
     - every corner, noise-free
     - A
     - extracted
   * - Untrimmed offset at code 4, sigma
     - 2.37 mV
     - 2.37 mV
     - 2.39 mV
     - 20 samples
     - A
     - extracted
   * - Offset step between codes
     - 6.64 mV
     - 7.3 mV
     - 8.36 mV
     - no mismatch
     - A
     - extracted
   * - CAT span, code 0 and code 7
     - 23.2 mV
     - 25.7 mV
     - 29.3 mV
     - no mismatch
     - A
     - extracted
   * - Half step from cal or fine, against half the mean step
     - 0.997
     - 0.998
     - 1.001
     - code 4
     - A
     - extracted
   * - Quarter step during the search, against a quarter of the mean step
     - 0.994
     - 0.994
     - 0.998
     - code 4
     - A
     - extracted
   * - Code 3 to 4 step spread, 3 sigma
     -
     - 0.97 mV
     -
     - tt
     - D
     - schematic
   * - Preamp gain, codes 0, 4 and 7
     - 2.35
     - 2.39
     - 2.48
     -
     - A
     - extracted
   * - Decision time at 10 mV through 5 kOhm
     - 2.38 ns
     - 3.50 ns
     - 5.57 ns
     - code 4
     - A
     - extracted
   * - Kickback at inp and inn behind 5 kOhm
     -
     - 0.12 mV
     - 0.14 mV
     -
     - A
     - extracted
   * - Input-referred noise (estimate from .noise)
     - 0.23 mV
     - 0.23 mV
     - 0.24 mV
     - rms
     - A
     - extracted
   * - Difference between the isolated gates at the search's votes
     -
     - 0.0001 mV
     - 0.042 mV
     - 10 mV pattern at the pins
     - A
     - extracted
   * - Leakage into inp or inn, isolation off
     -
     -
     - 0.021 nA
     - ff_hot
     - A
     - extracted
   * - en to ready, manual mode
     -
     - 7.30 us
     -
     - en 0.3 us before an edge
     - A
     - extracted
   * - en to first correct decision, manual mode
     -
     - 8.30 us
     - 8.31 us
     -
     - A
     - extracted
   * - en to ready, autotrim (the specification's 10 us is missed)
     -
     - 20.30 us
     -
     - en 0.3 us before an edge
     - A
     - extracted
   * - en to first correct decision, autotrim (the specification's 10 us is missed)
     -
     - 21.30 us
     -
     - en 0.3 us before an edge
     - A
     - extracted
   * - Reference start-up to 2%
     - 1.36 us
     - 1.51 us
     - 1.71 us
     - preamp on
     - A
     - extracted
   * - Reference start-up to 2%, whole range and 20 mismatch samples a corner
     - 1.25 us
     -
     - 1.85 us
     - 1.62 to 1.98 V, 0 to 70 C; one draw settles outside the current band and has no time
     - A
     - extracted
   * - Analog supply power, awake
     -
     - 4.39 uW
     -
     - 1 MHz, tt
     - A
     - extracted
   * - Macro power after ready, estimate
     -
     - 4.41 uW
     -
     - 1 MHz, tt, analog, the buffers' digital supply and the flow's logic power
     - A
     - extracted and flow
   * - Macro power while the search runs, estimate
     -
     - 5.50 uW
     -
     - edges 2 to 21 of a wake, 1 MHz, tt
     - A
     - extracted and flow
   * - Analog supply current, powered down
     -
     -
     - 0.97 nA
     - ff_hot
     - A
     - extracted
   * - Digital supply current, powered down
     -
     -
     - 0.12 nA
     - ff_hot, enable and level buffers; the sequencer's cells are not simulated
     - A
     - extracted
   * - Samples within 5 mV after the host's trim
     - 100%
     - 100%
     - 100%
     - 1000 samples a corner, voted noise
     - Y
     - model
   * - Samples within 3 mV after the host's trim
     - 62.4%
     - 78.1%
     - 88.0%
     - 1000 samples a corner, voted noise
     - Y
     - model
   * - Samples within 3 mV after autotrim
     - 100%
     - 100%
     - 100%
     - 1000 samples a corner, noise on each single vote
     - Y
     - model
   * - Worst offset after autotrim
     - -2.84 mV
     - -2.31 mV
     -
     - 1000 samples a corner, noise on each single vote
     - Y
     - model

.. image:: datasheet_trim_yield.png
   :width: 95%

Decision delay
--------------

.. image:: datasheet_delay.png
   :width: 60%

The delay falls with the logarithm of the overdrive, because the latch regenerates from the
preamp's output difference. At 10 mV it is under 6 ns at every corner against the 20 ns window.

Model
-----

`rtl/fukat_model.sv` is a real-number SystemVerilog model of the macro with the macro's pins
(inp and inn as real voltages, the analog supply current as a real output), built around the
real wake sequencer and run in Icarus. It reads:

* ``offset = V_pair + V_latch / A + (I_unit (2 w(code) - 7) - 2 fine I_half - 2 quarter I_quarter) / g_m``,
  where w(code) is the number of unit stacks that the code in force switches onto the outn side
  with the designed binary weights 1, 2 and 4, fine is the half-step bit in force (cal in manual
  mode) and quarter is high while the search runs;
* ``delay = t_fixed + tau ln(V_swing / (A abs(v_in - offset)))``, with ``V_swing = vdd/2``;
* supply current ``I_leak``, plus ``I_ref + I_line`` while en_ref is high, ``I_pre`` while en_pre
  is high and ``I_idle + Q_latch f_strobe`` while en_lat is high;
* a decision taken before the reference has started, before the preamp has settled after
  en_pre (counted from en_pre, alongside the reference's start), or within t_trim of a trim or
  cal change drives dout unknown.

The model bench fits every parameter from block benches at the same corner, on the same
netlists as the transistors: the preamp with its outputs held (unit step current, cal half
current, quarter current, pair transconductance) or free (gain, output capacitance), the latch and SR latch driven
through the preamp's output impedance (offset, tau, fixed delay), and the blocks on their own
supplies through a wake (currents, start-up and settling times). It then compares the model with
the extracted leaves. Figures of run A at tt:

.. list-table::
   :header-rows: 1

   * - Comparison
     - Model against transistors
     - Limit
   * - Offset at each of the eight codes
     - 0.078 mV worst difference
     - 1 mV
   * - Quarter step at code 4
     - 0.01 mV difference
     - 0.25 mV
   * - Delay at 2, 10 and 50 mV overdrive
     - 6.6% worst difference
     - 20%
   * - Current with the reference, the preamp and all domains on
     - 0.14% worst difference
     - 10%
   * - Current with every domain off
     - 0.0005 nA difference
     - 5 nA

Parameters fitted by the model bench in run Y, extracted core:

.. list-table::
   :header-rows: 1

   * - Parameter
     - ss_cold
     - tt
     - ff_hot
   * - unit step current (nA)
     - 14.8
     - 17.9
     - 22.8
   * - cal half current (nA)
     - 7.39
     - 8.95
     - 11.4
   * - quarter current (nA)
     - 3.7
     - 4.48
     - 5.7
   * - pair transconductance (uS)
     - 4.45
     - 4.89
     - 5.45
   * - preamp gain
     - 2.38
     - 2.41
     - 2.5
   * - latch offset at its inputs (mV)
     - 0.0537
     - 0.083
     - 0.083
   * - regeneration time constant (ns)
     - 0.523
     - 0.313
     - 0.18
   * - fixed delay (ns)
     - 3.11
     - 2.07
     - 1.53
   * - reference current (nA)
     - 647
     - 777
     - 1.02e+03
   * - bleed line current (nA)
     - 193
     - 235
     - 301
   * - preamp current (nA)
     - 1.04e+03
     - 1.26e+03
     - 1.64e+03
   * - latch charge a strobe period (fC)
     - 84.8
     - 136
     - 154
   * - reference start to 2%, preamp off (us)
     - 2.06
     - 2.27
     - 1.41
   * - preamp settling after en_pre (us)
     - 2.55
     - 2.34
     - 2.31
   * - settling after a trim or cal change (us)
     - 3.4
     - 2.4
     - 2.4

The model's weights are the designed ones times one measured unit, so a CAT whose stacks are
wired with the wrong weights shows as a model error (14.7 mV with the two- and four-unit stacks
exchanged, caught in run A).

`make trim-yield` fits the model at each corner, draws a thousand fixed-seed samples with the
untrimmed offset spread of run A, a common and a per-stack error of the CAT units and an error of
the cal half unit and of the quarter steer from a 50-sample block Monte Carlo run, and the noise
estimate of run A. It runs twice at each corner, once with the host's voted search through the
trim and cal pins and once with autotrim high, where the model's own sequencer runs the four-step
search. The noise is drawn afresh for every decision in both.

Sequencer implementation
------------------------

The sequencer goes through the kit's stock OpenROAD flow on sky130hd in `make flow`, timed at the
slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. In run A
it routes with 0 violations, and its worst slack is 0.59 ns at the slow corner and 0.15 ns at the
fast corner. Its self-checking bench around the model and its reset test pass in Icarus (0
failures, 0 unknown outputs after reset). The sequencer holds 17 flops and 13 clock gates on a 60
by 60 um die, with no clock tree. Every clock is the strobe through one OR or NOR gate, and each
stage of the timeline has a second gate of its own, which passes only the edge on which that
stage rises. The flow's power estimate, with the activity of a gate-level autotrim wake at 1 MHz,
is 0.369 uW over edges 2 to 21 and 0.026 uW after ready, when every gated clock is stopped (run
A).

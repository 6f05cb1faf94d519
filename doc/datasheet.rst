fukat datasheet
===============

fukat is a power-gated clocked comparator for SKY130 at 1.8 V. It slices the differential output
of a TIA on each rising edge of a 1 MHz strobe while an optical link sleeps, draws about 4.2 uW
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
.. image:: fukat_latch_layout.png
   :width: 45%

The preamp with its CAT (135.8 by 119.8 um) and the StrongARM latch are drawn. The reference,
headers, SR latch and sequencer are not.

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
     - wake request, asynchronous; low powers every domain down and clears the sequencer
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

While en is low every domain is off, dout is low and the sequencer is cleared. en is
synchronised by two flops on the strobe. After en rises, the sequencer asserts en_ref on the
second rising strobe edge, en_pre on the third, en_lat on the fourth and ready on the eighth, so
the first valid decision is taken on the ninth edge. The four edges between en_lat and ready let
the bleed stacks form their channels. Dropping en clears every output at once, and the sequence
restarts from the next rise of en. A stopped strobe holds the sequence where it is.

.. image:: datasheet_wake.png
   :width: 80%

The curve is the whole macro waking from zero at tt in the macro bench of the whole sign-off run,
with the sequencer in Icarus through d_cosim and a 10 mV wake pattern at the pins. Averaged over
a strobe period, the analog supply current is 2.4 to 2.5 uA while the pattern toggles dout. The
bleed line (pbleed) is held at vdda until en_pre, and its clamp pulls it below its level for
about 0.5 us before the followers hold it. At the first decision after ready, nbias and the bleed line lie
within 0.004 mV of their settled values at every corner.

Trim procedure
--------------

The code is found while the TIA is quiet (zero differential input at the pins):

#. Set cal high and trim to code 4.
#. For each bit from trim2 down to trim0, set that bit, wait for the fourth rising strobe edge
   after the change, and take seven decisions. Keep the bit when most of them are 1.
#. Set cal low with the code found. Decisions are valid again from the fourth rising strobe edge.

Because cal lowers the offset by half a step during the search, the search rounds to the nearest
code instead of truncating. The seven votes keep the input-referred noise (0.25 mV rms estimated)
from flipping a bit. After any later change of trim or cal, decisions are valid from the fourth
rising strobe edge (N = 4). A search takes 30 strobe periods.

.. image:: datasheet_offset.png
   :width: 60%

Electrical characteristics
--------------------------

Figures are at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The source
column says whether a figure comes from the extracted core (preamp and latch drawn, the other
blocks schematic), the schematic or the model. Runs:

* **A**: the whole `signoff run signoff/fukat.toml` of 2026-12-25 on this commit's netlists.
* **B**: `signoff run` on `signoff/fukat_preamp.toml` and `signoff/fukat_latch.toml`, same day.
* **D**: `make step-spread`, 100 mismatch samples at tt.
* **Y**: `make trim-yield` of 2026-12-25 (results in `doc/trim_yield.toml`).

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
   * - Offset after trim, 20 mismatch samples a corner
     - -3.87 mV
     -
     - 3.79 mV
     - every corner
     - A
     - schematic
   * - Untrimmed offset at code 4, sigma
     - 2.73 mV
     - 2.77 mV
     - 2.77 mV
     - 20 samples
     - A
     - schematic
   * - Offset step between codes
     - 6.56 mV
     - 7.27 mV
     - 8.28 mV
     - no mismatch
     - A
     - extracted
   * - CAT span, code 0 and code 7
     - 23.1 mV
     - 25.4 mV
     - 29.0 mV
     - no mismatch
     - A
     - extracted
   * - Half step from cal, against half the mean step
     - 0.97
     - 0.97
     - 0.97
     - code 4
     - A
     - extracted
   * - Code 3 to 4 step spread, 3 sigma
     -
     - 0.88 mV
     -
     - tt
     - D
     - schematic
   * - Preamp gain, codes 0, 4 and 7
     - 2.35
     - 2.38
     - 2.47
     -
     - A
     - extracted
   * - Decision time at 10 mV through 5 kOhm
     - 2.45 ns
     - 3.60 ns
     - 5.68 ns
     - code 4
     - A
     - extracted
   * - Kickback at inp and inn behind 5 kOhm
     -
     - 0.15 mV
     - 0.19 mV
     -
     - A
     - extracted
   * - Input-referred noise (estimate from .noise)
     - 0.23 mV
     - 0.25 mV
     - 0.25 mV
     - rms
     - A
     - extracted
   * - en to ready
     -
     - 7.30 us
     -
     - en 0.3 us before an edge
     - A
     - extracted
   * - en to first correct decision
     -
     - 8.30 us
     - 8.31 us
     -
     - A
     - extracted
   * - Reference start-up to 2%
     - 1.27 us
     - 1.66 us
     - 1.94 us
     - preamp on
     - A
     - schematic
   * - Analog supply power, awake
     -
     - 4.20 uW
     -
     - 1 MHz, tt
     - A
     - extracted
   * - Analog supply current, powered down
     -
     -
     - 0.70 nA
     - ff_hot
     - A
     - extracted
   * - Trimmed samples within 5 mV
     - 100%
     - 100%
     - 100%
     - 1000 samples a corner
     - Y
     - model
   * - Trimmed samples within 3 mV
     - 65.3%
     - 79.7%
     - 90.3%
     - 1000 samples a corner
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

* ``offset = V_pair + V_latch / A + (I_unit (2 w(code) - 7) - 2 cal I_half) / g_m``, where
  w(code) is the number of unit stacks that the code switches onto the outn side with the
  designed binary weights 1, 2 and 4;
* ``delay = t_fixed + tau ln(V_swing / (A abs(v_in - offset)))``, with ``V_swing = vdd/2``;
* supply current ``I_leak``, plus ``I_ref + I_line`` while en_ref is high, ``I_pre`` while en_pre
  is high and ``I_idle + Q_latch f_strobe`` while en_lat is high;
* a decision taken before the reference has started, before the preamp has settled after
  en_pre, or within t_trim of a trim or cal change drives dout unknown.

The model bench fits every parameter from block benches at the same corner, on the same
netlists as the transistors: the preamp with its outputs held (unit step current, cal half
current, pair transconductance) or free (gain, output capacitance), the latch and SR latch driven
through the preamp's output impedance (offset, tau, fixed delay), and the blocks on their own
supplies through a wake (currents, start-up and settling times). It then compares the model with
the extracted core. Figures of run A at tt:

.. list-table::
   :header-rows: 1

   * - Comparison
     - Model against transistors
     - Limit
   * - Offset at each of the eight codes
     - 0.16 mV worst difference
     - 1 mV
   * - Delay at 2, 10 and 50 mV overdrive
     - 5.8% worst difference
     - 20%
   * - Current with the reference, the preamp and all domains on
     - 0.10% worst difference
     - 10%
   * - Current with every domain off
     - 0.0001 nA difference
     - 5 nA

Parameters fitted by the model bench in run Y, extracted core:

.. list-table::
   :header-rows: 1

   * - Parameter
     - ss_cold
     - tt
     - ff_hot
   * - unit step current (nA)
     - 14.6
     - 17.6
     - 22.3
   * - cal half current (nA)
     - 7.28
     - 8.78
     - 11.1
   * - pair transconductance (uS)
     - 4.43
     - 4.86
     - 5.41
   * - preamp gain
     - 2.37
     - 2.4
     - 2.48
   * - latch offset at its inputs (mV)
     - 0.0635
     - 0.083
     - 0.0635
   * - regeneration time constant (ns)
     - 0.571
     - 0.343
     - 0.2
   * - fixed delay (ns)
     - 2.99
     - 2.02
     - 1.49
   * - reference current (nA)
     - 471
     - 563
     - 741
   * - bleed line current (nA)
     - 191
     - 231
     - 294
   * - preamp current (nA)
     - 1.14e+03
     - 1.37e+03
     - 1.77e+03
   * - latch charge a strobe period (fC)
     - 103
     - 130
     - 159
   * - reference start to 2%, preamp off (us)
     - 2.56
     - 2.84
     - 2.29
   * - preamp settling after en_pre (us)
     - 2.8
     - 2.56
     - 2.38
   * - settling after a trim or cal change (us)
     - 3.4
     - 2.4
     - 2.4

The model's weights are the designed ones times one measured unit, so a CAT whose stacks are
wired with the wrong weights shows as a model error (14.6 mV with the two- and four-unit stacks
exchanged, caught in run A).

`make trim-yield` fits the model at each corner, draws a thousand fixed-seed samples with the
untrimmed offset spread of run A, a common and a per-stack error of the CAT units and an error of
the cal half unit from a 50-sample block Monte Carlo run, and the noise estimate of run A, and
runs the same voted search through the model's pins.

Sequencer implementation
------------------------

The sequencer goes through the kit's stock OpenROAD flow on sky130hd in `make flow`, timed at the
slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. In run A
it routes with 0 violations, and its worst slack is 0.60 ns at the slow corner
and 0.14 ns at the fast corner (hold in both). Its self-checking bench around the model and
its reset test pass in Icarus (0 failures, 0 unknown outputs after reset).

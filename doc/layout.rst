Core layout
===========

The drawn core is the StrongARM latch and the preamp with its CAT. Both leaves are drawn
by one klayout.db script, ``layout/fukat_core.py``, because the kit's KLayout PCell library has no
Python modules on our machines. The script places devices and wires directly on the SKY130 GDS
layers, through a few helpers for this core only:

* a row of fingers on one diffusion, with the strips between the gates contacted on li,
* a gate contact at the end of one finger, and a poly bar with a row of contacts that joins the
  fingers of one device,
* via stacks from li up to met3, and tap strips.

Wiring follows one convention everywhere: li inside a device, met1 vertical, met2 horizontal
tracks and met3 for the long verticals. The n-tap ring is on li only, so met1 crosses it freely.

``make layout`` writes ``build/layout/fukat_latch.gds``, ``build/layout/fukat_preamp.gds`` and a
picture of each, which is committed with the script that made it.

.. image:: fukat_latch_layout.png

StrongARM latch
---------------

The cell is 11.09 um wide and 19.24 um tall (213 um2). From the bottom up it holds:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Devices and arrangement
   * - vssa rail
     - p-tap under a met1 rail, with the reset li bar of the nfet row above it
   * - nfet row
     - drainp, vssa, outp, vssa, outn, vssa and drainn strips: the reset devices outside, the
       cross-coupled nfets in the middle around a shared vssa strip, mirrored about the centre
   * - clock gate
     - the strobe and en_lat NAND at the right, drawn like a standard cell with its two gates
       crossing the well edge
   * - output tracks
     - outp and outn on met2, where the cross-coupled gates meet their outputs
   * - pfet cross pair
     - two mirrored islands, drainp, outn gate, outp and outn, outp gate, drainn
   * - input pair
     - two rows of eight 3 um fingers with a dummy at each end, AABBBBAA over BBAAAABB (A is XINP,
       B is XINN), so both devices share one centroid in x and y
   * - tail switch
     - two 1 um fingers with the tail strip on the centre line
   * - vdda rail
     - top of the n-tap ring, under a met1 rail

Every pfet sits in one n-well, tied to vdda by the ring. All nine ports are labelled on metal in
the top cell: vdda and vssa on their met1 rails, vdd_lat on met2, en_lat and strobe on met1 at
the NAND's gate contacts, inp and inn on their met3 columns, outp and outn on their met2 tracks.

Matching
--------

A and B fingers that are neighbours share a tail strip, so each row starts and ends on tail, and
the dummies have gate, source and drain on tail. LVS drops them as shorted devices. The drains
never touch a dummy.

The extraction was used to balance the wiring of the two halves. The following measures were
each taken after an extraction showed an asymmetry:

* The A and B gates of each row are joined by a poly bar on either side of that row, so the four
  bars read inp, inn, inp, inn from the top. With three bars, inp had two and inn one.
* The upper row's dummy contacts sit beside an inp bar and the lower row's beside an inn bar.
* Each row has four met2 tracks, tail outside and the two drains inside, with the drains swapped
  between the rows.
* The tail column on the centre line runs past the bottom bar, so it crosses two bars of each
  input.
* reset runs up the centre line in met3, from a stack under the nfet row to the tail switch. On a
  side column it ran beside the drainn column and coupled 0.27 fF into drainn against 0.01 fF
  into drainp.
* The drain columns lie over the ring on both sides.

Checks
------

``signoff run signoff/fukat_latch.toml`` ends with SIGNOFF PASS. It finds zero DRC errors with
the kit's KLayout deck (one thread) and with Magic's full rules, matches 15 devices and 9 ports in
LVS after parallel fingers are merged and the shorted dummies dropped, and extracts 60.9 fF of
wiring capacitance. ``signoff extract signoff/fukat_latch.toml fukat_latch`` repeats the match
alone in about 2 s.

The wiring capacitance of the main nodes, summed over all the coupling capacitors that Magic
extracts, is:

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring capacitance (fF)
     - Largest parts (fF)
   * - inp, inn
     - 5.94, 5.93
     - inp to inn 1.20, to vdda 1.52 and 1.54, to tail 1.34 and 1.32
   * - outp, outn
     - 2.22, 2.16
     - outp to outn 1.09
   * - drainp, drainn
     - 9.54, 9.64
     - to tail 5.21 and 5.22, drainp to drainn 1.42
   * - tail
     - 16.7
     - to the drains 10.4, to vdda 2.53
   * - reset
     - 6.7
     - to vssa 2.96, to vdda 0.94, to each input 0.55

The input and output figures are above the estimates in the schematic's wire loads (3 fF on each
input, 2 fF on each output). Most of the drain capacitance is the coupling between neighbouring
tail and drain strips in the pair, which the finger arrangement sets.

Decision time
-------------

The latch bench drives the latch alone from a source that stands for the preamp's diode load
(0.9 V below the supply, 300 kOhm and 150 fF on each input), with 10 mV alternating in sign,
a 1 MHz strobe with 1 ns edges through 200 Ohm, vdd_lat from a real header and the real SR latch
as the load. It prints the corner it ran (supply, temperature and the saturation current of a
plain nfet and pfet) and the decision time of the worse polarity, only when both decisions and
the SR latch's output are right.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (ns)
     - Extracted (ns)
     - Limit (ns)
   * - tt
     - 2.96
     - 3.54
     - 12
   * - ss_cold
     - 7.25
     - 8.36
     - 12
   * - ff_hot
     - 1.42
     - 1.79
     - 12

Extraction slows the decision by 15 to 26%, mostly through the drain capacitance. The 12 ns
limit is the regeneration share of the 20 ns decision budget at ss_cold.

For the preamp
--------------

* Poly contacts must stay 0.235 um from p diffusion (licon.9 with psdm.5a in Magic's rules), so
  the script keeps every gate contact 0.26 um from its diffusion.
* npc shapes closer than 0.27 um must be merged. The script collects them and closes the gaps at
  the end.
* A met1 stub between a via pad and a contact pad of other widths leaves notches that Magic reads
  as spacing errors: stubs are drawn as wide as their pads.
* Contact rows are placed from a start snapped to the 5 nm grid and an exact pitch, since
  snapping each cut on its own gives 0.165 um cuts.
* Dummy gates tied to a supply are kept by LVS as extra devices. A dummy is dropped only with gate,
  source and drain on one net.
* Parallel met3 couples far: the reset column, 2.4 um from the drainn column over 8 um, gave
  0.27 fF. Long wires belong on the centre line or in mirrored pairs.
* Met3 over the n-well couples to vdda and over the substrate to vssa, so a column near the well
  edge on one side only unbalances the halves.

==============================
BRASA DAC unit array layout
==============================

1. Design
=========

The array holds one side's 512 active units of cap_mim_m3_1, drawn
1.75 x 1.75 um, in 16 rows of 32 inside a ring of 100 dummy units whose
plates are both on VSS (18 x 34 sites). ``scripts/make_cdac_array.py``
assigns the units and writes both the schematic and the plan that the
layout script reads, so the two views share one assignment. Every
capacitor of two units or more takes point-symmetric pairs about the
centre, and B1A, B1B, B0 and a dummy on TOP fill the central 2 x 2 block.

The unit cell is the kit's cap_mim_m3_1 as Magic's generator draws it.
The generator brings the bottom plate out on metal3 and metal4 1.66 um
beside the capacitor. ``layout/brasa_cdac_array.tcl`` mirrors every odd
column, so the columns stand in pairs: bottom-plate side to bottom-plate
side 6.0 um apart, with a VSS line between the two metal4 strips, and
plain side to plain side 3.3 um apart across the pairs, where other metal3
must keep 1.34 um from a capacitor (capm.11). No bottom plate then faces
another column's top plate. Rows are 3.5 um apart, with the two ring rows
4 um further out (section 2). The cell is 169.6 x 76.3 um (12,942 um2).

.. image:: brasa_cdac_array.png
   :width: 100%

The picture is made from the built GDS by ``make layout-image``.

2. Wiring
=========

The top plates of each column are joined by a metal4 strap, 1.18 um wide
all along, as wide as a via4 landing. Magic refuses via4 on a capacitor
contact, so each strap reaches metal5 through via4 in the gap beyond the
last active row, and metal5 crosses the dummy ring to the bar that carries
TOP. The strap runs on past the first row by the same length, so both end
rows see the same metal4. The ring rows stand 4 um further from the active
rows than the row pitch, because the fringe of the via4 and metal5 reached
the last active row's plates and tracks (design note 3.6).

Each bottom plate drops through via2 to a metal2 stub and through via1 to
its net's metal1 track under the row. A row has ten tracks at a pitch of
0.35 um, and the tracks run out to metal2 trunks beside the array, with
the A nets and B0 on the left and the B nets and VSS on the right. The
smallest capacitors take the middle tracks, which lie under the row's
plates.

Shields on VSS keep the wiring that differs from net to net away from
TOP, so that every bottom plate sees the same top-plate metal:

- a metal2 strip under the two straps of each pair of plain sides,
  5.5 um wide, covers the tracks where they pass beneath the straps; a
  metal2 bar below the array joins the strips to the VSS trunk;
- metal4 plates fill each gap between rows on the bottom-plate sides,
  beside the straps, over the tracks and stubs, joined by the VSS line
  of each pair.

Each dummy's top-plate metal4 is joined to its own bottom-plate contact,
and the ring's metal4 runs all the way round. One ring unit meets the VSS
trunk, and one substrate tap under that trunk ties the substrate to VSS.

3. Ports
========

Every port is labelled in the top cell. The ports are listed in the
following table, in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - TOP
     - metal5
     - bar above the array
   * - B8A, B7A ... B1A, B0
     - metal2
     - foot of the left trunks
   * - B8B, B7B ... B1B
     - metal2
     - foot of the right trunks
   * - VSS
     - metal2
     - foot of the innermost right trunk

4. Extraction
=============

Extraction is capacitance only. Magic adds about 0.60 fF from each bottom
plate to TOP, nearly all of it the top-plate metal4 counted against the
metal3 plate beneath the capacitor. With the paired columns and the
shields it lies between 0.596 and 0.609 fF a unit on every net (0.64 to
0.71 fF on the first layout), so it scales the weights and hardly bends
them; the dac bench's weight errors are in section 5. TOP sees 0.17 pF to
VSS in the extraction, against 0.07 pF on the first layout. The unit
is drawn at 1.75 um rather than the 1.85 um first planned, so that the
extracted unit stays near 8 fF at typical and under 10 fF at ss_cold.

5. Results
==========

The sign-off figures of the array alone are shown in the following table.
They come from ``signoff run signoff/brasa_array.toml`` on 2026-12-25, on
the extracted layout. That run ended SIGNOFF PASS, with the planted fault
(one unit's via on the neighbouring track) caught by LVS.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - DRC, KLayout deck and Magic
     - no error
     - 0
     -
     -
   * - LVS against the schematic
     - match
     - match
     -
     -
   * - Unit capacitor, B0 to TOP
     - at most 10 fF
     - 7.82 fF
     - 9.47 fF
     - 6.39 fF

The converter's DAC bench with the extracted array is compared with the
schematic of the first plan (units of 1.85 um with estimated wire loads) in
the following table. The first column comes from ``signoff sim
signoff/brasa.toml dac`` and ``sampling`` runs on 2026-12-25 on this
layout, the second from the same runs on the tree before the layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted layout
     - Schematic, first plan
   * - Unit capacitor (dac.unit_ff)
     - tt
     - 7.82 fF
     - 8.00 fF
   * -
     - ss_cold
     - 9.47 fF
     - 9.79 fF
   * -
     - ff_hot
     - 6.39 fF
     - 6.46 fF
   * - Top-plate capacitance (dac.array_pf)
     - tt
     - 4.18 pF
     - 4.17 pF
   * -
     - ss_cold
     - 5.02 pF
     - 5.08 pF
   * -
     - ff_hot
     - 3.45 pF
     - 3.38 pF
   * - Worst weight error (dac.weight_error_lsb), limit 0.02 LSB
     - tt
     - 0.0109 LSB
     - not measured
   * -
     - ss_cold
     - 0.0092 LSB
     - not measured
   * -
     - ff_hot
     - 0.0127 LSB
     - not measured
   * - Settling of the 128-unit half (dac.settle_ns)
     - tt
     - 39.8 ns
     - 24.2 ns
   * -
     - ss_cold
     - 72.4 ns
     - 47.1 ns
   * -
     - ff_hot
     - 28.4 ns
     - 16.0 ns
   * - Full-scale step error (sampling.error_lsb)
     - ss_cold
     - 0.156 LSB
     - 0.148 LSB

The settling time grows with the extracted bottom-plate wiring and the
shields, which add capacitance from each bottom plate to VSS and to the
other bottom plates. It stays well inside the 300 ns that the DAC has in
each cycle.

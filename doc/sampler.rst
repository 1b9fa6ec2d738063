=====================================
grainhold Differential Track-and-Hold
=====================================

gh_th_diff is the product cell. Each side has an nfet_01v8 switch from its
input to a 1 pF MiM hold capacitor, and a half-size dummy switch on the hold
node that the dummy phase turns on after the switch has opened. The switches
and dummies are the interdigitated row of gh_swpair, which sits inside the p+
guard ring gh_ringp. The hold capacitors are the common-centroid array
gh_mimpair, and gh_clkdrv turns the 1 ns edges of phi and phid into the slow
edges of the gate nets. The block contains only these four primitive
instances and the wires between them. Its schematic is cells/gh_th_diff.spice
and its layout is drawn by layout/gh_th_diff.tcl.


1. Pins
=======

The pins are listed in the order of the schematic. Every pin is labelled on
metal in the top cell and appears in lef/gh_th_diff.lef.

.. list-table:: Pins of gh_th_diff
   :header-rows: 1
   :widths: 10 10 12 50

   * - Pin
     - Direction
     - Layer
     - Description
   * - inp, inn
     - input
     - metal 2
     - differential input, at the top and bottom edges
   * - outp, outn
     - output
     - metal 4
     - hold-capacitor top plates, the strips along the top and bottom of
       the MiM array
   * - phi
     - input
     - metal 2
     - track phase, high tracks, at the left edge
   * - phid
     - input
     - metal 2
     - dummy phase, at the bottom edge
   * - ibias
     - input
     - metal 2
     - edge-control bias, 100 nA sunk to vss, at the left edge
   * - vdd
     - supply
     - metal 1
     - 1.8 V, the n-well ring of the drivers
   * - vss
     - supply
     - metal 3
     - ground and guard ring, the bus along the bottom edge


2. Floorplan
============

The switch pair, its guard ring and the MiM array share one horizontal
symmetry axis, with outp above it and outn below. The drivers sit at the lower
left. Both gate nets reach the switch row along the axis, gate on metal 2 and
gate_dummy on metal 3 above it, so that each runs beside the two hold nodes
alike. The hold-node routes leave the row at its right end on metal 2, pass
above and below the MiM array and drop onto its top-plate strips through via 2
and via 3. They are mirror images about the axis, and so are the two metal-3
vss straps that they cross at the left edge of the array. The inputs leave the
row on metal 2 to the top and bottom edges, clear of the hold-node routes.
Inside the switch row the gate wire runs on the axis, 1.05 um from the outp
bus above it and from the outn bus below it. Outside the row no gate net runs
beside a hold-node route, so no vss shield is drawn, and the extracted
coupling of Section 3 is the measure of what remains. The
guard ring is inside-sized 10.3 um by 6.0 um, so that its tap stays 0.3 um
from the row's own end taps.

The cell measures 108.96 um by 33.28 um (lef/gh_th_diff.lef), and sign-off's
lvs gives an area of 3626.2 um2 against the stretch limit of 10 000 um2.


3. Extracted Coupling
=====================

The figures below come from ``signoff extract signoff/grainhold.toml
gh_th_diff``, with the capacitors between each pair of nets summed. The
extraction holds 25.0 fF of wiring on outp and 25.1 fF on outn, and
tests/th_diff.test holds the two within 1 %.

.. list-table:: Coupling onto the hold nodes, fF
   :header-rows: 1
   :widths: 20 14 14 14

   * - From
     - outp
     - outn
     - Difference
   * - gate
     - 0.388
     - 0.336
     - 0.052
   * - gate_dummy
     - 0.318
     - 0.281
     - 0.037
   * - inp
     - 0.986
     - 0.144
     -
   * - inn
     - 0.002
     - 0.987
     -

The gate-net difference sums to 0.089 fF against the layout share of 0.25 fF
in the pedestal budget. The gate's part of it is larger because the via that
reaches the gate strip sits above the axis, next to outp. Its metal-2 pad is
mirrored below the axis, and the dummy gate's pads are not: the gate falls
while the dummy gate rises, so the two differences move the held difference in
opposite directions. Mirroring the dummy gate's pads as well was tried and gave
0.319 fF and 0.362 fF, which balances the sum but makes the two edges add.

The input coupling across the open switch sets the feed-through that the
droop testbench reads. inp reaches outn through 0.144 fF inside the switch row,
where inn reaches outp through 0.002 fF.

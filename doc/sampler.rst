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
     - differential input, inp at the bottom edge and inn at the top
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
alike. Their vias to the row's gate wires sit just below the axis, where no
input strap runs, and the pad of each via is mirrored above the axis. The
hold-node routes leave the row at its right end on metal 2, pass above and
below the MiM array and drop onto its top-plate strips through via 2 and
via 3. They are mirror images about the axis, and so are the two metal-3 vss
straps that they cross at the left edge of the array.

Inside the switch row each input strap leaves on the far side from its own
hold bus, so the buses of outp and inn lie above the axis and those of outn
and inp below it. The inputs then run on metal 2 to the edge on their own
side, inn to the top and inp to the bottom, clear of the hold-node routes.
Switch fingers of the two sides stand 0.5 um further apart than fingers of
one side, and each input bus stands 1.5 um off the hold bus beside it. The
gate wire runs on the axis, 1.05 um from the outp bus above it and from the
outn bus below it. Outside the row no gate net runs beside a hold-node route,
so no vss shield is drawn, and the extracted coupling of Section 3 is the
measure of what remains. The guard ring is inside-sized 11.3 um by 8.4 um, so
that its tap stays 0.3 um from the row's own end taps and rails.

The cell measures 109.96 um by 33.28 um (lef/gh_th_diff.lef), and sign-off's
lvs gives an area of 3659.5 um2 against the stretch limit of 10 000 um2.


3. Extracted Coupling
=====================

The figures below come from ``signoff extract signoff/grainhold.toml
gh_th_diff``, with the capacitors between each pair of nets summed. The
extraction holds 24.76 fF of wiring on outp and 24.99 fF on outn, and
tests/th_diff.test holds the two within 1 %.

.. list-table:: Coupling onto the hold nodes, fF
   :header-rows: 1
   :widths: 20 14 14 14

   * - From
     - outp
     - outn
     - Difference
   * - gate
     - 0.425
     - 0.396
     - +0.029
   * - gate_dummy
     - 0.294
     - 0.371
     - -0.077
   * - inp
     - 0.182
     - 0.650
     -
   * - inn
     - 0.462
     - 0.180
     -

``make coupling-check`` runs checks/coupling.tcl on this netlist in make test.
It fails when the coupling of gate, gate_dummy, phi or phid onto outp differs
from that onto outn by more than 0.25 fF, for any one of these nets or for
their sum. The sum is -0.048 fF, and phi and phid reach neither hold node.
gate_dummy couples more into outn because the outn straps of the inner
fingers run down beside the gate wires on the axis, while the inner input
straps above them belong to inn.

The two nets move the held difference in the same direction, because the gate
falls and the dummy gate rises. With both swings taken as 1.8 V over the
1.025 pF hold node they give -0.187 mV, and the pedestal testbench reads
-0.182 mV at 0 V input and tt_27, where the two sides are otherwise alike
(test coupling-9.1).

The input coupling across the open switch sets the feed-through that the
droop testbench reads. A differential input step moves the held difference in
proportion to inp-outp plus inn-outn less inp-outn and inn-outp, which is
0.362 fF less 1.112 fF, or -0.750 fF. In the layout of commit 9fafa27 both
straps of each finger ran side by side to buses on the same side of the row,
and the sum was +1.827 fF. The droop testbench, run on that layout with
``signoff sim`` at the eleven corners, read 0.78 mV to 1.008 mV and missed its
1 mV limit at the four hot corners, which carry the low MiM corner. With the present row it reads 0.31 mV to 0.40 mV (benches
document, Section 4). inp couples more into outn than inn into outp, because
each inp strap runs down beside the outn strap of the neighbouring finger.
Extractions of the block with and without the extra 0.5 um between fingers
of the two sides gave 0.761 fF and 0.650 fF for that pair.

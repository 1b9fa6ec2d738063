==============================
grainhold gh_th_diff Datasheet
==============================

Micropower differential sample-and-hold for a cortical-recording ADC, on
SKY130 1.8 V devices.


1. Description
==============

gh_th_diff is a differential nMOS track-and-hold. Each side has an
nfet_01v8 switch of W = 1 um in two 0.5 um fingers and L = 0.15 um from its
input to a 1 pF MiM hold capacitor, and a half-size dummy switch on the hold
node, which the complementary phase drives and which takes back the
switch's channel charge. The two switches are interdigitated in one row with
dummies at both ends, inside a closed p+ guard ring. Current-starved
drivers inside the cell turn the 1.8 V logic phases into gate edges of about
150 ns at ibias = 100 nA; the edge time follows 1 / ibias.

At 20 kS/s it draws 0.2 uA from 1.8 V, holds a full-scale 0.8 V
peak-to-peak differential input with 75 dB or more of SFDR at every corner
with nominal devices, and adds at most 98 uV rms of hold-mode noise, in the
sign-off of Section 5 (its SFDR carries the bench's noise, and two
sign-offs of 2026-12-25 read 76.43 dB and 75.58 dB at fs_cold). With device
mismatch the SFDR falls below 75 dB, and below the 70 dB stretch goal, at
fs, -40 C and fin_bin 61.


2. Block Diagram
================

::

                 phi ───┐              phid ───┐        ibias ──┐
                        v                      v                v
                 ┌──────────────────────────────────────────────────┐
                 │  gh_clkdrv: starved inverters, edges set by ibias │
                 └──────────────┬───────────────────────┬───────────┘
                            gate│                       │gate_dummy
                                v                       v
       inp ──── switch p ──┬────────────── dummy p ─┐
                           │ outp                   └─ outp
                          ═╧═ 1 pF MiM
                           │
                          vss
       inn ──── switch n ──┬────────────── dummy n ─┐
                           │ outn                   └─ outn
                          ═╧═ 1 pF MiM
                           │
                          vss

The switch's gate net is gate and the dummy's gate_dummy; both are nets of
the layout. The cell's schematic is cells/gh_th_diff.spice: gh_swpair (the
switches and dummies), gh_mimpair (the hold capacitors), gh_clkdrv (the
drivers) and gh_ringp (the guard ring).


3. Pins
=======

The pins follow the port order of cells/gh_th_diff.spice; every pin is
labelled on metal in the top cell and appears in lef/gh_th_diff.lef.

.. list-table:: Pins of gh_th_diff
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input, 0.4 V to 0.8 V each about a 0.6 V common mode
   * - outp, outn
     - output
     - hold capacitor top plates; load them with no more than a high-impedance
       input, since every fF adds to the hold capacitance
   * - phi
     - input
     - track phase, 1.8 V logic, high tracks
   * - phid
     - input
     - dummy phase, the non-overlapping complement of phi: it rises t_no
       after phi falls and falls t_no before phi rises
   * - ibias
     - input
     - edge-control bias; sink 100 nA from it to vss (a diode-connected
       pfet to vdd inside)
   * - vdd, vss
     - supply
     - 1.8 V and ground; vss also biases the guard ring


4. Operating Conditions
=======================

.. list-table:: Operating conditions of the specification
   :header-rows: 1
   :widths: 30 50

   * - Quantity
     - Value
   * - Supply
     - 1.8 V
   * - Input
     - 0.8 V peak-to-peak differential, 0.2 V peak a side about 0.6 V
   * - Sampling
     - 20 kS/s, period 50 us, track 25 us and hold 25 us
   * - Phase non-overlap t_no
     - 0.5 us; at least 1.5 times the gate edge where the edge is slowed
   * - ibias
     - 100 nA, sunk from the pin
   * - Corners
     - tt, ss, ff, sf and fs; -40 C to 85 C; cold corners with the high MiM
       and resistor corner, hot ones with the low, tt_27 typical (eleven in
       all)

The rows are specified at 1.8 V. At 1.62 V, 10 % below, the settling and
SFDR rows fail at ss and fs, -40 C (Section 10).


5. Specification
================

Every row holds on the extracted layout at every corner, the SFDR rows with
nominal devices. The tables between the markers are written by
``tclsh doc/datasheet.tcl`` from the report of the last sign-off and the
figures of every corner beside it; the pedestal rows pedestal_neg,
pedestal_zero and pedestal_pos are the bounds mean -3 sigma and
mean +3 sigma of 40 fixed-seed mismatch samples, and their tt_27 column
gives both. sfdr_stretch and area are the specification's stretch goals.

.. study-datasheet begin: written by tclsh doc/datasheet.tcl; do not edit by hand

The tables below come from the report of ``signoff run signoff/grainhold.toml`` of 2026-12-25 on commit c8a9d52,
whose verdict was OPEN, and from the figures of every corner beside it.

.. list-table:: Specification of gh_th_diff, worst over the corners (tclsh doc/datasheet.tcl)
   :header-rows: 1
   :widths: 16 14 12 22 14 8

   * - Row
     - Limit
     - Worst figure
     - Where
     - tt_27
     - Verdict
   * - sfdr
     - at least 60 dB
     - 75.58 dB
     - fs_cold fin_bin=61
     - 81.36 / 81.68
     - met
   * - swing
     - at least 0.78 V
     - 0.7989 V
     - sf_hot fin_bin=13
     - 0.7991 / 0.7993
     - met
   * - pedestal_neg
     - -2 to 2 mV
     - 0.5154 mV
     - sf_hot, 3sigma of 40 samples
     - 0.1465 / 0.4197
     - met
   * - pedestal_zero
     - -2 to 2 mV
     - -0.3702 mV
     - ff_hot, 3sigma of 40 samples
     - -0.324 / -0.04195
     - met
   * - pedestal_pos
     - -2 to 2 mV
     - -0.9217 mV
     - sf_hot, 3sigma of 40 samples
     - -0.7835 / -0.5127
     - met
   * - pedestal_corners
     - at most 2 mV
     - 0.7574 mV
     - sf_hot
     - 0.6449
     - met
   * - noise
     - at most 120 uV
     - 98.04 uV
     - ss_hot
     - 83.71
     - met
   * - droop
     - at most 1 mV
     - 0.3949 mV
     - sf_hot
     - 0.3468
     - met
   * - settling
     - at most 0.2 mV
     - 2.499e-07 mV
     - fs_cold
     - 1.872e-8
     - met
   * - current
     - at most 1 uA
     - 0.2314 uA
     - ff_hot
     - 0.2031
     - met
   * - clkdrv_bias
     - at most 0.3 uA
     - 0.2302 uA
     - ff_hot
     - 0.2016
     - met
   * - clkdrv_edge
     - 70 to 130 ns
     - 117.6 ns
     - fs_hot
     - 114.5
     - met
   * - clkdrv_edge_dummy
     - 70 to 130 ns
     - 114 ns
     - fs_hot
     - 110.6
     - met
   * - sfdr_stretch
     - at least 70 dB
     - 75.58 dB
     - fs_cold fin_bin=61
     - 81.36 / 81.68
     - met
   * - area
     - at most 10000 um2
     - 3659 um2
     - the bounding box of gh_th_diff
     - 
     - met

.. list-table:: gh_th_diff at each corner (tclsh doc/datasheet.tcl)
   :header-rows: 1

   * - Corner
     - SFDR, fin_bin 13 (dB)
     - SFDR, fin_bin 61 (dB)
     - noise (uV)
     - pedestal (mV)
     - droop (mV)
     - current (uA)
   * - tt_27
     - 81.36
     - 81.68
     - 83.7
     - 0.6449
     - 0.3468
     - 0.2031
   * - tt_cold
     - 82.52
     - 82.44
     - 73.3
     - 0.6431
     - 0.3468
     - 0.2021
   * - tt_hot
     - 78.81
     - 79.28
     - 91.7
     - 0.6448
     - 0.3467
     - 0.2086
   * - ss_cold
     - 81.37
     - 81.67
     - 69.1
     - 0.5412
     - 0.3067
     - 0.2019
   * - ss_hot
     - 79.78
     - 80.43
     - 98.0
     - 0.7220
     - 0.3946
     - 0.2041
   * - ff_cold
     - 81.10
     - 82.90
     - 68.9
     - 0.5746
     - 0.3069
     - 0.2024
   * - ff_hot
     - 79.05
     - 78.51
     - 97.8
     - 0.7453
     - 0.3949
     - 0.2314
   * - sf_cold
     - 80.66
     - 81.30
     - 68.8
     - 0.5874
     - 0.3069
     - 0.2020
   * - sf_hot
     - 80.52
     - 79.90
     - 97.7
     - 0.7574
     - 0.3949
     - 0.2044
   * - fs_cold
     - 79.66
     - 75.58
     - 68.9
     - 0.5111
     - 0.3067
     - 0.2022
   * - fs_hot
     - 79.41
     - 78.14
     - 97.9
     - 0.7073
     - 0.3945
     - 0.2240

.. study-datasheet end


6. Typical Figures at tt_27
===========================

The tt_27 column of the table above gives the typical figures. Beside them,
from the studies (each names its run):

- Edge of the switch gate at ibias = 100 nA: 152.7 ns from 90 % to 10 %,
  scaled to the full swing, and 163.1 ns from its mean slope over the
  opening range (signoff sim studies/model.toml model_diff, 2026-12-25); the
  driver alone on its own bench falls in 114.5 ns (grainhold Clock).
- Hold capacitance of each node in track: 1.027 pF (noise bench,
  c_outp_pf, signoff sim of 2026-12-25).
- Pedestal at 0 V differential input: -0.178 mV, set by the wiring of the
  gate nets onto the two hold nodes (make study-pedestal, grainhold
  Distortion Model, Section 6.3).
- Droop over a 25 us hold: 0.347 mV with the input stepping by 0.8 V in the
  hold, all of it feed-through, and 0.040 uV with the input still
  (grainhold Verilog-A Model, Section 3).


7. Characterisation Plots
=========================

.. image:: plots/corners.png
   :alt: SFDR at both input bins and hold-mode noise at each corner

SFDR at fin_bin 13 and 61 and the hold-mode noise at each corner, from the
last sign-off (``gnuplot doc/corners.gp`` on doc/plots/corners.dat, which
``tclsh doc/datasheet.tcl`` writes).

.. image:: plots/pedestal.png
   :alt: differential pedestal against the differential input at three corners

The differential pedestal against the differential input at tt_27, ss_cold
and ff_hot, extracted and as the distortion model gives it (``gnuplot
doc/pedestal.gp`` on doc/plots/pedestal_points.dat, which make
study-pedestal writes).

.. image:: plots/edge_sfdr.png
   :alt: SFDR against the gate edge of the three samplers

SFDR against the gate edge at tt_27, gh_th_diff beside the single-ended
samplers (make study-edge; grainhold Studies, Section 1). The product runs at
about 150 ns, at the short end of the curve.

.. image:: plots/droop_waveform.png
   :alt: held difference of the droop bench over one hold

The held difference of the droop bench at tt_27 over one hold, with the
input stepping from +0.4 V to -0.4 V in the middle of the hold
(``tclsh doc/droop_waveform.tcl``, then ``gnuplot doc/droop.gp``).


8. Layout and Area
==================

.. image:: plots/gh_th_diff_layout.png
   :alt: layout of gh_th_diff

The layout is drawn by layout/gh_th_diff.tcl from the primitives' Magic Tcl
generators; the picture is rendered from build/gds/gh_th_diff.gds by
``$PYTHON_EXE doc/layout.py build/gds/gh_th_diff.gds doc/plots/gh_th_diff_layout.png``.
The area is that of the bounding box in the specification table above.


9. Views
========

.. list-table:: Views of gh_th_diff and how to use them
   :header-rows: 1
   :widths: 22 26 40

   * - View
     - File
     - Use
   * - SPICE netlist
     - cells/gh_th_diff.spice
     - the schematic; the extracted netlist comes from ``signoff extract
       signoff/grainhold.toml gh_th_diff``
   * - Layout
     - build/gds/gh_th_diff.gds
     - built by ``make layouts``; never committed
   * - LEF
     - lef/gh_th_diff.lef
     - placement and routing, equal to the built one
   * - Verilog-A model
     - va/gh_th_diff.va, va/gh_th_diff.spice
     - ``make va``, then ``pre_osdi build/va/gh_th_diff.osdi`` and the
       subcircuit in place of the cell's netlist; 8 to 10 times faster than
       the extracted block on an FFT-length run (grainhold Verilog-A Model)
   * - xschem symbol
     - xschem/gh_th_diff.sym
     - place it in a schematic; its pins follow the netlist's port order,
       and its netlist line calls the subcircuit gh_th_diff, so include
       cells/gh_th_diff.spice and the cells it places (tests/xschem.test)
   * - Datasheet
     - doc/datasheet.rst
     - this document; ``tclsh doc/datasheet.tcl`` after ``make signoff``
       writes its tables again


10. Open Items
==============

These rows of signoff/pending concern gh_th_diff; the release waits for
them.

- At 1.62 V and -40 C, the supply's low end crossed with the slowest
  switches, the settling and SFDR rows fail on the ss and fs corners,
  because the switch is nearly off at 0.8 V input there. At ss the settling
  error after 2 us is 2.2 mV against 0.2 mV (crossing:settling and
  crossing:sfdr rows for ss_cold_1v62 and fs_cold_1v62).
- The sign-off's layout-versus-schematic check refuses the guard rings,
  which hold no device; the project's own extraction checks each ring
  instead (grainhold:lvs:gh_ringp, gh_ringn).
- The distortion model misses the block's SFDR by more than a factor of 2
  at ss_cold with a 2 us edge and at ff_hot with a 0.5 us edge, both far
  slower than the product's edge (model:agreement:edge_diff rows).
- A comparator and a bootstrapped switch are for the next release.

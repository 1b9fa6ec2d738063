==========================
grainhold Sampler Variants
==========================

The product, gh_th_diff, is compared with samplers built from the same
primitives. This document describes the single-ended nMOS sampler gh_th_se
and its study against the gate edge. The transmission-gate variant is not
built yet.


1. Single-Ended nMOS Sampler
============================

1.1 Circuit
-----------

gh_th_se is one side of the product: an nfet_01v8 switch of two 0.5 um
fingers at L = 0.15 um from in to out, a half-size dummy of one finger on
out that phid turns on after the switch has opened, one hold capacitor of
four 11.03 um cap_mim_m3_1 units (about 1 pF), and gh_clkdrv for the edges of
both gate nets. The switch row is gh_swsingle, the one-sided form of
gh_swpair, with a vss-tied dummy finger at both ends, inside the same
gh_ringp ring as the product. The capacitor row is gh_mimsingle, the
one-sided form of gh_mimpair, with dummy units at both ends. Both forms are
generator parameters (sides = 1), registered under their own names. The
schematic is cells/gh_th_se.spice and the layout is drawn by
layout/gh_th_se.tcl; the block is 110.46 um by 27.23 um (3008 um2, against
3659 um2 for gh_th_diff). It is clean in drc, lvs, pex and lef in
`signoff run signoff/grainhold.toml` of 2026-12-25, and `make queries` runs
the ring, primitives and dummies queries on it beside gh_th_diff.

.. list-table:: Pins of gh_th_se
   :header-rows: 1
   :widths: 12 12 50

   * - Pin
     - Direction
     - Description
   * - in
     - input
     - signal input, 0.4 V to 0.8 V
   * - out
     - output
     - hold node
   * - phi, phid
     - input
     - track and dummy phases from gh_nonoverlap
   * - ibias
     - input
     - bias current of gh_clkdrv, 100 nA
   * - vdd, vss
     - supply
     - 1.8 V and ground

1.2 Rows
--------

gh_th_se is held to three rows of the project's own, which borrow the
product's limits and are not the specification's; their about text says
so. benches/settle_se.sp holds 0.4 V, tracks a step to 0.8 V, the top of the
range where the switch conducts least, and reads the error 2 us after
tracking starts; a 5 mV nudge at 0.8 V gives the time constant and a DC test
current the on-resistance there. benches/pedestal_se.sp reads the held
value minus the input 2 us after phi falls at 0.4 V, 0.6 V and 0.8 V, and
benches/supply_se.sp the mean vdd current with a 0.2 V peak sine. The table
is from `signoff run signoff/grainhold.toml` of 2026-12-25 on the extracted
gh_th_se; every row is met at every corner.

.. list-table:: Rows of gh_th_se
   :header-rows: 1
   :widths: 14 20 20 20

   * - Corner
     - settle_mv (at most 0.2)
     - ped_max_mv (at most 2)
     - idd_ua (at most 1)
   * - tt_27
     - 1.11e-06
     - 0.611
     - 0.2029
   * - tt_cold
     - 1.38e-06
     - 0.579
     - 0.2019
   * - tt_hot
     - 1.7e-07
     - 0.632
     - 0.2083
   * - ss_cold
     - 2.44e-06
     - 0.455
     - 0.2017
   * - ss_hot
     - 2.12e-06
     - 0.668
     - 0.2039
   * - ff_cold
     - 2.01e-06
     - 0.540
     - 0.2022
   * - ff_hot
     - 1.96e-07
     - 0.779
     - 0.2313
   * - sf_cold
     - 1.1e-07
     - 0.587
     - 0.2018
   * - sf_hot
     - 5e-07
     - 0.840
     - 0.2042
   * - fs_cold
     - 1.97e-06
     - 0.419
     - 0.2020
   * - fs_hot
     - 2.5e-07
     - 0.624
     - 0.2238

Unlike the differential product, a single side keeps the pedestal itself:
0.611 mV, 0.398 mV and 0.219 mV at 0.4 V, 0.6 V and 0.8 V input at tt_27.
The pedestal falls as the input rises, because the channel charge of the
switch and of the dummy falls with the overdrive.

At the crossings of `make crossings` (2026-12-25) the settle bench of
gh_th_se meets the row everywhere but at ss, -40 C and 1.62 V, where it
reads 2.054 mV: the switch at 0.8 V input is nearly off at that supply,
as in the product. The miss is listed in signoff/pending as
crossing:se_settling:ss_cold_1v62.

1.3 Hand Checks
---------------

tests/se.test holds two hand checks, run on 2026-12-25.

- se-2.1: the time constant of the settle bench at tt_27, 5.627 ns, against
  ron times C, 5.625 kOhm times 1.0173 pF (the nominal MiM side plus the
  extracted wiring of out) = 5.722 ns, a ratio of 0.983; the test passes
  within 0.8 to 1.25.
- se-2.2: HD2 of the fft_se bench without noise at tt_27 with ibias = 10 nA
  (a 1.2 us fall), -46.79 dBc, against the sample-and-hold thesis's e / 2
  (Eq. 4.29) with tTr the full-swing ramp of the measured slope over 1.7 V
  to 1.2 V, A w / (2 S) = -47.62 dBc; the test passes within a factor of 2.


2. Single-Ended Sampler against the Gate Edge
=============================================

benches/fft_se.sp is the coherent-FFT bench of gh_th_se, with the
amplitude, fin_bin, ibias and t_no as parameters; it reuses the post script
benches/fft.tcl (grainhold Sampler Testbenches, Section 7) and prints the
90 % to 10 % fall of the gate net, fall_gate_ns, beside the full-swing ramp
of its slope from 1.7 V to 1.2 V, edge_opening_ns. Its held value is read
2 us before the end of each hold or 1.5 us before phid falls, whichever is
earlier, so that a slow dummy edge does not reach the reading.

`make study-se-edge` runs studies/se_edge.tcl, which runs the bench at tt_27
with A = 0.2 V peak and fin_bin = 61 for gate falls of about 0.05, 0.25, 1
and 4 us, with t_no = max(0.5 us, 1.5 x the edge). The fall is inversely
proportional to ibias, so each point starts from the current that a
measured fall implies, is rescaled by the fall it reads, and is run again
until the fall lies within 15 % of its target. Every edge was reached. The
table below was written by the run of 2026-12-25, after the driver stage
was reordered (grainhold Clock, Section 2.1); sfdr_db and the harmonics
carry the bench's noise, and sfdr_clean_db is the run without it.

HD2 rises by 40 dB a decade of edge, 12 dB for each fourfold longer edge, as
the sampling-time term of the thesis has it; the gate falls as a ramp, with
edge_ratio between 0.88 and 0.97. Before the reorder the same study, run
earlier on 2026-12-25, read edge_ratio 3.4 at the 0.05 us point rising to
5.0 at the 4 us point, and HD2 at a 1 us fall was -59.83 dBc instead of
-48.32 dBc, because the switch opened on the steep start of the fall.

.. study-se-edge begin: written by make study-se-edge; do not edit by hand

.. list-table:: gh_th_se at tt_27, A = 0.2 V, fin_bin = 61 (make study-se-edge)
   :header-rows: 1

   * - target edge (us)
     - ibias_na
     - fall_gate_ns
     - edge_opening_ns
     - edge_ratio
     - sfdr_db
     - sfdr_clean_db
     - hd2_db
     - hd3_db
   * - 0.05
     - 246.8
     - 50.25
     - 56.95
     - 0.8823
     - 71.08
     - 72.44
     - -71.08
     - -81.64
   * - 0.25
     - 49.74
     - 243.1
     - 258.8
     - 0.9391
     - 60.58
     - 60.5
     - -60.58
     - -87.98
   * - 1
     - 11.99
     - 999.8
     - 1046
     - 0.9558
     - 48.32
     - 48.25
     - -48.32
     - -90.97
   * - 4
     - 2.97
     - 4006
     - 4142
     - 0.9672
     - 36.29
     - 36.27
     - -36.29
     - -69.71

.. study-se-edge end

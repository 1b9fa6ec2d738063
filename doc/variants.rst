==========================
grainhold Sampler Variants
==========================

The product, gh_th_diff, is compared with samplers built from the same
primitives. This document describes the single-ended nMOS sampler gh_th_se
and its study against the gate edge, the transmission-gate sampler gh_th_tg,
and the three samplers side by side.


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

3. Transmission-Gate Sampler
============================

3.1 Circuit
-----------

gh_th_tg adds a pfet_01v8 in parallel with the nMOS switch of gh_th_se:
gh_tgswitch, a form of gh_tgate, draws the nfet as two 0.5 um fingers and
the pfet as two 1.0 um fingers, L = 0.15 um, each in a row of its own with a
rail-tied dummy at both ends and a half-size dummy on the hold node (0.5 um
nfet, 1.0 um pfet). The nfet row sits in gh_ringp and the pfet row in a
gh_ringn. The hold capacitor is gh_mimsingle. gh_clkdrv drives the nfet's
gate and dummy gate; gh_clkdrvb, a form of the same generator with inverting
stages (gh_invb, a second fixed inverter in front of the starved stage) and
a pfet current source gh_psource in place of the second diode on ibias,
drives the complements gate_b and gate_dummy_b, so every gate edge is a real
net. On the extracted block at tt_27 and 100 nA the pfet gate rises in
128.5 ns (90 % to 10 %, scaled to full swing) while the nfet gate falls in
118.4 ns. The ports are those of gh_th_se. The block is 112.28 um by
38.05 um (4272 um2), clean in drc, lvs, pex and lef in
`signoff run signoff/grainhold.toml --only drc,lvs,pex,lef,rebuilt` of
2026-12-25, and the ring, primitives and dummies queries run on it; the ring
query holds the nfets to gh_ringp and the pfets to their gh_ringn.

3.2 The pfet in this Input Range
--------------------------------

The pfet is kept at twice the nfet's width. Over the 0.4 V to 0.8 V input
range it is below its threshold, so it adds almost no conductance: equal
conductance at 0.6 V would need a pfet millimetres wide (the third review,
TR4). In this range the transmission gate is the nMOS switch plus the pfet's
channel charge and feed-through. The table is from
`tclsh studies/tg_conductance.tcl` of 2026-12-25 (also run by
`make study-variants`), each device alone with 1 mV across it.

.. list-table:: Conductance of the switch's devices, tracking
   :header-rows: 1
   :widths: 12 10 16 16 14

   * - Corner
     - vin (V)
     - nfet (uS)
     - pfet (uS)
     - pfet / nfet
   * - tt_27
     - 0.4
     - 692.5
     - 0.004396
     - 6.35e-06
   * - tt_27
     - 0.6
     - 459.3
     - 0.2815
     - 0.000613
   * - tt_27
     - 0.8
     - 177.2
     - 7.867
     - 0.0444
   * - ss_cold
     - 0.4
     - 678.6
     - 0.002814
     - 4.15e-06
   * - ss_cold
     - 0.6
     - 390.7
     - 0.0008021
     - 2.05e-06
   * - ss_cold
     - 0.8
     - 71.61
     - 0.1365
     - 0.00191
   * - ff_hot
     - 0.4
     - 718.7
     - 0.3853
     - 0.000536
   * - ff_hot
     - 0.6
     - 514.9
     - 6.508
     - 0.0126
   * - ff_hot
     - 0.8
     - 260.6
     - 59.01
     - 0.226

3.3 Rows
--------

gh_th_tg is held to the same three rows of the project's own as gh_th_se,
borrowed from the product's limits; its decks benches/settle_tg.sp,
pedestal_tg.sp, supply_tg.sp and fft_tg.sp are written from those of
gh_th_se by benches/variants.tcl. The table is from
`signoff sim signoff/grainhold.toml settle_tg pedestal_tg supply_tg` of
2026-12-25 on the extracted gh_th_tg; every row is met at every corner.

.. list-table:: Rows of gh_th_tg
   :header-rows: 1
   :widths: 14 20 20 20

   * - Corner
     - settle_mv (at most 0.2)
     - ped_max_mv (at most 2)
     - idd_ua (at most 1)
   * - tt_27
     - 5.74e-07
     - 0.270
     - 0.4073
   * - tt_cold
     - 9.31e-08
     - 0.263
     - 0.4044
   * - tt_hot
     - 7.5e-08
     - 0.266
     - 0.4234
   * - ss_cold
     - 3.37e-07
     - 0.197
     - 0.4039
   * - ss_hot
     - 2.1e-07
     - 0.277
     - 0.4103
   * - ff_cold
     - 9.66e-07
     - 0.251
     - 0.4053
   * - ff_hot
     - 1.61e-06
     - 0.327
     - 0.4919
   * - sf_cold
     - 3.5e-07
     - 0.277
     - 0.4042
   * - sf_hot
     - 2.77e-07
     - 0.384
     - 0.4111
   * - fs_cold
     - 3.42e-09
     - 0.177
     - 0.4047
   * - fs_hot
     - 4.53e-07
     - 0.222
     - 0.4685

The pfet's channel charge is of the other sign, so the pedestal is less than
half that of gh_th_se and crosses zero near 0.8 V (0.270 mV, 0.123 mV and
-0.009 mV at 0.4 V, 0.6 V and 0.8 V at tt_27). The supply current doubles,
0.41 uA at tt_27, because gh_psource draws 2 x ibias for the inverting
drivers. At 1.62 V, ss and -40 C the settle bench misses its row, 1.689 mV
(signoff sim studies/crossings.toml settle_tg, 2026-12-25): the pfet lowers
the on-resistance at 0.8 V only from 921 kOhm to 597 kOhm. The miss is
listed as crossing:tg_settling:ss_cold_1v62. The switch cell couples the
input onto the hold node through 1.55 fF of its folded straps, against
0.27 fF in gh_th_se, which no droop bench of gh_th_tg measures yet.


4. Three Samplers Side by Side
==============================

`make study-variants` runs studies/variants.tcl, which runs the benches of
the three samplers on their extracted netlists at tt_27, ss_cold and ff_hot
(the fft benches at both fin bins with a full-scale input, the pedestal,
supply and settle benches, and for noise the noise bench of gh_th_diff and
the .noise and kT/C figures that the fft benches of the single-ended
samplers print), takes the area from each committed LEF, and writes the two
tables below. The last column names the rows of the product's
specification that a sampler would miss; a variant that misses one is not
a fault. The tables were written by the run of 2026-12-25.

The differential product cancels the even harmonics, so its SFDR of 78 dB
to 84 dB is set by HD3 and by the noise of the trnoise sources, which puts
each bin near -85 dBc. The single-ended samplers keep HD2, and at
fin_bin = 61 their SFDR of 65.5 dB to 67.6 dB is HD2 of the sampling-time
error: the switch opens when the falling gate meets the input plus its
threshold, so a higher input opens it earlier. With the 132 ns ramp that
the fft_se bench reads over the opening range of gh_th_se at tt_27, the
thesis's e / 2 (Eq. 4.29) gives -67.1 dBc, 1.5 dB below the -65.6 dBc the
bench reads. At fin_bin = 13 that term is 13.4 dB lower, and SFDR rises to
75 dB to 79 dB. The
transmission gate reads within 1 dB of gh_th_se, because below threshold
its pfet does not change when the switch opens. The single-ended kT/C is
sqrt(kT / C) and the differential sqrt(2 kT / C), so the single-ended
samplers have the lower noise at equal capacitance.

.. study-variants begin: written by make study-variants; do not edit by hand

.. list-table:: SFDR (dB), HD2 and HD3 (dBc) at full scale (make study-variants)
   :header-rows: 1

   * - Sampler
     - Corner
     - SFDR, bin 13
     - HD2, bin 13
     - HD3, bin 13
     - SFDR, bin 61
     - HD2, bin 61
     - HD3, bin 61
   * - gh_th_diff
     - tt_27
     - 81.4
     - -100.2
     - -83.9
     - 82.1
     - -83.0
     - -88.0
   * - gh_th_diff
     - ss_cold
     - 84.2
     - -85.9
     - -87.0
     - 81.1
     - -93.5
     - -81.1
   * - gh_th_diff
     - ff_hot
     - 81.4
     - -92.6
     - -86.5
     - 78.4
     - -90.1
     - -90.3
   * - gh_th_se
     - tt_27
     - 78.0
     - -81.2
     - -81.9
     - 65.6
     - -65.6
     - -82.0
   * - gh_th_se
     - ss_cold
     - 75.4
     - -75.4
     - -95.7
     - 65.9
     - -65.9
     - -81.3
   * - gh_th_se
     - ff_hot
     - 78.2
     - -81.4
     - -78.9
     - 66.7
     - -66.7
     - -87.8
   * - gh_th_tg
     - tt_27
     - 77.6
     - -86.6
     - -84.8
     - 66.2
     - -66.2
     - -81.4
   * - gh_th_tg
     - ss_cold
     - 78.5
     - -78.5
     - -87.0
     - 65.5
     - -65.5
     - -92.8
   * - gh_th_tg
     - ff_hot
     - 78.5
     - -80.7
     - -81.1
     - 67.6
     - -67.6
     - -80.0

.. list-table:: Pedestal, noise, supply, settling and area (make study-variants)
   :header-rows: 1

   * - Sampler
     - Corner
     - Pedestal at the three inputs (mV)
     - noise_uv
     - kT/C (uV)
     - idd_ua
     - settle_mv
     - Area (um2)
     - Product rows missed
   * - gh_th_diff
     - tt_27
     - 0.289 / -0.178 / -0.645
     - 83.7
     - 89.8
     - 0.2031
     - 1.87e-08
     - 3659
     - none
   * - gh_th_diff
     - ss_cold
     - 0.219 / -0.160 / -0.541
     - 69.1
     - 74.5
     - 0.2019
     - 3.55e-08
     - 3659
     - none
   * - gh_th_diff
     - ff_hot
     - 0.345 / -0.200 / -0.745
     - 97.8
     - 104.7
     - 0.2314
     - 2.06e-08
     - 3659
     - none
   * - gh_th_se
     - tt_27
     - 0.611 / 0.398 / 0.219
     - 59.4
     - 63.8
     - 0.2029
     - 1.11e-06
     - 3008
     - none
   * - gh_th_se
     - ss_cold
     - 0.455 / 0.272 / 0.139
     - 49.0
     - 52.8
     - 0.2017
     - 2.44e-06
     - 3008
     - none
   * - gh_th_se
     - ff_hot
     - 0.779 / 0.535 / 0.319
     - 69.5
     - 74.4
     - 0.2313
     - 1.96e-07
     - 3008
     - none
   * - gh_th_tg
     - tt_27
     - 0.270 / 0.123 / -0.009
     - 59.3
     - 63.6
     - 0.4073
     - 5.74e-07
     - 4272
     - none
   * - gh_th_tg
     - ss_cold
     - 0.197 / 0.078 / 0.007
     - 48.9
     - 52.7
     - 0.4039
     - 3.37e-07
     - 4272
     - none
   * - gh_th_tg
     - ff_hot
     - 0.327 / 0.112 / -0.039
     - 69.2
     - 74.1
     - 0.4919
     - 1.61e-06
     - 4272
     - none

.. study-variants end

=============================
grainhold Sampler Testbenches
=============================

The settle, supply, pedestal and droop testbenches hold gh_th_diff to the
settling, supply-current, pedestal and droop rows of the specification. All
are plain ngspice decks that place one gh_th_diff fed from {vdd}, sink
100 nA from ibias to vss and take phi and phid from gh_nonoverlap with
t_no = 0.5 us. The inputs sit around a 0.6 V common mode and never leave
0.4 V to 0.8 V. Each deck also prints the figures of one hand calculation,
which the tests in tests/benches.test compare with the bench at tt_27. The
figures below are from the extracted gh_th_diff.


1. Settle Testbench
===================

1.1 Method
----------

benches/settle.sp holds a differential input of -0.4 V, steps it to +0.4 V
in the middle of the hold, and reads how far the held difference is from its
final value 2 us after tracking starts. The final value is read 1 us before
phi falls, so both readings lie at least 1 us from every edge of phi and
phid. In the first period the inputs are nudged by 5 mV each for 8 us, which
gives the time constant of the switch at the top of the input range. The
stimulus follows the table below.

.. list-table:: Stimulus of the settle testbench
   :header-rows: 1
   :widths: 16 60

   * - Time
     - Event
   * - 0 us
     - track, inp at 0.4 V and inn at 0.8 V (-0.4 V differential)
   * - 8 us
     - inp rises and inn falls by 5 mV in 0.1 ns
   * - 16 us
     - the nudge is removed
   * - 25 us
     - phi falls and -0.4 V is held
   * - 37.5 us
     - the input steps to +0.4 V in 1 ns, with phid high
   * - 50 us
     - phi rises and tracking starts
   * - 52 us
     - first reading of the held difference
   * - 74 us
     - final reading, 1 us before phi falls

After the transient a DC sweep of a test current of -50 nA, 0 and +50 nA
out of outn, with phi high at the operating point, gives the on-resistance
of the inn switch at 0.8 V. The two signs cancel the junction leakage of the
hold node. The transient runs at reltol = 1e-5 with a 5 ns maximum step,
because at the default reltol the time step grows across the 5 mV decay. On
the schematic at tt_27 the time constant then read 1.4 % low against a run
with a 0.5 ns maximum step, and 0.4 % low at reltol = 1e-5.

1.2 Readings
------------

The deck prints the figures in the table below. Only settle_mv is a row of
the specification. It is listed in the bench's as_printed, because it lies
many decades below its limit.

.. list-table:: Figures of the settle testbench
   :header-rows: 1
   :widths: 14 54 12

   * - Figure
     - Meaning
     - Unit
   * - settle_mv
     - magnitude of the held difference at 52 us minus that at 74 us
     - mV
   * - tau_ns
     - time constant of outn after the nudge, the 20 % to 80 % time over
       ln 4
     - ns
   * - ron_kohm
     - on-resistance of the inn switch at 0.8 V, from the DC test current
     - kOhm

1.3 Results
-----------

The table below was made by the whole ``signoff run signoff/grainhold.toml``
of 2026-12-25 on the extracted gh_th_diff, with the reordered driver stage
(grainhold Clock, Section 2.1). The errors of 5.5e-9 mV to 2.5e-7 mV are the
floor of the solver. A single pole from a 0.8 V step leaves less than
1e-20 mV after 1.9 us at every corner. The hand time constant is ron_kohm
times the hold capacitance of the corner, which is four MiM units of the
kit's continuous model, ca (11.03 um + dw)^2 each, plus the 24.99 fF of
extracted wiring on outn.

.. list-table:: Settle testbench on the extracted gh_th_diff
   :header-rows: 1
   :widths: 12 14 10 12 12 12 10

   * - Corner
     - settle_mv
     - tau_ns
     - ron_kohm
     - Hold C, pF
     - R C, ns
     - Ratio
   * - tt_27
     - 1.87e-08
     - 5.59
     - 5.62
     - 1.025
     - 5.76
     - 0.969
   * - tt_cold
     - 1.24e-08
     - 6.57
     - 6.69
     - 1.025
     - 6.86
     - 0.959
   * - tt_hot
     - 7.81e-08
     - 5.33
     - 5.27
     - 1.025
     - 5.40
     - 0.986
   * - ss_cold
     - 3.55e-08
     - 15.19
     - 13.86
     - 1.159
     - 16.06
     - 0.945
   * - ss_hot
     - 1.83e-08
     - 7.41
     - 8.42
     - 0.900
     - 7.58
     - 0.978
   * - ff_cold
     - 3.61e-08
     - 4.72
     - 4.23
     - 1.159
     - 4.90
     - 0.964
   * - ff_hot
     - 2.06e-08
     - 3.40
     - 3.83
     - 0.900
     - 3.44
     - 0.988
   * - sf_cold
     - 5.53e-09
     - 3.45
     - 3.03
     - 1.159
     - 3.51
     - 0.984
   * - sf_hot
     - 1.58e-08
     - 2.90
     - 3.26
     - 0.900
     - 2.93
     - 0.990
   * - fs_cold
     - 2.50e-07
     - 29.81
     - 27.71
     - 1.159
     - 32.11
     - 0.928
   * - fs_hot
     - 9.19e-08
     - 9.80
     - 11.26
     - 0.900
     - 10.13
     - 0.967

The measured time constant is 1 % to 7 % below R C at every corner, because
the nudge moves outn from 0.8 V to 0.795 V, where the switch conducts a little
better than at 0.8 V. The gap is largest at fs_cold, where the switch is
closest to cut-off. On the schematic, without wiring, the ratio at tt_27 is
0.966 (5.43 ns against 5.62 ns, ``signoff sim signoff/grainhold.toml settle
--corner tt_27 --schematic`` on 2026-12-25). The earlier driver stage gave
the same time constants and resistances within the digits shown, because
the nudge and the DC test current are applied with phi steady.

1.4 Hand Check
--------------

The test benches-4.1 runs the bench at tt_27 and compares tau_ns with R C
computed from ron_kohm and the hold capacitance as above. On 2026-12-25 it
printed 5.586 ns against 5.765 ns, a ratio of 0.969. The test passes while
the two agree within a factor of 1.25 in either direction, which catches a
factor of 2 in the resistance, the capacitance or the measurement. With t
taken from the end of a 100 ns gate edge to the reading 2 us after phi
rises, the hand settling error 0.8 V exp(-t / tau) is 6e-141 mV at tt_27,
and the test also requires that this and settle_mv stay below the 0.2 mV
limit.


2. Supply Testbench
===================

2.1 Method
----------

benches/supply.sp drives the inputs with a full-scale differential sine,
0.2 V peak on each side in opposite phase around 0.6 V, at fin = 61/128 x
20 kHz. idd_ua is the mean current out of the vdd source from 40 us to
240 us, printed as a positive figure in uA. The window spans four whole
periods after the first hold, so every edge of both phases falls inside it
four times and none lies within 1 us of its ends. On the schematic at tt_27
a 2 ns maximum step moved the mean by less than 0.02 % against the deck's
20 ns, with the earlier driver stage and again on 2026-12-25 with the
reordered one.

2.2 Results
-----------

The table below was made by the whole ``signoff run signoff/grainhold.toml``
of 2026-12-25 on the extracted gh_th_diff, with the reordered driver stage.
The rise at hot corners, largest at ff_hot, is already in the static current
of gh_clkdrv alone, which its own bench reads as 0.230 uA at ff_hot in the
same run (grainhold Clock, Section 2.3). With the earlier driver stage the
current at ff_hot was 0.2542 uA.

.. list-table:: Supply testbench on the extracted gh_th_diff
   :header-rows: 1
   :widths: 20 20

   * - Corner
     - idd_ua
   * - tt_27
     - 0.2031
   * - tt_cold
     - 0.2021
   * - tt_hot
     - 0.2086
   * - ss_cold
     - 0.2019
   * - ss_hot
     - 0.2041
   * - ff_cold
     - 0.2024
   * - ff_hot
     - 0.2314
   * - sf_cold
     - 0.2020
   * - sf_hot
     - 0.2044
   * - fs_cold
     - 0.2022
   * - fs_hot
     - 0.2240

2.3 Hand Check
--------------

The supply current is two bias branches of ibias each in gh_clkdrv, plus one
charge of each gate net per period. The test benches-4.2 takes the gate-net
capacitances as the charge drawn by the extracted switch pair over the full
swing (benches/gateload.sp) plus the net's wiring in the extracted gh_clkdrv,
6.95 fF for the switch gate and 6.56 fF for the dummy gate. The inner nodes
of the drivers are left out. The hand value at tt_27 is then 0.2 uA +
20 kHz x 13.51 fF x 1.8 V = 0.2005 uA, against 0.2031 uA measured, a ratio
of 1.013, as benches-4.2 printed on 2026-12-25. The switching charge adds
only 0.49 nA. The test passes while the two agree within a factor of 1.25 in
either direction, which catches a missing or doubled bias branch. The
comparison holds at tt_27 only, because the leakage at ff_hot takes the
measurement 15 % above the hand value.


3. Pedestal Testbench
=====================

3.1 Method
----------

benches/pedestal.sp tracks three DC inputs in three consecutive periods,
-0.4 V, 0 V and +0.4 V differential, which are held when phi falls at 25 us,
75 us and 125 us. Each new input is applied in the middle of a hold, 12.5 us
before phi rises. The pedestal is the held differential voltage less the
differential input, read 2 us after phi falls, which is 1.5 us after phid
rises and the dummy has drawn its charge. The deck prints the figures in the
table below.

.. list-table:: Figures of the pedestal testbench
   :header-rows: 1
   :widths: 14 54 12

   * - Figure
     - Meaning
     - Unit
   * - ped_neg_mv
     - pedestal at -0.4 V, read at 27 us
     - mV
   * - ped_zero_mv
     - pedestal at 0 V, read at 77 us
     - mV
   * - ped_pos_mv
     - pedestal at +0.4 V, read at 127 us
     - mV
   * - ped_max_mv
     - largest magnitude of the three
     - mV
   * - side_mv
     - v(outp) - v(inp) at 77 us, the pedestal of side p alone, for the hand
       check
     - mV

The three signed figures carry the rows pedestal_neg, pedestal_zero and
pedestal_pos, which signoff runs with 40 fixed-seed mismatch samples at each
of the eleven corners and judges by abs(mean) + 3 sigma. ped_max_mv carries
pedestal_corners, without mismatch.

3.2 Results
-----------

The tables below were made by the whole ``signoff run
signoff/grainhold.toml`` of 2026-12-25 on the extracted gh_th_diff, with the
reordered driver stage. The nominal figures are its runs of
pedestal_corners at the eleven corners. The pedestal falls with the input,
because the switch's overlap feed-through grows with vin + Vth while the
dummy draws less channel charge from a higher hold node. At 0 V both sides
hold the same voltage, and the -0.16 mV to -0.20 mV left there is the
gate-net coupling of the layout (sampler document, Section 3).

.. list-table:: Nominal pedestal, mV
   :header-rows: 1
   :widths: 14 14 14 14 14 14

   * - Corner
     - ped_neg_mv
     - ped_zero_mv
     - ped_pos_mv
     - ped_max_mv
     - side_mv
   * - tt_27
     - +0.289
     - -0.178
     - -0.645
     - 0.645
     - +0.079
   * - tt_cold
     - +0.285
     - -0.179
     - -0.643
     - 0.643
     - +0.035
   * - tt_hot
     - +0.290
     - -0.177
     - -0.645
     - 0.645
     - +0.107
   * - ss_cold
     - +0.219
     - -0.160
     - -0.541
     - 0.541
     - -0.028
   * - ss_hot
     - +0.316
     - -0.203
     - -0.722
     - 0.722
     - +0.064
   * - ff_cold
     - +0.259
     - -0.158
     - -0.575
     - 0.575
     - +0.064
   * - ff_hot
     - +0.345
     - -0.200
     - -0.745
     - 0.745
     - +0.189
   * - sf_cold
     - +0.275
     - -0.157
     - -0.587
     - 0.587
     - +0.120
   * - sf_hot
     - +0.361
     - -0.199
     - -0.757
     - 0.757
     - +0.258
   * - fs_cold
     - +0.188
     - -0.161
     - -0.511
     - 0.511
     - -0.066
   * - fs_hot
     - +0.299
     - -0.204
     - -0.707
     - 0.707
     - +0.015

The 40 mismatch samples of each corner give the spans below, mean - 3 sigma
to mean + 3 sigma, in the same run. Sigma lies between 0.035 mV and
0.055 mV. Each row's figure is the end of its span further from zero, and
the worst over the corners is 0.515 mV for pedestal_neg, -0.370 mV for
pedestal_zero and -0.922 mV for pedestal_pos, all at a hot corner with the
low MiM corner (sf_hot, ff_hot and sf_hot). With the earlier driver stage
they were 0.693 mV, -0.432 mV and -1.074 mV.

.. list-table:: Mismatch spans over 40 samples, mV
   :header-rows: 1
   :widths: 14 20 20 20

   * - Corner
     - pedestal_neg
     - pedestal_zero
     - pedestal_pos
   * - tt_27
     - +0.147 to +0.420
     - -0.324 to -0.042
     - -0.784 to -0.513
   * - tt_cold
     - +0.142 to +0.415
     - -0.327 to -0.041
     - -0.780 to -0.512
   * - tt_hot
     - +0.149 to +0.422
     - -0.322 to -0.042
     - -0.784 to -0.513
   * - ss_cold
     - +0.099 to +0.330
     - -0.283 to -0.045
     - -0.646 to -0.433
   * - ss_hot
     - +0.159 to +0.460
     - -0.363 to -0.054
     - -0.873 to -0.577
   * - ff_cold
     - +0.131 to +0.378
     - -0.292 to -0.033
     - -0.702 to -0.454
   * - ff_hot
     - +0.179 to +0.498
     - -0.370 to -0.042
     - -0.908 to -0.591
   * - sf_cold
     - +0.144 to +0.396
     - -0.292 to -0.030
     - -0.717 to -0.465
   * - sf_hot
     - +0.194 to +0.515
     - -0.369 to -0.039
     - -0.922 to -0.603
   * - fs_cold
     - +0.072 to +0.296
     - -0.281 to -0.048
     - -0.615 to -0.404
   * - fs_hot
     - +0.144 to +0.438
     - -0.361 to -0.058
     - -0.850 to -0.568

3.3 Hand Check
--------------

The test benches-6.3 splits the pedestal of side p at 0 V and tt_27 into the
switch's share and the dummy's share and compares each with a hand figure. A
second run with t_no = 4 us lets the dummy turn on only after the 77 us
reading, so it gives the switch's share alone, and the dummy's share is the
difference of the two runs. The hand figures take the threshold voltage,
the overlap capacitance and the oxide capacitance from a run of lone
nfet_01v8 devices of the switch's and the dummy's size at tt, 27 C, which
gave Vth = 0.869 V at 0.6 V source-bulk voltage, 0.123 fF of overlap on each
side of a 0.5 um finger and 7.59 fF/um2. Because the gate edge is slow, the
switch's channel charge returns to the input, and only the fall of the gate
below vin + Vth couples through the overlap and the extracted gate-to-outp
wiring. The dummy draws its channel charge W L Cox (Vdd - vhold - Vth) and
its overlap charge over the whole supply. Both are divided by the 1.025 pF
hold node.

The figures below are those that benches-6.3 printed on 2026-12-25 with the
reordered driver stage.

.. list-table:: Pedestal shares of side p at 0 V and tt_27, mV
   :header-rows: 1
   :widths: 20 16 16 16

   * - Share
     - Hand
     - Bench
     - Ratio
   * - switch
     - -0.963
     - -1.097
     - 1.140
   * - dummy
     - +1.133
     - +1.176
     - 1.039
   * - net
     - +0.170
     - +0.079
     -

Each share passes while the two agree in sign and within a factor of 1.5.
The switch's share reads 14 % above the hand figure, because with a 114 ns
edge on 1 pF the switch is not fully in the slow regime and some of its
channel charge still reaches the hold node. With the earlier driver stage,
whose fall began with a fast step, it read -1.246 mV, 29 % above.

The net pedestal is the small difference of the two shares. The test
benches-6.4 adds to the hand shares the channel charge that the slow edge
still leaves on the hold node, 0.209 of it by the slow-edge partition of the
grainhold Distortion Model (Section 2.1) at a 100 ns fall, or -0.084 mV. It
passes while the net pedestal agrees with that sum in sign and within a
factor of 2. On 2026-12-25 it read +0.086 mV by hand against +0.079 mV on
the bench. With the earlier driver stage the bench read -0.070 mV, of the
other sign, and the test failed.


3.4 Five Hundred Mismatch Samples
---------------------------------

``make mc-full`` runs the three mismatch rows with 500 fixed-seed samples at
each of the eleven corners, outside CI. It ran once, on 25 December 2026 from
07:44 UTC, as ``signoff sim signoff/grainhold.toml pedestal --samples 500
--corner`` followed by the eleven corners. Its 5511 runs took 37 min on eight
cores, which other simulations shared for the first part of the run. That
run was made with the earlier driver stage (grainhold Clock, Section 2.1)
and has not been rerun since the stage was reordered, so its figures are
those of the earlier stage. No run failed and every row was met. The worst
figures were 0.668 mV for pedestal_neg and -1.070 mV for pedestal_pos, both
at sf_hot, and -0.403 mV for pedestal_zero at ff_hot, each within 0.03 mV of
the 40-sample figure of the earlier stage. Sigma lies between 0.029 mV and
0.065 mV. The spans are given below.

.. list-table:: Mismatch spans over 500 samples with the earlier driver stage, mean - 3 sigma to mean + 3 sigma, mV
   :header-rows: 1
   :widths: 14 20 20 20

   * - Corner
     - pedestal_neg
     - pedestal_zero
     - pedestal_pos
   * - tt_27
     - +0.171 to +0.482
     - -0.342 to -0.030
     - -0.845 to -0.527
   * - tt_cold
     - +0.118 to +0.461
     - -0.338 to -0.035
     - -0.827 to -0.477
   * - tt_hot
     - +0.206 to +0.492
     - -0.343 to -0.027
     - -0.856 to -0.560
   * - ss_cold
     - -0.000 to +0.329
     - -0.261 to -0.067
     - -0.658 to -0.318
   * - ss_hot
     - +0.157 to +0.502
     - -0.370 to -0.052
     - -0.918 to -0.566
   * - ff_cold
     - +0.152 to +0.441
     - -0.314 to -0.016
     - -0.761 to -0.466
   * - ff_hot
     - +0.313 to +0.617
     - -0.403 to -0.013
     - -1.027 to -0.714
   * - sf_cold
     - +0.213 to +0.490
     - -0.323 to -0.005
     - -0.808 to -0.529
   * - sf_hot
     - +0.356 to +0.668
     - -0.402 to -0.011
     - -1.070 to -0.756
   * - fs_cold
     - -0.045 to +0.278
     - -0.251 to -0.076
     - -0.608 to -0.274
   * - fs_hot
     - +0.110 to +0.457
     - -0.357 to -0.065
     - -0.875 to -0.517


4. Droop Testbench
==================

4.1 Method
----------

benches/droop.sp holds +0.4 V when phi falls at 25 us and swings the input
to -0.4 V at 37.5 us. droop_mv is the magnitude of the change of the held
difference from 27 us to 48 us, scaled from that 21 us window to the 25 us
hold. The window opens 1.5 us after phid rises and closes 1.5 us before phid
falls. ngspice places gmin across every junction, and at its default of
1e-12 S the four junctions on a hold node drain 0.8 V by 3 uV/us, more than
the junctions' own leakage at any corner. The deck therefore sets gmin to
1e-15 S. Both readings are taken as residues about a first coarse reading,
because meas keeps seven digits. The parameter step = 0 holds the input
still, and still = 1 holds phid high from the start.

droop_mv is listed in the bench's as_printed, because with a still input it
lies several decades below its limit.

4.2 Results
-----------

The table below was made by the whole ``signoff run signoff/grainhold.toml``
of 2026-12-25, and the still-input column by ``signoff sim
signoff/grainhold.toml droop --at step=0`` at the eleven corners on the same
day, both with the reordered driver stage. With the step the reading is the
feed-through of the input across the open switches, set by the -0.750 fF
of the sampler document's Section 3. It is largest at the hot corners, whose
MiM is smallest, and the earlier driver stage gave the same figures within
0.001 mV. With the input still the reading stays below 0.11 uV at every
corner, so the junction leakage is too small to resolve.

.. list-table:: Droop testbench on the extracted gh_th_diff, mV
   :header-rows: 1
   :widths: 16 20 20

   * - Corner
     - droop_mv, step
     - droop_mv, still input
   * - tt_27
     - 0.347
     - 4.0e-05
   * - tt_cold
     - 0.347
     - 3.9e-05
   * - tt_hot
     - 0.347
     - 7.9e-05
   * - ss_cold
     - 0.307
     - 3.4e-05
   * - ss_hot
     - 0.395
     - 1.1e-04
   * - ff_cold
     - 0.307
     - 2.5e-05
   * - ff_hot
     - 0.395
     - 9.1e-05
   * - sf_cold
     - 0.307
     - 3.4e-05
   * - sf_hot
     - 0.395
     - 8.8e-05
   * - fs_cold
     - 0.307
     - 1.4e-05
   * - fs_hot
     - 0.395
     - 1.0e-04

The test benches-6.2 runs the bench at tt_cold with the input still, once
as it stands and once with phid held high. Both read below 10 uV and agree
within 10 uV, so the window stays clear of both phid edges. On 2026-12-25
they read 0.039 uV both ways.


5. Run Times
============

The wall times below were measured on this machine with one ngspice thread
for each run, by rerunning each corner's deck alone from its run folder.
They were measured with the earlier driver stage (grainhold Clock,
Section 2.1) and have not been measured again since the reorder. One
`signoff sim` of a single corner took 4.2 s for either bench, and the eleven
corners together, which signoff runs side by side on eight cores, took 7.2 s
for settle and 9.0 s for supply. About 3 s of every run is model loading.

.. list-table:: Wall time of one run on the extracted gh_th_diff
   :header-rows: 1
   :widths: 16 24 24

   * - Bench
     - Range over the corners
     - tt_27
   * - settle
     - 2.7 s to 3.3 s
     - 2.8 s
   * - supply
     - 2.9 s to 3.4 s
     - 3.0 s

The tests in tests/benches.test took 13.7 s on the earlier stage, including
one run of each bench, a run of the gateload bench and the extraction of
gh_th_diff and gh_clkdrv. On 2026-12-25, with the reordered stage, they took
29 s while a sign-off run shared the eight cores, so that figure does not
measure the tests alone.


6. Crossings
============

The specification pairs cold with the high passive corner and hot with the
low one. studies/crossings.toml adds the other pairings, and typical
processes with both passive corners, as twelve more corners. It also runs
ff_hot and ss_cold at 1.62 V, 10 % below 1.8 V and the low end of the kit's
1.8 V devices, where the phases of the testbench clock swing to the same
supply. `make crossings` runs the shortest testbenches at the fourteen
corners, once and outside CI, on the extracted netlists: settle, supply,
droop and pedestal without mismatch for gh_th_diff, settle_se for gh_th_se
and clkdrv for gh_clkdrv. The figures of gh_th_diff's settle and supply
testbenches are in the table below, made by the run of `make crossings` on
2026-12-25 with the reordered driver stage (grainhold Clock, Section 2.1).
Every row was met at the twelve corners at 1.8 V. At ss_cold_1v62 the
settling row and gh_th_se's se_settling row are missed (Section 6.1).

.. list-table:: Figures at the crossings, extracted gh_th_diff
   :header-rows: 1
   :widths: 16 16 12 14 12

   * - Corner
     - settle_mv
     - tau_ns
     - ron_kohm
     - idd_ua
   * - tt_cold_low
     - 9.0e-08
     - 5.78
     - 6.69
     - 0.2021
   * - tt_cold_high
     - 2.2e-08
     - 7.51
     - 6.69
     - 0.2021
   * - tt_hot_low
     - 2.7e-09
     - 4.67
     - 5.27
     - 0.2086
   * - tt_hot_high
     - 5.1e-08
     - 5.99
     - 5.27
     - 0.2086
   * - ss_cold_low
     - 1.3e-07
     - 11.74
     - 13.86
     - 0.2019
   * - ss_hot_high
     - 1.2e-07
     - 9.43
     - 8.42
     - 0.2042
   * - ff_cold_low
     - 1.1e-08
     - 3.70
     - 4.23
     - 0.2024
   * - ff_hot_high
     - 2.3e-08
     - 4.36
     - 3.83
     - 0.2314
   * - sf_cold_low
     - 1.5e-08
     - 2.68
     - 3.03
     - 0.2020
   * - sf_hot_high
     - 2.9e-08
     - 3.70
     - 3.26
     - 0.2044
   * - fs_cold_low
     - 1.7e-07
     - 23.18
     - 27.71
     - 0.2022
   * - fs_hot_high
     - 6.4e-08
     - 12.54
     - 11.26
     - 0.2239
   * - ff_hot_1v62
     - 1.4e-07
     - 13.20
     - 15.47
     - 0.2234
   * - ss_cold_1v62
     - 2.167
     - 529.4
     - 921.0
     - 0.2011

The drivers met their own rows at all fourteen corners, with clkdrv_bias
from 0.200 uA (ss_cold_1v62) to 0.230 uA (ff_hot_high), clkdrv_edge from
105.0 ns (ff_hot_1v62) to 117.6 ns (fs_hot_high) and clkdrv_edge_dummy from
101.8 ns (ff_hot_1v62) to 114.0 ns (fs_hot_high). droop_mv read 0.307 mV to
0.395 mV, at worst at sf_cold_low, and ped_max_mv read 0.371 mV to
0.759 mV, at worst at sf_cold_low. At 1.62 V droop_mv read 0.395 mV
(ff_hot_1v62) and 0.307 mV (ss_cold_1v62), and ped_max_mv 0.664 mV and
0.371 mV. The settle testbench of gh_th_se met its row at every corner but
ss_cold_1v62, where it read 2.054 mV (grainhold Sampler Variants,
Section 1.2); elsewhere it read at most 4.0e-06 mV. Every bench runs even
after another misses a row, and the target fails at its end while any row
is missed.

6.1 Settling at Low Supply
--------------------------

At ss_cold_1v62 the switch is nearly off at the top of the input range.
The settle testbench measures 921 kOhm at 0.8 V, against 13.9 kOhm at
ss_cold_low with the full supply, so the time constant grows from 11.7 ns
to 529 ns and 2 us leave 2.167 mV of the step, against a limit of 0.2 mV.
The earlier driver stage, whose gate rises were shorter, left 1.979 mV
there. The gate drive is vdd less the input, and 0.18 V less supply takes
most of the overdrive that the switch has at 0.8 V on the slow process at
-40 C. The row needs a time constant below 241 ns, so a switch about four
times wider would meet it at about four times the channel charge. That
change was neither made nor simulated, and the row stays on the open list
as a crossing row with its figure. A bootstrapped switch, planned for the
next release, removes the dependence on the input.


7. FFT Testbench
================

7.1 Method
----------

benches/fft.sp drives each input with a sine of 0.2 V peak about 0.6 V, in
opposite phase, so the differential input is full scale, 0.8 V
peak-to-peak, at fin = fin_bin / 128 x 20 kHz; the specification runs it at
fin_bin = 13 and 61. A trnoise source in series with each input stands in
for the switch's thermal noise, which a transient does not simulate. Before
the transient the control block sizes it as design review DR8 asks:

- ``.noise`` of v(outp, outn) in track mode, 1 Hz to 100 GHz, gives the
  held noise as the kit's devices give it (fft_noise_uv);
- an AC test current into outp gives the hold node's capacitance as
  Im(Y) / w at 1 kHz, and so sqrt(2 kT / C) (fft_ktc_uv);
- a transient of the first 25.5 us finds where the switch's gate net falls
  through 1.45 V, the middle of the range over which the switch opens, and
  so the fraction x of the 1 us trnoise grid at which each sample is taken
  (noise_grid_x). ngspice joins trnoise points by straight lines, so a
  sample there holds sqrt((1 - x)^2 + x^2) of the amplitude.

The amplitude of each source is the larger of the two noise figures,
divided by sqrt(2) for the two inputs and by that factor (trnoise_na_uv).
After ``alterparam`` and ``reset`` the transient runs 132 periods. The held
differential voltage is read 2 us before the end of each hold, at 48 us of
each 50 us period, which is 1.5 us before phid falls and 23 us after phi
falls, and the first 4 periods are dropped. The 128 samples go to
fft_samples.txt, and a run that stops short writes none.

The post script benches/fft.tcl takes a 128-point DFT (tcllib
math::fourier) and prints, with DC left out of every figure:

.. list-table:: Figures of the fft testbench
   :header-rows: 1
   :widths: 16 60

   * - Figure
     - Definition
   * - sfdr_db
     - fundamental over the largest other bin of 1 to 64
   * - out_vpp
     - twice the amplitude of the fundamental, in volts
   * - hd2_db, hd3_db
     - second and third harmonic against the fundamental, each folded into
       bins 0 to 64 (at fin_bin = 61 they fall in bins 6 and 55)
   * - sndr_db
     - fundamental over the sum of every other bin of 1 to 64
   * - sfdr_clean_db
     - at tt_27 only: sfdr_db of a second transient of the same deck with
       noise_on = 0, which the post script runs in the same run folder

A record that is not 128 rows of index and value, a value that is not a
finite number, a fin_bin whose harmonics fold onto the fundamental, and a
failed clean run each stop the post script with an error and no figure.
tests/fft.test holds 33 cases: synthetic records with spurs at -65 dBc and
at -59.9 dBc, two spurs of unequal size in both orders, folded harmonics at
both fin bins, out_vpp and sndr_db by hand, and the refusals.

7.2 Time Step
-------------

The held samples are only as good as the steps around the switch's
opening. The transient therefore steps 5 ns from 24.99 us to 25.2 us of each
period, where the switch's gate net falls, and lets the step grow up to
100 ns elsewhere. benches/breakpoints.tcl writes benches/fft_breakpoints.sp,
a PWL source with a corner every 5 ns over that window that repeats each
period; ngspice takes a time point at each corner. After ``reset`` the deck
sets reltol = 1e-4. The step was chosen by the figures, against the same
deck at a 2 ns maximum step with no breakpoints, at fin_bin = 61 without
noise. HD2 lies below the largest other bin of every run, so sfdr_db and
hd3_db are the figures compared. The runs below were made on 2026-12-25 on
the extracted gh_th_diff with the reordered driver stage (grainhold Clock,
Section 2.1), each with one ngspice thread, several side by side on the
eight cores, so their wall times are longer than a run alone.

.. list-table:: hd3_db at fin_bin = 61 without noise (dBc)
   :header-rows: 1
   :widths: 36 12 12 12 12

   * - Step
     - tt_27
     - ss_cold
     - ff_hot
     - Wall time at tt_27
   * - 2 ns maximum (reference)
     - -90.06
     - -82.29
     - -95.07
     - 598 s
   * - 5 ns window, 100 ns maximum, reltol 1e-4 (chosen)
     - -90.12
     - -82.33
     - -95.08
     - 62 s
   * - 5 ns window, 100 ns maximum, default reltol 1e-3
     - -94.51
     - -82.68
     - -101.71
     - 57 s

The chosen step reads HD3 within 0.06 dB of the reference at all three
corners. At the default reltol the same window reads 4.5 dB low at tt_27
and 6.6 dB low at ff_hot, where HD3 lies 90 dB to 95 dB below a 0.4 V
fundamental, 7 uV to 13 uV. Runs on the earlier driver stage, whose HD3 was
-83 dBc, found the same: with the default reltol, neither a 2 ns or 1 ns
window, nor windows at all four gate edges, nor a window starting 290 ns
earlier moved HD3 at ff_hot by more than 0.05 dB, and a 50 ns, 20 ns or
10 ns maximum step by at most 0.33 dB, while reltol = 1e-4 moved it onto the
reference. A plain 100 ns step without the window read -82.60 dBc at tt_27
there against -83.38 dBc at 2 ns, unlike the 15 dB that the third review
measured on its own deck.

``reset`` drops the options that the control block has set, so the deck
sets gmin = 1e-15 and reltol = 1e-4 again after it. Before that was found,
the transients of the earlier driver ran at ngspice's default gmin of
1e-12, which moved out_vpp by 0.08 mV and HD3 by less than 0.05 dB.

spectrum-3.1 in tests/spectrum.test runs the deck at tt_27 without noise
and compares it with the 2 ns record kept in
tests/cases/fft/step_reference_tt_27_bin61.txt. The reference is the
extracted gh_th_diff of 2026-12-25 with the reordered driver stage, and has
to be made again when the layout changes.

7.3 Results
-----------

The whole ``signoff run signoff/grainhold.toml`` of 2026-12-25, with the
reordered driver stage (grainhold Clock, Section 2.1), met both rows at
every corner and fin bin. The noise is a fresh trnoise draw in every run, so
sfdr_db carries a random part. Without the noise the clean run at tt_27
reads sfdr_clean_db of 102.09 dB and 90.12 dB for fin_bin 13 and 61, so
with the reordered stage the noise, not the distortion, sets sfdr_db at
tt_27. With the earlier stage sfdr_clean_db read 84.53 dB and 84.12 dB.

.. list-table:: fft testbench on the extracted gh_th_diff
   :header-rows: 1
   :widths: 14 14 14 14 14

   * - Corner
     - sfdr_db, bin 13
     - sfdr_db, bin 61
     - out_vpp (V), least
     - sndr_db, least
   * - tt_27
     - 81.27
     - 81.53
     - 0.7991
     - 69.40
   * - tt_cold
     - 81.62
     - 82.42
     - 0.7991
     - 70.49
   * - tt_hot
     - 81.69
     - 82.93
     - 0.7991
     - 69.52
   * - ss_cold
     - 82.75
     - 78.70
     - 0.7992
     - 71.36
   * - ss_hot
     - 80.00
     - 79.31
     - 0.7990
     - 68.41
   * - ff_cold
     - 82.56
     - 82.67
     - 0.7992
     - 70.36
   * - ff_hot
     - 81.75
     - 80.03
     - 0.7989
     - 68.83
   * - sf_cold
     - 81.89
     - 82.45
     - 0.7991
     - 71.45
   * - sf_hot
     - 80.73
     - 80.67
     - 0.7989
     - 69.03
   * - fs_cold
     - 82.99
     - 77.22
     - 0.7993
     - 70.46
   * - fs_hot
     - 78.15
     - 78.57
     - 0.7990
     - 67.56

The least SFDR is 77.22 dB at fs_cold with fin_bin = 61, against at least
60 dB and the stretch target of 70 dB; the least swing is 0.7989 V, at
sf_hot with fin_bin = 13, against at least 0.78 V. The fault corner_fin adds
a -50 dBc spur to the record at ff_hot with fin_bin = 61 and nowhere else,
and the sfdr row must fail there.

7.4 Noise Sizing
----------------

Design review DR8 asks that the trnoise sources give the held samples the
hold nodes' kT/C. spectrum-2.1 runs the fft deck at ff_hot with a DC input
(swing = 0) for 400 kept periods: the held samples spread by 104.77 uV rms
against sqrt(2 kT / C) = 104.72 uV, a ratio of 1.000, within the 10 % that
the test allows. With 400 samples the estimate itself scatters by about
3.5 %.

7.5 Run Time and CI Budget
--------------------------

One FFT-length run at tt_27 took 30.8 s with noise and 32.3 s without, on
one core of this machine, by running the deck alone from its run folder;
about 3 s of it is model loading. These times and those below were measured
with the earlier driver stage (grainhold Clock, Section 2.1) and have not
been measured again since the reorder. The 22 runs of
``signoff sim signoff/grainhold.toml fft`` took 168 s on four cores, 624 s
of processor time, 28 s a run. CI runs the sfdr and swing rows once (22
runs and the clean run at tt_27 for both fin bins) and the sfdr row again
under corner_fin, 48 FFT-length runs of about 31 s: about 12.4 minutes on
two cores. tests/spectrum.test adds one FFT-length run, the 400-period run
at ff_hot and two noise runs, 108 s on two cores. Before this bench the
whole of .ci/run took 15.3 minutes on two cores, so the estimate is about
30 minutes; the closing note of the work gives the measured total.


8. Noise Testbench
==================

8.1 Method
----------

benches/noise.sp holds both inputs at 0.6 V with phi high at the operating
point, so the switches conduct. ``.noise`` of v(outp, outn), integrated by
ngspice from 1 Hz to 100 GHz, gives noise_uv, the noise that the opening
switch freezes onto the capacitors. An AC test current into each hold node
in turn gives its capacitance as Im(Y) / w at 1 kHz, where the node's
admittance is 1 / Ron + j w C, and ktc_uv = sqrt(kT (1 / C_outp +
1 / C_outn)) at the run's temperature.

8.2 Results
-----------

The table below was made by the whole ``signoff run
signoff/grainhold.toml`` of 2026-12-25, with the reordered driver stage. The
noise is taken in track mode, where the driver only holds the gate nets at
the rails, so the table agrees to the digits shown with the run of
``signoff sim signoff/grainhold.toml noise`` on the earlier stage, except
noise_uv at ff_cold (68.92 uV against 68.93 uV).

.. list-table:: noise testbench on the extracted gh_th_diff
   :header-rows: 1
   :widths: 14 14 14 14

   * - Corner
     - noise_uv
     - ktc_uv
     - C_outp (pF)
   * - tt_27
     - 83.71
     - 89.83
     - 1.0271
   * - tt_cold
     - 73.35
     - 79.17
     - 1.0270
   * - tt_hot
     - 91.75
     - 98.12
     - 1.0271
   * - ss_cold
     - 69.06
     - 74.45
     - 1.1613
   * - ss_hot
     - 98.04
     - 104.69
     - 0.9023
   * - ff_cold
     - 68.92
     - 74.47
     - 1.1608
   * - ff_hot
     - 97.76
     - 104.72
     - 0.9018
   * - sf_cold
     - 68.84
     - 74.47
     - 1.1607
   * - sf_hot
     - 97.75
     - 104.72
     - 0.9017
   * - fs_cold
     - 68.89
     - 74.45
     - 1.1614
   * - fs_hot
     - 97.90
     - 104.68
     - 0.9024

The noise row, at most 120 uV, is met at every corner, at worst 98.04 uV at
ss_hot; kT/C itself is at most 104.72 uV. The kit's nfet_01v8 reads 6.8 %
below kT/C at tt_27 in ``.noise``, as design review DR8 found.

8.3 Hand Check
--------------

spectrum-1.2 compares each node's capacitance with the MiM pair's nominal
value plus the node's extracted wiring, 1.0247 pF and 1.0249 pF against the
bench's 1.0271 pF and 1.0273 pF, as it printed on 2026-12-25 with the
reordered driver stage; the devices on the node add the other
2.4 fF. The test passes within 1 %, and it recomputes ktc_uv from the two
capacitances. spectrum-1.1 holds noise_uv between 3 % and 12 % below
ktc_uv at tt_27.

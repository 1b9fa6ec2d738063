==========================
grainhold Distortion Model
==========================

The distortion model predicts the harmonics of the nMOS sampler from the
sample-and-hold thesis (Chapter 4 and Section 5.1), with the device values
read from the kit's own model card at each corner. It is plain Tcl in model/
and has four parts.

.. list-table:: Files of the model
   :header-rows: 1
   :widths: 18 60

   * - File
     - What it does
   * - model/card.tcl
     - reads nfet_01v8 and pfet_01v8 from the kit's continuous model card,
       picks the bin of W and L, applies the corner's parameter file and the
       temperature, and gives BSIM4's threshold and channel conductance
   * - model/terms.tcl
     - the distortion terms, each a procedure that takes device parameters
       directly, and their combination
   * - model/sampler.tcl
     - the parameters of the product's switch, dummy and hold capacitor at a
       named corner
   * - model/sizing.tcl, model/predict.tcl
     - the two commands: switch and capacitor sizing, and the prediction at
       one operating point

Section 6 holds the model against ngspice on the extracted single-ended
sampler gh_th_se: nine points of amplitude and gate edge, the time-constant
term at the point where it dominates, and the pedestal of gh_th_diff and
gh_th_se against input level.


1. Model Card
=============

``card::device DEVICE W L CORNER TEMP`` reads
libs.tech/combined/continuous/models_fet.spice under PDK_ROOT through the
corner's section of the kit's library, evaluates every parameter expression
with the corner's parameter file, takes the bin that holds W and L as ngspice
does (the bin written last wins where two hold the same size) and returns
vth0 with the corner's shift, k1, k2 and their size terms, ndep, toxe, u0,
cgso, cgdo, cf and the junction parameters. phi_f is Vt ln(ndep / ni) with ni
at the temperature. The card excludes the diffusion resistance that the kit's
subcircuit adds outside the BSIM4 model (rsh times 0.28 squares, about
174 Ohm a finger side).

A missing kit, card or parameter file, a W or L outside every bin, a device
the card does not hold, an unknown corner and an expression the reader cannot
evaluate each stop it with an error that names the cause (tests/card.test,
groups 3 and 4). tests/card.test compares its k1, k2, vth0 and toxe with the
values ngspice evaluates for nfet_01v8 0.5/0.15 um at ss and pfet_01v8
1/0.15 um at ff, within 1 % (card-6.1, card-6.2).

``card::threshold`` and ``card::conductance`` follow BSIM4's threshold
(short-channel, narrow-width and DIBL terms) and its channel conductance at
small drain bias, including weak inversion. The threshold agrees with
ngspice within 5 mV at every corner and input (card-7.2) and the
conductance with ngspice's gds within 10 % (card-7.3).


2. Terms
========

Every term takes a dictionary of device parameters, so each also runs on the
thesis's 0.18 um example of Table 5.1 (tests/terms.test, terms-7.1). Every
harmonic is returned as a ratio to the fundamental and as a pair of sine and
cosine coefficients, so that the terms add with their phases. The product's
terms are expanded around the 0.6 V common mode.

.. list-table:: Terms of the model
   :header-rows: 1
   :widths: 18 40 22

   * - Procedure
     - What it computes
     - Thesis
   * - terms::charge_thesis
     - HD2 = a K1 sqrt(2 phi_f) / 16 (A / 2 phi_f)^2 and
       HD3 = a K1 sqrt(2 phi_f) / 64 (A / 2 phi_f)^3 as amplitudes in volts,
       a = W L Cox / (2 C_L), and the same divided by A as ratios; labelled
       the thesis form
     - Eq. 4.6 to 4.9
   * - terms::pedestal, terms::charge
     - the pedestal of the circuit as drawn at one input, and its cubic fit
       over the input range with the harmonics it adds
     - Section 2.8.1, with the dummy added
   * - terms::sampling
     - the thesis form of the sampling-time error, and the opening instant of
       each sample solved implicitly
     - Eq. 4.23 to 4.30, corrected
   * - terms::tau
     - tau(v) = C_Tot(v) / g_ds(v) and quasi-static tracking projected onto
       its harmonics; tau0, tau1 and tau2 of a quadratic fit reported beside
     - Eq. 4.48 to 4.55, corrected
   * - terms::combine
     - the sum of the terms' harmonics with their phases, single-ended or
       differential, the largest term of each harmonic, and SFDR
     - Section 4.2

2.1 Charge Injection
--------------------

The thesis form is kept exactly as printed, expanded around 0 V. The model's
own form is the pedestal of the circuit as drawn: the switch's channel
charge W L Cox (VDD - vin - Vth(vin)), of which the share f stays on the hold
node; the overlap feed-through Cov; and the half-size dummy, which turns on
after the switch has opened and takes its channel charge and twice its
overlap charge from the node. The share f follows the slow-edge charge
partition of a switch fed from a low-impedance source,
f = sqrt(pi U C_L / (2 beta)) / (2 V_HT) with U = VDD / tTr and
beta = u0 Cox W / L. Once f reaches one half the edge counts as fast and the
charge splits evenly. With a slow edge, only the part of the gate's fall
below vin + Vth couples through the overlap onto the held value. The pedestal
is fitted by a cubic over the input range, and the held value vin + p(vin)
is projected onto its harmonics.

2.2 Sampling-Time Error
-----------------------

The thesis form is dt' = -(tTr A / VDD) sin(w t_r), with HD2 = e / 2 and
HD3 = e^2 / 8 for e = A w tTr / VDD, and the same with e scaled by the
body-effect slope (1 + s1) of Vth(vin). The model's own form solves each
sample's opening instant, VDD (1 - (t - t_d) / tTr) = vin(t) + Vth(vin(t)),
by Newton's method with the card's Vth slope s1 and curvature s2 around the
common mode, and projects the input at those instants onto its harmonics.
tTr is the time the gate would take to fall the full VDD at the slope it has
where the switch opens. For a fixed threshold the solve gives HD2 = e / 2 and
HD3 = 3 e^2 / 8 (terms-4.2); the explicit delay of the thesis gives e^2 / 8,
9.54 dB lower (terms-4.3).

2.3 Time Constant
-----------------

C_Tot(v) follows Eq. 4.63 with the card's junction form: the hold capacitor,
half the switch's channel capacitance and its body-effect share, the switch's
overlap and its junction on the node, and the dummy's two overlaps and two
junctions, since the dummy is off while the switch tracks. g_ds(v) is
u0 Cox W / L (VDD - v - Vth(v)), with u0 fitted so that g_ds at the common
mode equals the card's BSIM4 conductance of both fingers. Quasi-static
tracking, vout = vin - tau(vin) dvin/dt with tau(v) = C_Tot(v) / g_ds(v), is
projected onto its harmonics from tau(v) itself on the phase grid. For a
quadratic tau0 + tau1 x + tau2 x^2, x = v - 0.6 V, it gives HD2 = A w tau1 / 2
and HD3 = A^2 w tau2 / 4 (terms-5.2), and the term reports that fit with
Eq. 4.54 and 4.55 beside it. The term first took its harmonics from the fit;
at ss_cold, where tau rises about thirty times towards 0.8 V input, the fit
missed tau(v) by a factor of 2 and more at the ends of the range and put
HD3 8.4 dB above the track-only run of Section 6.2, beyond a factor of 2.

2.4 Combination
---------------

``terms::combine`` adds the terms' sine and cosine coefficients, so terms in
phase add and terms in antiphase subtract (terms-6.1), names the largest term
of each harmonic and sets SFDR by the larger harmonic (both picked in both
orders, terms-6.2 and terms-6.3). With -differential it combines the
difference of the two sides, driven in antiphase, in which every even
harmonic cancels.


3. Corrections to the Thesis
============================

.. list-table:: Where the model departs from the thesis, and why
   :header-rows: 1
   :widths: 22 56

   * - Thesis
     - Correction and reason
   * - Eq. 4.8 and 4.9 print amplitudes in volts
     - the model returns ratios to the fundamental, the amplitude divided by
       A (terms-1.2), and keeps the amplitudes beside them
   * - Eq. 4.6 to 4.9 expand around 0 V
     - the model's own charge term is expanded around the 0.6 V common mode,
       where 2 phi_f becomes 2 phi_f + VCM
   * - Eq. 4.8 and 4.9 take half the channel charge and no dummy
     - the circuit as drawn has a slow gate edge, which leaves only the share
       f of the channel charge on the node, and a half-size dummy, which
       takes charge back (design review DR1)
   * - Eq. 4.23 to 4.29 take the delay explicitly, from the nominal instant
     - the opening instant is solved implicitly; HD3 is three times the
       explicit form for a fixed threshold (design review DR2, second review
       case 1)
   * - Eq. 4.30 prints GD 20 log10(pi) - 4 = 5.94 dB above the inverse of
       Eq. 4.29
     - the model uses Eq. 4.29 and prints Eq. 4.30 beside it; terms-7.1
       checks the offset on the thesis's example
   * - Eq. 4.47 drops the phase of 1 / (1 + j w tau), which makes the
       time-constant distortion second order in w tau, and Eq. 4.54 then
       loses the factor w^2 tau0^2
     - the model uses first-order quasi-static tracking (design review DR8)
   * - Eq. 4.3 with K1 and K2 of the 0.18 um process (Appendix C gives
       neither; 0.53 V^0.5 and -0.0186 are BSIM3v3's defaults)
     - K1 and K2 are read from the card per corner, but the short-channel
       terms of BSIM4 move the threshold of a 0.15 um finger by about 0.3 V
       and scale its body effect, so vth0, K1 and K2 of Eq. 4.3 are fitted to
       the card's BSIM4 threshold over 0.3 V to 0.9 V within 5 mV
       (sampler::threshold_fit, model-1.1)
   * - Eq. 5.1 with mun Cox (VDD - Vth) / L
     - the card's conductance per unit width at the highest input, because at
       the cold slow corners the switch conducts there only just above or
       below its threshold, where the square law fails (model-2.1a compares
       the two where the switch is well on)


4. Sizing
=========

``tclsh model/sizing.tcl`` evaluates Eq. 5.1 at the highest input, 0.8 V, at
every corner. The resolution n follows from the settling row of the
specification, 2^(n + 1) = 0.8 V / 0.2 mV, so n = 10.97, and f_clk becomes
1 / (2 x 2 us), the settling time of the row. C_Tot includes the switch's and
the dummy's capacitances at the corner's MiM value. It then checks the hold
capacitor against the noise row, differential kT/C at 85 C on the low MiM
corner of at most 120 uV. The run of 2026-12-25 printed the table below.

.. list-table:: Least switch width by Eq. 5.1 at 0.8 V input (tclsh model/sizing.tcl)
   :header-rows: 1
   :widths: 12 14 16 14 14

   * - Corner
     - VDD - v - Vth (V)
     - g_ds per width (uS/um)
     - C_Tot (pF)
     - least W (um)
   * - tt_27
     - 0.1073
     - 183.5
     - 1.0011
     - 0.0226
   * - tt_cold
     - 0.0592
     - 153.5
     - 1.0011
     - 0.0270
   * - tt_hot
     - 0.1490
     - 196.2
     - 1.0011
     - 0.0212
   * - ss_cold
     - 0.0159
     - 73.1
     - 1.1352
     - 0.0644
   * - ss_hot
     - 0.1039
     - 121.3
     - 0.8761
     - 0.0300
   * - ff_cold
     - 0.0919
     - 246.9
     - 1.1350
     - 0.0191
   * - ff_hot
     - 0.1802
     - 273.8
     - 0.8759
     - 0.0133
   * - sf_cold
     - 0.1564
     - 350.3
     - 1.1350
     - 0.0134
   * - sf_hot
     - 0.2463
     - 324.2
     - 0.8759
     - 0.0112
   * - fs_cold
     - -0.0381
     - 36.3
     - 1.1352
     - 0.1296
   * - fs_hot
     - 0.0517
     - 90.2
     - 0.8761
     - 0.0403

The worst corner is fs_cold, where the switch is below its threshold at
0.8 V input and still conducts 36 uS/um in weak inversion; Eq. 5.1 asks for
0.13 um there. Settling therefore does not set the width: the half-size
dummy is one finger of W / 2 and can be no narrower than the kit's least
width of 0.42 um, so the pick is two fingers of 0.42 um, W = 0.84 um,
L = 0.15 um. The MiM pair's nominal 0.9999 pF is 0.8749 pF at the low corner,
where the differential kT/C at 85 C is 106.3 uV, within the 120 uV of the
noise row; the least capacitance that meets it is 0.6868 pF.

The generators do not draw the pick. gh_swpair and gh_swsingle draw two
fingers of 0.5 um, W = 1 um, 0.16 um (19 %) wider than the pick, at the
picked L of 0.15 um; gh_mimpair and gh_mimsingle draw four units of
11.03 um a side, 0.9999 pF, 0.3131 pF (46 %) above the least capacitance.
tests/model.test, model-2.11, reads both generators' defaults and holds them
against the pick with these margins. Why not the pick:

- The switch was drawn at the starting point of the plan (grainhold
  architecture, Section 1.4) before the model existed. A 0.84 um switch
  would leave settling, the row that grows with the switch's resistance,
  with 16 % less conductance where it already misses: at ss, -40 C and
  1.62 V the settle bench reads 2.167 mV against 0.2 mV
  (crossing:settling:ss_cold_1v62). Every drawn and simulated row of three
  cells would also have to be signed off again.
- The capacitor stays at the plan's 1 pF because the least capacitance
  meets the noise row at the low MiM corner with no margin left, while the
  plan keeps the 11 % between 106.3 uV and 120 uV for the hold node's
  parasitics and for the switch's own noise, and because the pedestal, the
  feed-through and the droop all fall in proportion to the capacitance.

The sizing is made at 1.8 V. At 1.62 V the crossings of the specification
put the switch at ss, -40 C further below its threshold, and the settle bench
misses its row there (crossing:settling:ss_cold_1v62 in signoff/pending);
the model has not yet been run at that supply.


5. Predictions
==============

``tclsh model/predict.tcl -corner C -temp T -amp A -edge tTr -fin_bin N -w W -l L``
prints one name = value line a figure. Options -fingers (2), -passives (nom),
-dummy (W / 2) and -cload (the MiM pair at the passive corner) describe the
switch and node as drawn. A bad or missing argument prints the usage and
exits with 2; a point where the switch does not conduct over the input range
prints the error and exits with 1.

The table gives the product's switch, W = 1 um in two fingers and
L = 0.15 um, at A = 0.2 V single-ended peak, fin_bin = 61 (9.53 kHz) and
tTr = 100 ns, from these commands, run on 2026-12-25 after the time-constant
term was changed to project tau(v) itself (Section 2.3)::

    tclsh model/predict.tcl -corner tt -temp 27 -amp 0.2 -edge 1e-7 -fin_bin 61 -w 1e-6 -l 0.15e-6 -passives nom
    tclsh model/predict.tcl -corner ss -temp -40 -amp 0.2 -edge 1e-7 -fin_bin 61 -w 1e-6 -l 0.15e-6 -passives high
    tclsh model/predict.tcl -corner ff -temp 85 -amp 0.2 -edge 1e-7 -fin_bin 61 -w 1e-6 -l 0.15e-6 -passives low

.. list-table:: Predicted distortion of the product's switch (dBc unless named)
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt_27
     - ss_cold
     - ff_hot
   * - hd2_dbc, single-ended
     - -67.34
     - -65.23
     - -67.90
   * - hd3_dbc, single-ended
     - -92.45
     - -77.91
     - -102.60
   * - sfdr_diff_db, differential (dB)
     - 92.45
     - 77.91
     - 102.60
   * - hd2_charge_dbc
     - -98.04
     - -81.88
     - -105.70
   * - hd2_sampling_dbc
     - -68.51
     - -68.48
     - -68.59
   * - hd2_tau_dbc
     - -85.35
     - -75.64
     - -90.29
   * - hd3_charge_dbc
     - -97.09
     - -84.29
     - -134.33
   * - hd3_sampling_dbc
     - -115.21
     - -114.90
     - -115.29
   * - hd3_tau_dbc
     - -93.60
     - -78.90
     - -100.81
   * - hd2_charge_thesis_dbc
     - -102.80
     - -104.13
     - -101.12
   * - hd3_charge_thesis_dbc
     - -127.33
     - -129.56
     - -124.71
   * - hd2_sampling_thesis_dbc
     - -69.56
     - -69.56
     - -69.56
   * - hd3_sampling_thesis_dbc
     - -145.14
     - -145.14
     - -145.14
   * - dt_peak_s (ns)
     - 12.60
     - 12.64
     - 12.48
   * - dt_peak_thesis_s (ns)
     - 11.11
     - 11.11
     - 11.11
   * - vth_cm_v (V)
     - 0.8689
     - 0.9598
     - 0.7980
   * - pedestal_mv at 0.6 V (mV)
     - 0.2024
     - 0.1078
     - 0.3090
   * - partition, share of the channel charge
     - 0.2065
     - 0.2818
     - 0.1648

Single-ended, the sampling-time term sets HD2 at every corner. In the
differential sampler HD2 cancels and HD3 sets SFDR; the time-constant term
dominates it, most at ss_cold, where the switch at 0.8 V input is only 16 mV
above its threshold. The thesis form of charge injection differs from the
circuit-as-drawn term in HD2 by 4.8 dB below it at tt_27, 22.3 dB below at
ss_cold and 4.6 dB above at ff_hot, because the slow-edge share and the dummy
change the pedestal's slope against input, which Eq. 4.8 does not describe.

The pedestal the model predicts at tt_27 (+0.20 mV) has the sign of the
pedestal bench's side p on the extracted gh_th_diff (+0.079 mV, 2026-12-25,
grainhold Sampler Testbenches, Section 3.3) but is 2.6 times larger. The test
benches-6.4, which adds the model's slow-edge channel share to hand shares
built from the extracted overlaps, agrees with the bench within a factor of
2 and in sign; with the earlier driver stage, whose fall began with a fast
step, the bench read -0.070 mV and the test failed. The predictions above
are of the schematic, with no wiring; Section 6.3 holds the model with the
extraction's wiring against the pedestal at nine input levels.


6. Agreement with ngspice
=========================

The model is held against ngspice on the extracted netlists that signoff sim
runs, each term at a point where it dominates: the sampling-time term at the
nine points of Section 6.1, the time-constant term in Section 6.2 and charge
injection through the pedestal in Section 6.3. A figure agrees when it lies
within a factor of 2 of the model's, 6.02 dB for a harmonic; a ratio of the
wrong sign never agrees. A harmonic that lies below its record's floor, the
largest bin other than DC, the fundamental and harmonics 2 to 5, cannot be
compared and is listed as undecided, never as a pass (studies/compare.tcl).
Every comparison outside its bound stays in signoff/pending as a
model:agreement row with both figures.

The model of the circuit as drawn takes two figures from the run's own
extraction: the gate edge (below) and the wiring capacitance from the
switch's and the dummy's gate nets onto the hold node, which adds to the
overlap shares of the pedestal (``sampler::wiring``, the keys cwg and cwd of
``terms::pedestal``; terms-2.6). Without the wiring the model missed the
pedestal at the common mode by 0.16 mV to 0.22 mV at every corner of both
cells: in gh_th_diff the extraction couples gate_dummy 0.077 fF more onto
outn than onto outp, which alone sets -0.18 mV of differential pedestal at
0 V that a symmetric schematic cannot give.

6.1 Nine Points on gh_th_se
---------------------------

``make study-model`` runs studies/model_se.sp on the extracted gh_th_se at
tt_27 with fin_bin = 61 and noise off, at A = 0.05, 0.1 and 0.2 V peak and
gate falls of 0.25, 1 and 4 us (90 % to 10 %, scaled to the full swing). Each
fall is set by ibias, searched as make study-se-edge searches it: from
9.9 fC / edge, rescaled by the measured fall until it lies within 15 % of the
target. The gate does not fall as a clean ramp (design review TR1), so the
model is given the edge that the gate's mean slope implies between the
levels at which the highest and the lowest input open, vin + Vth(vin) from
the model's threshold: VDD over that slope. Both edges are listed.

dt' is read from ngspice per sample: the deck saves the threshold voltage
vth of one switch finger (X13 of the extraction, which the study checks
joins in, gate and out) and measures the instant at which
v(gate) - v(in) - vth falls through zero in each period. Less the mean of
those instants, that signed series is held against the model's per-sample
series from ``terms::sampling_series`` at the same nominal phases: the
least-squares gain of ngspice's series on the model's must lie between 0.5
and 2, so a wrong sign fails, and the largest magnitude against the model's
dt_peak_s. The held samples are read as their difference from the input at
the opening instant and the instants from a trigger 20 us into the period,
because ngspice's meas keeps seven digits of its result.

.. image:: plots/model_hd.png
   :alt: HD2 and HD3 of gh_th_se against the gate edge, model and ngspice

The plot is drawn by ``gnuplot studies/model_hd.gp`` (run by make
study-model and make plots) from doc/plots/model_points.dat, which make
study-model writes.

.. study-model begin: written by make study-model; do not edit by hand

Each row is one run of studies/model_se.sp on the extracted gh_th_se at tt_27,
fin_bin = 61, noise off, beside the model at the opening edge the run
measured. Harmonics in dBc; diff is ngspice less the model, and a factor of 2
is 6.02 dB. The floor is the record's largest bin outside DC, the fundamental
and harmonics 2 to 5.

.. list-table:: Harmonics, model against ngspice (make study-model)
   :header-rows: 1

   * - A (V)
     - 90-10 fall (ns)
     - opening edge (ns)
     - HD2 model
     - HD2 ngspice
     - diff
     - HD3 model
     - HD3 ngspice
     - diff
     - floor
   * - 0.05
     - 251.8
     - 251.9
     - -72.15
     - -72.47
     - -0.32
     - -124.24
     - -117.63
     - +6.61 (miss)
     - -125.90
   * - 0.05
     - 1005.9
     - 1018.4
     - -60.30
     - -60.50
     - -0.2
     - -117.08
     - -116.58
     - +0.50 (undecided)
     - -112.36
   * - 0.05
     - 4029.1
     - 4152.7
     - -48.16
     - -48.36
     - -0.2
     - -92.73
     - -96.09
     - -3.36 (undecided)
     - -95.58
   * - 0.1
     - 251.2
     - 252.9
     - -66.08
     - -66.41
     - -0.33
     - -111.39
     - -105.08
     - +6.31 (miss)
     - -126.11
   * - 0.1
     - 1003.7
     - 1018.8
     - -54.27
     - -54.47
     - -0.2
     - -105.08
     - -102.80
     - 2.28
     - -112.45
   * - 0.1
     - 4020.5
     - 4136.9
     - -42.17
     - -42.33
     - -0.16
     - -80.76
     - -82.03
     - -1.27
     - -94.54
   * - 0.2
     - 250.3
     - 268.0
     - -59.49
     - -60.24
     - -0.75
     - -95.72
     - -91.10
     - 4.62
     - -125.67
   * - 0.2
     - 1000.2
     - 1049.8
     - -47.97
     - -48.39
     - -0.42
     - -92.52
     - -89.30
     - 3.22
     - -112.99
   * - 0.2
     - 4006.2
     - 4158.9
     - -36.10
     - -36.28
     - -0.18
     - -68.65
     - -70.10
     - -1.45
     - -98.03

.. list-table:: dt', the opening instant less its mean (make study-model)
   :header-rows: 1

   * - A (V)
     - 90-10 fall (ns)
     - peak model (ns)
     - peak ngspice (ns)
     - ratio
     - gain of ngspice on model
   * - 0.05
     - 251.8
     - 7.904
     - 8.099
     - 1.025
     - 1.017
   * - 0.05
     - 1005.9
     - 31.960
     - 32.718
     - 1.024
     - 1.016
   * - 0.05
     - 4029.1
     - 130.320
     - 133.260
     - 1.023
     - 1.014
   * - 0.1
     - 251.2
     - 15.889
     - 16.523
     - 1.04
     - 1.021
   * - 0.1
     - 1003.7
     - 64.018
     - 66.195
     - 1.034
     - 1.021
   * - 0.1
     - 4020.5
     - 259.950
     - 267.040
     - 1.027
     - 1.02
   * - 0.2
     - 250.3
     - 33.752
     - 36.516
     - 1.082
     - 1.007
   * - 0.2
     - 1000.2
     - 132.230
     - 139.863
     - 1.058
     - 1.015
   * - 0.2
     - 4006.2
     - 523.850
     - 541.822
     - 1.034
     - 1.021

Outside a factor of 2 or undecided:

- A = 0.05 V, edge 0.25 us: miss HD3, model -124.24 dBc, ngspice -117.63 dBc, floor -125.90 dBc
- A = 0.05 V, edge 1 us: undecided HD3, model -117.08 dBc, ngspice -116.58 dBc, floor -112.36 dBc
- A = 0.05 V, edge 4 us: undecided HD3, model -92.73 dBc, ngspice -96.09 dBc, floor -95.58 dBc
- A = 0.1 V, edge 0.25 us: miss HD3, model -111.39 dBc, ngspice -105.08 dBc, floor -126.11 dBc

.. study-model end

HD2 and dt' agree at every point, the gain of ngspice's series on the
model's within 2.1 % and its peak within 8.2 %; HD3 agrees at every point
where the sampling-time term or the edge is large. It misses at the fast
edge and small amplitudes, where ngspice's HD3 lies 6.3 dB and 6.6 dB above
the model's, and at A = 0.05 V it lies below the record's floor at 1 us and
4 us, so those two points are undecided. At the fast edge the input sampled
at ngspice's own opening instants alone (the instants of the run, no held
record) gives -102.28 dBc at A = 0.1 V and -115.01 dBc at A = 0.05 V,
against -118.86 dBc and -130.94 dBc from the
model's sampling term: the real opening instants hold more curvature against
the input than the solve with a linear ramp and the threshold's fitted
curvature gives, and the held record's own HD3 lies between the two. The
gate falls faster as it goes down the opening range (design review TR1);
the Verilog-A model, whose ramp first had one slope too, came within 1.2 dB
of the block's SFDR once its ramp bent by the slopes measured on the gate
(grainhold Verilog-A Model, Section 3), while the solve here keeps one slope.
Both misses and both undecided points stay in signoff/pending as
model:agreement rows.

6.2 Time Constant
-----------------

.. study-model-tau begin: written by make study-model-tau; do not edit by hand

The time-constant term is compared on the extracted gh_th_se at ss_cold, where the switch conducts least at the top of the input range. The switch is held on (phi at VDD, phid at 0 V), and the input is a 0.2 V peak sine about 0.6 V at 203.125 kHz, bin 13 of a 128-point record of the output taken every 0.5 us. HD2 and HD3 of the record must lie within a factor of 2 (6.02 dB) of terms::tau at the same amplitude and frequency. The floor is the largest bin of the record other than DC, the fundamental and harmonics 2 to 5, and a harmonic below it is undecided.

The comparison is given in the table below.

.. list-table:: Tracking distortion of gh_th_se at ss_cold, model and extracted netlist (make study-model-tau)
   :header-rows: 1

   * - Harmonic
     - Model (dBc)
     - ngspice (dBc)
     - Difference (dB)
     - Floor (dBc)
     - Verdict
   * - HD2
     - -49.07
     - -51.57
     - +2.51
     - -77.37
     - agree
   * - HD3
     - -52.33
     - -56.85
     - +4.52
     - -77.37
     - agree

The floor lies at bin 50, where harmonic 6 folds. Eq. 4.54 and 4.55 as printed give HD2 = +10.50 dBc and HD3 = +20.99 dBc, and from C2/C1 and C3/C1 they give -101.95 dBc and -97.47 dBc. These are listed for information and are not compared.

The sample one record after the first repeats it within 5.4e-12 V, so the track has settled.

The time constant of the hold node at three input levels is given in the table below. The model's C_Tot / g_ds is followed by the quadratic that terms::tau fits to it, and ngspice's is Im(1 / H) / w of the small-signal transfer H from in to out at the input frequency.

.. list-table:: Time constant of gh_th_se at ss_cold, model and extracted netlist (make study-model-tau)
   :header-rows: 1

   * - Input (V)
     - Model C_Tot / g_ds (ns)
     - Model fit (ns)
     - ngspice (ns)
   * - 0.4
     - 1.385
     - 4.935
     - 1.699
   * - 0.6
     - 2.703
     - 1.210
     - 2.947
   * - 0.8
     - 40.961
     - 21.146
     - 16.003

.. study-model-tau end

6.3 Pedestal against Input Level
--------------------------------

.. study-pedestal begin: written by make study-pedestal; do not edit by hand

The pedestal is read 2 us after phi falls, once the dummy has turned on,
on the extracted netlists at ibias = 100 nA, one input level a 50 us period
so that every sample follows a whole track. The model is given the gate
edge that the same run measures (VDD over the mean slope of the first fall
from 1.7 V to 1.2 V), and the wiring from the gate nets gate and
gate_dummy onto each hold node that the run's extraction holds
(sampler::wiring); in gh_th_diff the wiring differs between the sides,
which sets the differential value at 0 V. The value at the common mode
must lie within 0.1 mV of the model's and the least-squares slope over
the nine levels within a factor of 2 of it, with the same sign. The slope
of gh_th_diff is taken against the differential input, and the model's
differential pedestal is that of side p less that of side n.

The comparison at each corner is given in the table below.

.. list-table:: Pedestal against input, model and extracted netlist (make study-pedestal)
   :header-rows: 1
   :widths: 12 9 8 9 9 9 9 9 8 12

   * - Cell
     - Corner
     - Edge (ns)
     - At common mode, model (mV)
     - ngspice (mV)
     - Difference (mV)
     - Slope, model (mV/V)
     - ngspice (mV/V)
     - Ratio
     - Verdict
   * - gh_th_diff
     - tt_27
     - 164.8
     - -0.1817
     - -0.1782
     - 0.0034
     - -1.445
     - -1.163
     - 0.805
     - met
   * - gh_th_diff
     - ss_cold
     - 155.9
     - -0.1625
     - -0.1601
     - 0.0024
     - -1.234
     - -0.955
     - 0.774
     - met
   * - gh_th_diff
     - ff_hot
     - 169.2
     - -0.2053
     - -0.2003
     - 0.0050
     - -1.648
     - -1.358
     - 0.824
     - met
   * - gh_th_se
     - tt_27
     - 138.8
     - 0.4476
     - 0.4022
     - -0.0454
     - -1.303
     - -0.975
     - 0.748
     - met
   * - gh_th_se
     - ss_cold
     - 131.3
     - 0.3035
     - 0.2763
     - -0.0272
     - -1.028
     - -0.795
     - 0.774
     - met
   * - gh_th_se
     - ff_hot
     - 142.1
     - 0.6084
     - 0.5399
     - -0.0685
     - -1.419
     - -1.147
     - 0.808
     - met

The nine levels of gh_th_diff are listed below.

.. list-table:: Pedestal of gh_th_diff at each level (make study-pedestal)
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10

   * - Differential input (V)
     - tt_27, model (mV)
     - ngspice (mV)
     - ss_cold, model (mV)
     - ngspice (mV)
     - ff_hot, model (mV)
     - ngspice (mV)
   * - -0.40
     - 0.3966
     - 0.2852
     - 0.3033
     - 0.2155
     - 0.4543
     - 0.3417
   * - -0.30
     - 0.2519
     - 0.1717
     - 0.2380
     - 0.1308
     - 0.2892
     - 0.2083
   * - -0.20
     - 0.1073
     - 0.0563
     - 0.0913
     - 0.0342
     - 0.1243
     - 0.0735
   * - -0.10
     - -0.0372
     - -0.0605
     - -0.0356
     - -0.0634
     - -0.0405
     - -0.0630
   * - 0.00
     - -0.1817
     - -0.1782
     - -0.1625
     - -0.1601
     - -0.2053
     - -0.2003
   * - 0.10
     - -0.3261
     - -0.2959
     - -0.2894
     - -0.2568
     - -0.3700
     - -0.3376
   * - 0.20
     - -0.4706
     - -0.4126
     - -0.4163
     - -0.3542
     - -0.5348
     - -0.4738
   * - 0.30
     - -0.6151
     - -0.5279
     - -0.5647
     - -0.4506
     - -0.6997
     - -0.6085
   * - 0.40
     - -0.7598
     - -0.6419
     - -0.6286
     - -0.5385
     - -0.8647
     - -0.7411

The nine levels of gh_th_se are listed below.

.. list-table:: Pedestal of gh_th_se at each level (make study-pedestal)
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10

   * - Input (V)
     - tt_27, model (mV)
     - ngspice (mV)
     - ss_cold, model (mV)
     - ngspice (mV)
     - ff_hot, model (mV)
     - ngspice (mV)
   * - 0.40
     - 0.6984
     - 0.6137
     - 0.5237
     - 0.4579
     - 0.8949
     - 0.7821
   * - 0.45
     - 0.6352
     - 0.5589
     - 0.4682
     - 0.4077
     - 0.8227
     - 0.7206
   * - 0.50
     - 0.5724
     - 0.5051
     - 0.4130
     - 0.3622
     - 0.7509
     - 0.6593
   * - 0.55
     - 0.5098
     - 0.4530
     - 0.3581
     - 0.3186
     - 0.6795
     - 0.5988
   * - 0.60
     - 0.4476
     - 0.4022
     - 0.3035
     - 0.2763
     - 0.6084
     - 0.5399
   * - 0.65
     - 0.3856
     - 0.3541
     - 0.2491
     - 0.2374
     - 0.5377
     - 0.4820
   * - 0.70
     - 0.3239
     - 0.3087
     - 0.1950
     - 0.2003
     - 0.4672
     - 0.4270
   * - 0.75
     - 0.2625
     - 0.2658
     - 0.1373
     - 0.1668
     - 0.3971
     - 0.3751
   * - 0.80
     - 0.1557
     - 0.2250
     - 0.1373
     - 0.1433
     - 0.3272
     - 0.3263

.. study-pedestal end


7. Tests
========

tests/card.test (41 cases), tests/terms.test (34), tests/model.test (24),
tests/model_agreement.test (16), tests/tau_point.test (8),
tests/pedestal_study.test (25) and tests/plots.test (2) run in ``make test``.
Three of them run ngspice on the extracted gh_th_se: one point of
study-model (A = 0.2 V, 1 us edge, agreement-4.1), the time-constant point
(tau-4.1 and tau-4.2) and one corner of study-pedestal (tt_27,
pedestal_study-5.1 and 5.2). Among them: each term against a hand calculation at one
point; the ratio form of Eq. 4.8 at A = 0.2 V equal to the amplitude divided
by A (terms-1.2); the sampling-time HD2 at A = 0.2 V, fin_bin = 61 and
tTr = 100 ns of -69.6 dBc (terms-4.1, model-3.2); a switch just wider and just
narrower than the least width of Eq. 5.1 and a capacitor just above and just
below the least noise capacitance (model-2.2, model-2.4); the worst corner
picked in both orders (model-2.6); a garbled model card (card-4.1 to 4.3)
and a finger below the kit's least width (model-1.5), which fail; a harmonic
just inside and just past a factor of 2 either side, one below the floor,
and the floor picked with the larger stray tone at either bin
(agreement-1.1 to 1.5); a series of the wrong sign, which misses
(agreement-2.1, 3.4); the dt' peak of the simulated point against the hand
form tTr A (1 + s1) / VDD within 20 % (agreement-4.1); the extracted wiring
by hand (terms-2.6, model-3.7, pedestal_study-4.9 and 4.10); and the
generators' defaults against the sizing pick (model-2.11).

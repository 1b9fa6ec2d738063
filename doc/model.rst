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

The comparison of the model with ngspice at three amplitudes and three edge
times comes with the single-ended sampler and has not been run; it stays
listed in signoff/pending as brief:model:agreement.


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
     - tau(v) = C_Tot(v) / g_ds(v) fitted as tau0 + tau1 v + tau2 v^2, with
       HD2 = A w tau1 / 2 and HD3 = A^2 w tau2 / 4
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
mode equals the card's BSIM4 conductance of both fingers. tau(v) is fitted as
tau0 + tau1 x + tau2 x^2 with x = v - 0.6 V, and quasi-static tracking,
vout = vin - tau(vin) dvin/dt, gives HD2 = A w tau1 / 2 and
HD3 = A^2 w tau2 / 4. Eq. 4.54 and 4.55 are printed beside them.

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
L = 0.15 um. The product draws two fingers of 0.5 um (W = 1 um), above the
pick. The MiM pair's nominal 0.9999 pF is 0.8749 pF at the low corner, where
the differential kT/C at 85 C is 106.3 uV, within the 120 uV of the noise
row; the least capacitance that meets it is 0.6868 pF.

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
tTr = 100 ns, from these commands, run on 2026-12-25::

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
     - -67.24
     - -64.09
     - -67.87
   * - hd3_dbc, single-ended
     - -91.83
     - -74.63
     - -102.00
   * - sfdr_diff_db, differential (dB)
     - 91.83
     - 74.63
     - 102.00
   * - hd2_charge_dbc
     - -98.04
     - -81.88
     - -105.70
   * - hd2_sampling_dbc
     - -68.51
     - -68.48
     - -68.59
   * - hd2_tau_dbc
     - -84.60
     - -72.30
     - -89.87
   * - hd3_charge_dbc
     - -97.09
     - -84.29
     - -134.33
   * - hd3_sampling_dbc
     - -115.21
     - -114.90
     - -115.29
   * - hd3_tau_dbc
     - -92.74
     - -75.03
     - -100.32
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
step, the bench read -0.070 mV and the test failed. The model's own pedestal
is compared with ngspice by study-pedestal, a later part of the work.


6. Tests
========

tests/card.test (41 cases), tests/terms.test (33) and tests/model.test (22)
run in ``make test``. Among them: each term against a hand calculation at one
point; the ratio form of Eq. 4.8 at A = 0.2 V equal to the amplitude divided
by A (terms-1.2); the sampling-time HD2 at A = 0.2 V, fin_bin = 61 and
tTr = 100 ns of -69.6 dBc (terms-4.1, model-3.2); a switch just wider and just
narrower than the least width of Eq. 5.1 and a capacitor just above and just
below the least noise capacitance (model-2.2, model-2.4); the worst corner
picked in both orders (model-2.6); a garbled model card (card-4.1 to 4.3)
and a finger below the kit's least width (model-1.5), which fail.

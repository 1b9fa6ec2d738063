=======================
grainhold Design Review
=======================

grainhold is a micropower differential sample-and-hold on the SKY130 1.8 V
devices for the front end of a cortical-recording ADC. Its product cell,
gh_th_diff, tracks each input through an nfet_01v8 switch onto a 1 pF MiM hold
capacitor at 20 kS/s, with a half-size dummy switch on each hold node. This
section of the datasheet holds every finding raised against the plan, the fix
the plan takes, and the test or run that covers it. A finding is closed only
when its test exists and passes.

At this stage the library core, the primitives (gh_swpair and its one-sided
form gh_swsingle, gh_mimpair and gh_mimsingle, gh_ringp, gh_pmirror,
gh_nmirror, gh_inv, gh_tgate and gh_ringn), the gate drivers gh_clkdrv, the
product block gh_th_diff, the single-ended blocks gh_th_se and gh_th_tg, the XSPICE
non-overlap clock and the sign-off configuration are built. The settle,
supply, pedestal, droop, fft and noise testbenches hold gh_th_diff to its
rows, the distortion model of model/ exists with its tests, the layout
queries and the coupling check run in make test, and the sampling-instant
study of Section 3 exists. In the signoff run of make test every built cell
passes drc, pex and lef, and every cell with devices passes lvs. signoff's
lvs refuses the two guard rings, whose schematics hold no device, so their
rows stay open as tool items and a Magic extraction in each ring's tests
stands in. The model's comparison with ngspice and the studies are later
parts of the work, so every finding whose test belongs to one of them stays
open until that test exists.

1. Findings of the Design Review
================================

The findings come from the design review of the grainhold plan (DR1 to DR9).
Sections named in the table are those of the grainhold architecture plan, and
equations are those of the sample-and-hold thesis.

.. list-table:: Findings DR1 to DR9
   :header-rows: 1
   :widths: 5 7 26 24 24 14

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - State
   * - DR1
     - high
     - The thesis's charge-injection term predicts the wrong sign of the
       pedestal for the circuit as drawn. With a slow edge the channel charge
       returns to the input, only overlap feed-through remains, and the
       half-size dummy over-compensates. The term also gives its harmonics in
       volts rather than as a ratio, and it is expanded around 0 V instead of
       the 0.6 V common mode.
     - Section 6 keeps the thesis term as printed (Eq. 4.6 to 4.9) and adds a
       pedestal term for the circuit as drawn. That term has a slow or fast
       channel-charge partition, overlap feed-through from the card's cgso and
       cgdo, and the dummy's charge. Every term is expanded around the common
       mode and reported as a ratio to A.
     - study-pedestal sweeps gh_th_se and gh_th_diff from -0.4 V to +0.4 V at
       tt_27 and ss_cold beside the model. The sign must agree and the slope
       must be within 2x, or the miss is listed. A tcltest hand value covers
       the ratio form.
     - Open. The model's pedestal term is built and tested against hand
       values (terms-2.1 to 2.5, terms-1.2 for the ratio form). At tt_27 it
       gives +0.20 mV where the pedestal bench reads +0.079 mV on side p of
       the extracted cell; benches-6.4, with the extracted overlaps, agrees
       within 2 and in sign since the driver stage was reordered.
       study-pedestal is a later part of the work.
   * - DR2
     - high
     - The time-constant term was second order in w tau, so it missed the
       first-order distortion of quasi-static tracking by tens of dB. The
       switch was sized at 0 V input, not at the top of the range where the
       on-resistance is highest, and a 0.4 V peak comparison input clips at
       ss_cold.
     - Section 6 uses HD2 = A w tau1 / 2 and HD3 = A^2 w tau2 / 4 from tau(v)
       over the whole input range. Eq. 5.1 is evaluated at 0.8 V. The
       comparison amplitudes are 0.05, 0.1 and 0.2 V peak, and each term gets
       a point where it dominates.
     - study-model writes one model:agreement row for each case outside a
       factor of 2. The track-only point at ss_cold must show the corrected
       form within 2x.
     - Open. The model uses the first-order form (terms-5.1 to 5.3) and
       evaluates Eq. 5.1 at 0.8 V (model-2.1); study-model is a later part
       of the work.
   * - DR3
     - medium
     - The droop window contained the falling edge of phid, so the dummy's
       charge return added apparent droop. A real droop above the limit could
       then read below it.
     - Sections 2 and 5 keep every reading at least 1 us from every edge of
       phi and phid. Droop is read from 2 us after phi falls to 2 us before
       phi rises and scaled from 21 us to 25 us. droop_mv and settle_mv are
       declared as_printed.
     - The droop bench at tt_cold with the input held still must read below
       10 uV, and a second run with phid held high must agree.

       benches-6.2 in tests/benches.test runs benches/droop.sp at tt_cold
       with the input still. It read 0.045 uV with phid clocked and
       0.039 uV with phid held high.
     - Closed. The pedestal testbench reads 2 us after phi falls, the
       settle testbench reads its final value 1 us before phi falls, and
       both droop_mv and settle_mv are in as_printed.
   * - DR4
     - medium
     - The locked open list held pex and lef rows for only three cells. A
       first primitive that does not match yet fails pex and lef as separate
       items, which the lock refuses to list, so CI ends in SIGNOFF FAIL
       instead of listing the item as open.
     - The locked list carries drc, lvs, pex and lef rows for all twelve
       cells.
     - ``signoff run signoff/grainhold.toml --only lock,drc,lvs,pex,lef`` on
       the first skeleton, with one primitive not matching yet, must read
       OPEN and not FAIL.

       Run on the skeleton with gh_swpair drawn, gh_ringp failing lvs and
       gh_mimpair not yet built: lock read PASS, and drc, lvs, pex and lef
       each read OPEN, every failing item under its locked row. The verdict was SIGNOFF
       PARTIAL, as for every run with --only.
     - Closed.
   * - DR5
     - medium
     - The CI budget priced every run by its model loading and left out the
       132-period transients, which at fine time steps push CI past 60
       minutes on two cores.
     - Section 11 prices FFT-length runs on their own line. trnoise uses
       NT = 1 us, the maximum step is the largest whose held samples agree
       with a 2 ns reference within 10 uV at one corner, and study-model runs
       in CI with 32 points.
     - The first CI run records the wall time of each step in the datasheet.
       A test compares the held samples at the chosen step with the 2 ns
       reference.
     - Closed in changed form. The step is chosen by the figures, as the
       third review asked, instead of by the held samples: a 5 ns window
       around the switch's opening with a 100 ns maximum reads HD3 within
       1 dB of a 2 ns step at tt_27, ss_cold and ff_hot, and spectrum-3.1
       compares it at tt_27. The measured wall times are in the sampler
       testbenches document, Section 7, not in a datasheet, which is not
       written yet.
   * - DR6
     - medium
     - phid swings 1.8 V while the hold nodes float, so any difference in
       gate-net coupling to outp and outn becomes differential pedestal
       (2.06 mV per fF in Section 1.4). A short unmatched metal1 run beside
       one hold node is enough to use up the pedestal limit.
     - Section 1.4 gives layout coupling a 0.5 mV share of the pedestal
       (0.25 fF). Section 3 places the gate nets on the symmetry axis, mirrors
       the hold-node routes and shields them with vss where gate nets run
       beside them.
     - checks/coupling.tcl on the extracted gh_th_diff fails when the coupling
       from the gate nets to outp and to outn differs by more than 0.25 fF,
       with tcltest cases just past the limit and in both orders. The
       pedestal rows at ff_hot remain the binding proof.
     - Closed. make coupling-check runs checks/coupling.tcl in make test,
       and tests/coupling.test holds cases just inside and just past
       0.25 fF for the total and for one net, each in both orders. On the
       extracted gh_th_diff the differences are +0.029 fF from gate and
       -0.077 fF from gate_dummy (sampler document, Section 3), and
       coupling-9.1 finds the pedestal at 0 V and tt_27 within 3 % of
       those differences times 1.8 V over the hold node. The pedestal rows
       are met at every corner, at worst -0.922 mV for pedestal_pos at
       sf_hot (signoff run of 2026-12-25, reordered driver stage). No vss shield is drawn, because outside the switch row no
       gate net runs beside a hold-node route.
   * - DR7
     - low
     - The mismatch rows ran at 3 of the 11 corners, so no corner with the
       low MiM capacitance had its 3 sigma computed.
     - The locked limits run the three mismatch rows at all eleven corners.
       The wide_switch fault targets pedestal_corners, so it costs 11 runs
       and not 440.
     - The whole signoff run in CI (440 mismatch runs), and make mc-full with
       500 samples outside CI.

       In the signoff run of 2026-12-25 the three rows are met at all eleven
       corners, at worst -0.922 mV for pedestal_pos at sf_hot. make mc-full
       ran once outside CI, with the earlier driver stage, and met every row,
       at worst -1.070 mV (sampler testbenches document, Section 3.4); it has
       not been rerun since the stage was reordered. The wide_switch fault is caught by
       pedestal_corners at every corner.
     - Closed.
   * - DR8
     - low
     - Sized from .noise alone, the trnoise sources give held noise below
       kT/C, because the kit's noise model reads low and ngspice interpolates
       trnoise linearly between its NT points.
     - Section 5 takes the larger of the .noise figure and sqrt(2 kT /
       C_total), divided by sqrt(2) and by the interpolation factor at the
       sampling instant. The noise bench prints ktc_uv beside noise_uv.
     - 400 periods of a DC input with trnoise only at ff_hot. The rms of the
       held differential samples must be within 10 % of sqrt(2 kT / C_total).
     - Closed. The fft bench sizes its trnoise sources so, and
       spectrum-2.1 reads 104.77 uV rms against 104.72 uV at ff_hot; the
       noise bench prints ktc_uv beside noise_uv (6.8 % apart at tt_27).
   * - DR9
     - low
     - For the differential cell, Eq. 4.37 puts the sampling-time distortion
       above the simulation floor only at edges of microseconds, and with a
       fixed 0.5 us non-overlap such an edge lets the dummy conduct before the
       switch opens.
     - Section 7 sweeps gh_th_diff from 2 us up to the longest edge that
       leaves phid high for 3 us of the hold, with noise off and a tight
       reltol. The non-overlap is at least 1.5 times the edge and the
       readings move with it.
     - study-edge needs at least three gh_th_diff points above the floor with
       a slope within 6 dB per decade of 40 dB, or the miss is listed.
     - Open. study-edge is a later part of the work.


2. Second Review of the Plan
============================

A second review of the plan raised the case below against the sampling-time
term of Section 6. The study of Section 3 was run to decide it.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 5 7 26 24 24 14

   * - ID
     - Severity
     - Failing case
     - Finding and fix
     - Test or run that covers it
     - State
   * - SR1
     - medium
     - The plan takes HD3 = e^2 / 8 for one side, with e = A w tTr / VDD.
       The switch opens where the falling gate meets the input at the delayed
       instant, so the delay depends on the input at that instant and the
       normalised sample is y = sin(theta - e y). To second order HD2 stays at
       e / 2 but HD3 becomes 3 e^2 / 8, which is 9.5 dB higher even for an
       ideal switch. At the longer edges of the model comparison this puts
       HD3 outside its factor of 2.
     - The case holds (Section 3.3). The delay of Eq. 4.23 is already
       implicit in t_r, and the error enters at Eq. 4.25, where the phase is
       taken at the nominal instant. The model's sampling-time term must solve
       the opening instant of every sample implicitly, with the full Vth(vin)
       including its slope and curvature around the common mode, take HD2 and
       HD3 from the held inputs at those instants, and print the thesis's
       expression beside them. The model is not built yet, so this rule goes
       into its row on the open list.
     - studies/sampling_instant.tcl with studies/sampling_instant.sp, covered
       by tests/sampling_instant.test. The model's own hand-value test must
       add the implicit HD3 when the model is written. The differential
       sampling-time term of Eq. 4.36 and 4.37, which DR9 and study-edge use,
       rests on the same explicit delay and is expected to read about 9.5 dB
       low in HD3 as well. This was reasoned and not simulated, and it is
       checked when study-edge is built.
     - Study and test pass. The model's sampling-time term solves the
       opening instant implicitly and gives 3 e^2 / 8 for a fixed threshold
       (terms-4.2, terms-4.3); its comparison with ngspice stays open as
       model:agreement:sampling_hd3 until study-model runs.


3. Sampling-Instant Study
=========================

3.1 Method
----------

An ideal switch opens when a linear gate ramp, falling from VDD = 1.8 V to 0 V
in tTr, meets the input plus a fixed threshold of 0.5 V. The input is
A sin(w t) around 0.6 V, sampled coherently 128 times at 20 kS/s with
fin = fin_bin / 128 x 20 kHz. Two independent simulations of this sampler feed
the same 128-point DFT.

* The Tcl study solves the opening equation for each sample by Newton
  iteration and also forms the explicit samples that the plan's expressions
  describe. It prints HD2 and HD3 of both, the plan's closed forms and
  3 e^2 / 8.
* The ngspice deck uses a sw element (ron = 1 ohm, roff = 1e12 ohm, no
  hysteresis) controlled by 1e6 x (v(gate) - v(in) - 0.5 V), with a 1 pF hold
  capacitor. The held value is read 2 us after each ramp ends. The maximum
  step is 0.5 us, and near each opening the sw element's own step control,
  acting on the amplified control, sets the step. The study prints the widest
  step across any of the 128 openings and the largest difference between the
  ngspice samples and the Tcl solution, which includes the leak through roff
  between opening and reading.

3.2 Commands
------------

The study was run at the case's conditions and at one shorter edge with the
commands below, and the tests with the last one. Every run uses one ngspice
process with OMP_NUM_THREADS = 1, and neither simulation draws random numbers.

.. code-block:: sh

   tclsh studies/sampling_instant.tcl -amp 0.2 -edge 4e-6 -fin_bin 61 -spice
   tclsh studies/sampling_instant.tcl -amp 0.2 -edge 1e-6 -fin_bin 61 -spice
   tclsh tests/all.tcl sampling_instant

3.3 Results
-----------

The table gives the figures printed by the two study commands of Section 3.2
(A = 0.2 V, fin = 9531.25 Hz).

.. list-table:: Sampling-time distortion of an ideal switch
   :header-rows: 1
   :widths: 28 36 18 18

   * - Figure
     - Meaning
     - tTr = 4 us
     - tTr = 1 us
   * - e
     - A w tTr / VDD
     - 0.026616
     - 0.006654
   * - hd2_dbc
     - implicit solution
     - -37.52 dBc
     - -49.56 dBc
   * - hd3_dbc
     - implicit solution
     - -71.52 dBc
     - -95.60 dBc
   * - spice_hd2_dbc
     - ngspice sampler
     - -37.52 dBc
     - -49.56 dBc
   * - spice_hd3_dbc
     - ngspice sampler
     - -71.52 dBc
     - -95.60 dBc
   * - hd3_case_dbc
     - 3 e^2 / 8
     - -71.51 dBc
     - -95.60 dBc
   * - hd2_explicit_dbc
     - explicit samples
     - -37.52 dBc
     - -49.56 dBc
   * - hd3_explicit_dbc
     - explicit samples
     - -81.05 dBc
     - -105.14 dBc
   * - hd2_plan_dbc
     - e / 2
     - -37.52 dBc
     - -49.56 dBc
   * - hd3_plan_dbc
     - e^2 / 8
     - -81.06 dBc
     - -105.14 dBc
   * - spice_step_ps
     - widest step across an opening
     - 0.454 ps
     - 0.112 ps
   * - spice_deviation_uv
     - largest ngspice sample minus the Tcl solution
     - 0.1107 uV
     - 0.0290 uV
   * - spice_seconds
     - wall time of the ngspice run, which varies from run to run
     - 0.18 s
     - 0.16 s

The case holds at both edges. HD3 of the ngspice sampler equals that of the
implicit solution to the printed 0.01 dB and lies within 0.01 dB of 3 e^2 / 8,
which is -71.5 dBc at 4 us against the plan's -81.1 dBc. The explicit samples
reproduce the plan's e^2 / 8 within 0.01 dB, so the plan's figure is that of
the explicit delay and not of the switch. HD2 is the same in every form. The
study leaves out the body effect of Vth(vin) and the finite turn-off of a real
switch, which the model must add.

3.4 Tests
---------

tests/sampling_instant.test holds the hand values of Section 3.1 at a small e,
a synthetic sequence with known spurs for the DFT, the factor of 3 between the
implicit and explicit forms, the ngspice sampler against the Tcl solution, and
missing or garbled inputs, each of which must fail. The last command of
Section 3.2 ran them with 14 passed and 0 failed.


4. Third Review
===============

The third review of the plan raised TR1 to TR3. Their states are below.

.. list-table:: Third review
   :header-rows: 1
   :widths: 6 40 40 14

   * - ID
     - Finding
     - Fix and the test that covers it
     - State
   * - TR1
     - The gate net fell 3.5 times faster from 1.7 V to 1.2 V, where the
       switch opens, than VDD over its 90 % to 10 % time at 100 nA (tt_27,
       extracted), so an edge named by its fall overstated the sampling-time
       error.
     - The starved stage of gh_inv had its starving transistors at the rails;
       their shared node sat at 0 V while the output was high, took 3.1 fC
       from the output in the first nanosecond of a fall and kicked the bias
       node. The stage now has its switching transistors at the rails and
       its starving transistors at the output (grainhold Clock, Section
       2.1). clkdrv-3.2 reads the ratio 0.88 at 100 nA and 0.89 at 9 nA,
       within 1.5; the clkdrv bench and the fft_se bench print both edges.
     - Closed.
   * - TR2
     - No affordable maximum step kept the held samples within 10 uV of a
       2 ns step.
     - The step is chosen by the figures: 5 ns steps around the switch's
       opening, a 100 ns maximum and reltol = 1e-4 read HD3 within 0.06 dB
       of a 2 ns step at tt_27, ss_cold and ff_hot (grainhold Sampler
       Testbenches, Section 7.2); spectrum-3.1 compares it at tt_27.
     - Closed.
   * - TR3
     - The installed openvaf and ngspice do not hold a sampled value in
       Verilog-A and give white_noise no transient noise.
     - The behavioural model is a later part of the work.
     - Open.


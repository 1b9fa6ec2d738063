=========================
grainhold Verilog-A Model
=========================

va/gh_th_diff.va is a behavioural model of gh_th_diff for users who
simulate an ADC front end where the transistor-level block would be too
slow. ``make va`` compiles it with the installed openvaf into
build/va/gh_th_diff.osdi, which ngspice loads with ``pre_osdi``;
va/gh_th_diff.spice wraps it as the subcircuit gh_th_diff with the pins of
cells/gh_th_diff.spice, so a bench of the block runs on the model unchanged.


1. What the Model Does
======================

.. list-table:: Parts of the model
   :header-rows: 1
   :widths: 22 60

   * - Part
     - How
   * - Track
     - each side tracks its input through the conductance of an nMOS switch,
       beta nvt ln(1 + exp((VG - v - Vth(v) + vshift) / nvt)), with the
       threshold of the thesis's Eq. 4.3 in the hold node's voltage v, so
       the time constant chold / g depends on the input
   * - Hold
     - the switch's gate follows phi as a ramp of full-swing time tedge at
       the middle opening level vmid, whose slope grows by kbend a volt as
       it falls, as the block's gate does (design review TR1); the switch
       opens when the ramp crosses vin + Vth(vin), and the hold node
       integrates the switch current on chold with ddt
   * - Pedestal
     - a charge of chold ped(d) / 2 on each side, with the sign of the side,
       taken in as the dummy's gate follows phid up: ped(d) is the cubic
       fitted to the differential pedestal of make study-pedestal against
       the held difference d
   * - Feed-through
     - each input couples onto each hold node through the extraction's four
       capacitances cpp, cpn, cnp and cnn
   * - Leak
     - each hold node leaks to vss through gleak, the rate of the droop bench
       with the input still
   * - Noise
     - the switch's channel noise 4 k T g, which gives kT/C on chold in
       .noise; ngspice gives white_noise nothing in .tran, so there the bench's
       trnoise sources drive the model as they drive the block
   * - Supply
     - vdd draws idd, the supply bench's mean current less the bias current,
       and the bias current through rbias from the ibias pin
   * - Probes
     - the gate ramps are two further ports that va/gh_th_diff.spice names
       gate and gate_dummy inside its subcircuit, as the block does, so
       v(xdut.gate) reads in the model as in the block

The installed openvaf and ngspice set three limits (design review TR3): an
event-controlled hold compiles but keeps tracking, $rdist_normal is refused,
and white_noise reads in .noise but gives nothing in .tran. The hold above is
therefore a conductance driven by the ramp, and the noise is compared by
.noise.

A parameter outside its range stops ngspice with "Parameter NAME is out of
bounds!" and an exit status of 0; the runner of the benches
(benches/run.tcl, which va/run.tcl calls with the model in place of the
block) turns that into an error that names the parameter (va-2.2), and
va/run.tcl a missing .osdi into one that names make va (va-2.1).


2. Parameters
=============

The defaults are those of tt_27. ``tclsh va/params.tcl -corner NAME`` prints
the model card of a corner, and tests/va.test, va-1.1, holds the defaults of
the .va against its tt_27 card.

.. list-table:: Parameters, their tt_27 defaults and their sources
   :header-rows: 1
   :widths: 10 10 16 50

   * - Name
     - Unit
     - tt_27
     - Source
   * - tedge, tdummy, vmid, kbend
     - s, s, V, 1/V
     - 1.609e-07, 1.609e-07, 1.469, 1.114
     - the gate's slope at ibias = 100 nA over the upper and the lower half
       of the opening range, 9.7926 V/us and 12.606 V/us, taken as linear in
       the gate voltage: VDD over its value at the middle opening level
       vmid, and its growth a volt as a share of that value (va::ramp)
   * - beta, vth0, k1, k2, phif
     - A/V^2, V, V^0.5, -, V
     - 1.5119e-3, 0.7679, 0.71695, -0.17005, 0.421
     - the distortion model's switch, W = 1 um, L = 0.15 um
       (model/sampler.tcl)
   * - nvt, vshift
     - V
     - 0.0388, 0.01232
     - 1.5 k T / q, and the shift that gives the card's BSIM4 conductance of
       both fingers at 0.8 V input (va-1.4)
   * - chold
     - F
     - 1.0271e-12
     - the hold node's capacitance that the noise bench reads in track
   * - ped0 to ped3
     - V, V/V, V/V^2, V/V^3
     - -1.7814e-4, -1.1765e-3, -8.44e-7, 1.112e-4
     - the cubic least-squares fit to the nine differential pedestals of make
       study-pedestal
   * - cpp, cpn, cnp, cnn
     - F
     - 1.8239e-16, 6.497e-16, 4.6182e-16, 1.8023e-16
     - the extraction's capacitance from inp and inn onto outp and outn
   * - gleak
     - S
     - 4.077e-15
     - the still-input droop, 3.9691e-5 mV over 25 us, on chold at a held
       difference of 0.4 V
   * - idd, rbias
     - A, Ohm
     - 1.0309e-7, 5e6
     - the supply bench's 0.20309 uA less the 100 nA bias current
   * - vround
     - V
     - 0.01
     - the rounding of the ramps' corners and the clock's threshold

The figures of the block that va/params.tcl holds as typed (chold, the
still-input droop and the supply current) come from ``signoff sim
signoff/grainhold.toml supply noise droop --corner tt_27,ff_hot`` and ``droop
--at step=0``, and the gate's slopes from ``signoff sim studies/model.toml
model_diff`` at ibias = 100 nA with the opening levels of each half of the
range, all run on 2026-12-25; va/params.tcl names the settings.


3. Comparison with the Extracted Block
======================================

tests/va.test runs each bench deck of gh_th_diff twice in one session, on
the extracted block and on the model, from the same header of the corner
(va/run.tcl and benches/run.tcl), in ``make test``. The table holds its run of 2026-12-25.
Three comparisons hold figures that the parameters were fitted to: the
pedestal (ped0 to ped3), the still-input droop (gleak) and the supply current
(idd). The others are not fitted: SFDR, the stepped droop, which the
feed-through sets (design review TR5), and the noise. SFDR rests on the
gate's slopes, which are measured on the block's gate net, not fitted to
SFDR.

.. list-table:: Model against the extracted gh_th_diff (tests/va.test)
   :header-rows: 1
   :widths: 30 10 12 12 14 12

   * - Figure
     - Corner
     - Block
     - Model
     - Bound
     - Verdict
   * - pedestal at -0.4 / 0 / +0.4 V (mV), fitted
     - tt_27
     - 0.2887 / -0.1782 / -0.6449
     - 0.2847 / -0.1778 / -0.6407
     - 0.1 mV
     - within
   * - pedestal at -0.4 / 0 / +0.4 V (mV), fitted
     - ff_hot
     - 0.3453 / -0.2003 / -0.7452
     - 0.3409 / -0.1999 / -0.7396
     - 0.1 mV
     - within
   * - SFDR without noise, fin_bin 13 (dB)
     - tt_27
     - 102.09
     - 101.20
     - 3 dB
     - within, 0.89 dB
   * - SFDR without noise, fin_bin 61 (dB)
     - tt_27
     - 90.12
     - 88.96
     - 3 dB
     - within, 1.16 dB
   * - droop, stepped bench (mV)
     - tt_27
     - 0.3468
     - 0.3465
     - 20 %
     - within
   * - droop, stepped bench (mV)
     - ff_hot
     - 0.3949
     - 0.3945
     - 20 %
     - within
   * - droop, input still (uV), fitted
     - tt_27
     - 0.0397
     - 0.0396
     - 0.1 uV
     - within
   * - droop, input still (uV), fitted
     - ff_hot
     - 0.0946
     - 0.0904
     - 0.1 uV
     - within
   * - noise from .noise (uV)
     - tt_27
     - 83.71
     - 89.68
     - 10 %
     - within, 7.1 %
   * - supply current (uA), fitted
     - tt_27
     - 0.20309
     - 0.20309
     - 10 %
     - within

The model's noise is the differential kT/C of chold to within 1 %, 89.80 uV
by hand (va-2.4); the block's .noise reads 7 % below its own kT/C.

SFDR rests on the shape of the gate's fall. With phi held high the model
and the block track alike, HD3 = -94.8 dBc and -94.7 dBc at fin_bin 61
(``ngspice -b va/track.sp`` for the model, and the same deck with the
extracted netlist in place of the model's for the block, run outside the
tests on 2026-12-25). The first model drove the
switch with a straight ramp of the mean slope over the opening range; its
held record read 107.06 dB and 105.33 dB, 5.0 dB and 15.2 dB above the
block, because its sampling instants had less curvature against the input
than the block's, whose gate falls at 9.8 V/us over the upper half of the
opening range and 12.6 V/us over the lower. Bending the ramp by the measured
slopes brought both bins within 1.2 dB. The distortion model solves the
opening instant on a straight ramp too, and its HD3 misses at the fast edge
(grainhold Distortion Model, Section 6.1) have the same cause. Changing nvt
moves the model's SFDR only once the off switch leaks in hold (from about
75 mV up), which no BSIM4 switch does, so nvt was not fitted to SFDR.


4. Wall Time
============

``tclsh va/speed.tcl`` runs one FFT-length record of benches/fft.sp (noise
off, fin_bin 61, tt_27, 132 periods) on the extracted block and then on the
model in one session. Run three times on 2026-12-25 with the model as
committed, it printed block 19.96 s, model 2.44 s (ratio 8.2); block
20.73 s, model 2.32 s (8.9); and block 17.58 s, model 1.70 s (10.3). The
model runs 8 to 10 times faster.


5. Use
======

::

    make va
    * in the deck, before the netlist:
    .control
    pre_osdi build/va/gh_th_diff.osdi
    .endc
    .include va/gh_th_diff.spice
    xdut inp inn outp outn phi phid ibias vdd vss gh_th_diff

For another corner, replace the card gh_th_diff_va by the one ``tclsh
va/params.tcl -corner NAME`` prints; the figures of the block that it types
exist for tt_27 and ff_hot, and it fails for any other corner.

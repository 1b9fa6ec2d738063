==========================================
grainhold Settling and Supply Testbenches
==========================================

The settle and supply testbenches hold gh_th_diff to the settling and
supply-current rows of the specification. Both are plain ngspice decks that
place one gh_th_diff fed from {vdd}, sink 100 nA from ibias to vss and take
phi and phid from gh_nonoverlap with t_no = 0.5 us. The inputs sit around a
0.6 V common mode and never leave 0.4 V to 0.8 V. Each deck also prints the
figures of one hand calculation, which the tests in tests/benches.test
compare with the bench at tt_27. The figures below are from the extracted
gh_th_diff.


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

The table below was made by `signoff sim signoff/grainhold.toml settle` on
the extracted gh_th_diff. The error of about 1e-7 mV is the floor of the
solver. A single pole from a 0.8 V step leaves less than 1e-20 mV after
1.9 us at every corner. The hand time constant is ron_kohm times the hold
capacitance of the corner, which is four MiM units of the kit's continuous
model, ca (11.03 um + dw)^2 each, plus the 25.07 fF of extracted wiring on
outn.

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
     - 2.79e-08
     - 5.58
     - 5.62
     - 1.025
     - 5.77
     - 0.969
   * - tt_cold
     - 3.93e-09
     - 6.57
     - 6.69
     - 1.025
     - 6.86
     - 0.958
   * - tt_hot
     - 2.47e-08
     - 5.33
     - 5.27
     - 1.025
     - 5.40
     - 0.986
   * - ss_cold
     - 2.28e-09
     - 15.19
     - 13.86
     - 1.159
     - 16.06
     - 0.945
   * - ss_hot
     - 4.17e-08
     - 7.41
     - 8.42
     - 0.900
     - 7.58
     - 0.978
   * - ff_cold
     - 2.10e-08
     - 4.72
     - 4.23
     - 1.159
     - 4.90
     - 0.964
   * - ff_hot
     - 4.35e-09
     - 3.40
     - 3.83
     - 0.900
     - 3.44
     - 0.988
   * - sf_cold
     - 9.31e-09
     - 3.45
     - 3.03
     - 1.159
     - 3.51
     - 0.984
   * - sf_hot
     - 4.12e-09
     - 2.90
     - 3.26
     - 0.900
     - 2.93
     - 0.990
   * - fs_cold
     - 8.85e-09
     - 29.81
     - 27.71
     - 1.159
     - 32.11
     - 0.928
   * - fs_hot
     - 8.46e-08
     - 9.80
     - 11.26
     - 0.900
     - 10.13
     - 0.967

The measured time constant is 1 % to 7 % below R C at every corner, because
the nudge moves outn from 0.8 V to 0.795 V, where the switch conducts a little
better than at 0.8 V. The gap is largest at fs_cold, where the switch is
closest to cut-off. On the schematic, without wiring, the ratio at tt_27 is
0.966 (5.43 ns against 5.62 ns).

1.4 Hand Check
--------------

The test benches-4.1 runs the bench at tt_27 and compares tau_ns with R C
computed from ron_kohm and the hold capacitance as above. At tt_27 these are
5.584 ns against 5.765 ns. The test passes while the two agree within a
factor of 1.25 in either direction, which catches a factor of 2 in the
resistance, the capacitance or the measurement. With t taken from the end of
a 100 ns gate edge to the reading 2 us after phi rises, the hand settling
error 0.8 V exp(-t / tau) is 6e-141 mV at tt_27, and the test also requires
that this and settle_mv stay below the 0.2 mV limit.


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
20 ns.

2.2 Results
-----------

The table below was made by `signoff sim signoff/grainhold.toml supply` on
the extracted gh_th_diff. The rise at hot corners, largest at ff_hot, is
already in the static current of gh_clkdrv alone, which its own bench reads
as 0.253 uA at ff_hot.

.. list-table:: Supply testbench on the extracted gh_th_diff
   :header-rows: 1
   :widths: 20 20

   * - Corner
     - idd_ua
   * - tt_27
     - 0.2030
   * - tt_cold
     - 0.2018
   * - tt_hot
     - 0.2127
   * - ss_cold
     - 0.2015
   * - ss_hot
     - 0.2046
   * - ff_cold
     - 0.2021
   * - ff_hot
     - 0.2542
   * - sf_cold
     - 0.2017
   * - sf_hot
     - 0.2049
   * - fs_cold
     - 0.2019
   * - fs_hot
     - 0.2394

2.3 Hand Check
--------------

The supply current is two bias branches of ibias each in gh_clkdrv, plus one
charge of each gate net per period. The test benches-4.2 takes the gate-net
capacitances as the charge drawn by the extracted switch pair over the full
swing (benches/gateload.sp) plus the net's wiring in the extracted gh_clkdrv,
5.41 fF for the switch gate and 4.98 fF for the dummy gate. The inner nodes
of the drivers are left out. The hand value at tt_27 is then 0.2 uA +
20 kHz x 10.39 fF x 1.8 V = 0.2004 uA, against 0.2030 uA measured, a ratio
of 1.013. The switching charge adds only 0.37 nA. The test passes while the
two agree within a factor of 1.25 in either direction, which catches a
missing or doubled bias branch. The comparison holds at tt_27 only, because
the leakage at ff_hot takes the measurement 27 % above the hand value.


3. Run Times
============

The wall times below were measured on this machine with one ngspice thread
for each run, by rerunning each corner's deck alone from its run folder. One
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

The tests in tests/benches.test took 13.7 s, including one run of each bench,
a run of the gateload bench and the extraction of gh_th_diff and gh_clkdrv.


4. Crossings
============

The specification pairs cold with the high passive corner and hot with the
low one. studies/crossings.toml adds the other pairings, and typical
processes with both passive corners, as twelve more corners. `make
crossings` runs the shortest testbenches of both blocks at them, once and
outside CI: settle and supply for gh_th_diff and clkdrv for gh_clkdrv, on
the extracted netlists. Every row was met at all twelve, with the figures in
the table below.

.. list-table:: Figures at the crossings, extracted gh_th_diff
   :header-rows: 1
   :widths: 16 16 12 14 12

   * - Corner
     - settle_mv
     - tau_ns
     - ron_kohm
     - idd_ua
   * - tt_cold_low
     - 1.3e-08
     - 5.78
     - 6.69
     - 0.2017
   * - tt_cold_high
     - 9.0e-10
     - 7.51
     - 6.69
     - 0.2018
   * - tt_hot_low
     - 1.7e-08
     - 4.67
     - 5.27
     - 0.2127
   * - tt_hot_high
     - 6.9e-10
     - 5.99
     - 5.27
     - 0.2126
   * - ss_cold_low
     - 4.7e-08
     - 11.74
     - 13.86
     - 0.2015
   * - ss_hot_high
     - 1.1e-10
     - 9.44
     - 8.42
     - 0.2046
   * - ff_cold_low
     - 4.7e-09
     - 3.71
     - 4.23
     - 0.2021
   * - ff_hot_high
     - 1.6e-09
     - 4.36
     - 3.83
     - 0.2542
   * - sf_cold_low
     - 7.8e-09
     - 2.68
     - 3.03
     - 0.2017
   * - sf_hot_high
     - 8.0e-10
     - 3.70
     - 3.26
     - 0.2050
   * - fs_cold_low
     - 4.6e-08
     - 23.18
     - 27.71
     - 0.2019
   * - fs_hot_high
     - 1.0e-08
     - 12.53
     - 11.26
     - 0.2394

The drivers met their own rows at the same twelve corners, with
clkdrv_bias from 0.201 uA to 0.253 uA (ff_hot_high), clkdrv_edge from
85.0 ns to 95.6 ns and clkdrv_edge_dummy from 78.6 ns to 87.1 ns. Each of
the three runs over the twelve corners took 7 s to 8 s on eight cores.

=================
grainhold Studies
=================

The studies run outside CI on the extracted samplers and hold what they find
against the distortion model (grainhold Distortion Model) and the
sample-and-hold thesis. One point of each runs in ``make test``.


1. SFDR against Clock Transition Time
=====================================

Part 5 of the specification asks for SFDR against the clock transition time,
to reproduce the sample-and-hold thesis's trend of dynamic range against
transition time (Sections 5.3.4 and 5.3.5, Figures 5.13 and 5.17). The
figures are not in the text copy of the thesis, so the trend is taken from
its equations: Eq. 4.30 gives the single n-MOS sampler's dynamic range from
HD2 = A w tTr / (2 VDD), falling 20 dB a decade of edge, and Eq. 4.37 the
differential sampler's from HD3 = A^2 w^2 tTr^2 / (32 VDD^2), falling 40 dB a
decade. Its text says that over 75 ns to 125 ns its behavioural simulation
and its analytic model run in opposite directions for the single n-MOS
sampler, which it puts down to its simulator's time step, and that both
rise with the edge for the differential one. Both equations take the delay
explicitly, which the second review showed to give HD3 9.5 dB low
(grainhold Distortion Model, Section 2.2).

1.1 Method
----------

``make study-edge`` runs studies/edge.tcl, which runs the clean records of
studies/model.toml on the extracted cells: studies/model_se.sp for gh_th_se,
studies/model_tg.sp for gh_th_tg (generated from it by benches/variants.tcl)
and studies/model_diff.sp for gh_th_diff. Each record is 128 held samples of
a full-scale input, 0.2 V peak a side about 0.6 V, at fin_bin = 61, noise
off, reltol 1e-4, with steps of at most 5 ns from 24.99 us to 28.5 us of
every period, where every opening of every edge falls, and of at most
100 ns elsewhere.

- The edge is the 90 % to 10 % fall of the switch's gate net scaled to the
  full swing, set by ibias as a cell's ibias-fall product at tt_27 over the
  target: 1.2e-14 C for gh_th_se and gh_th_tg, 1.45e-14 C for gh_th_diff.
  The tables give the fall each run measured and the ibias it ran at.
- gh_th_se and gh_th_tg run from 50 ns to 5 us, eight edges, three or more
  a decade, with 75 ns and 125 ns among them; t_no is 0.5 us or 1.5 times
  the edge, as in make study-se-edge, and the reading comes before phid
  falls.
- gh_th_diff runs from 2 us to 7 us, and at 75 ns and 125 ns for the
  thesis's window. Its dummy turns on 1 us after the gate has fallen,
  t_no = 1.1 x the edge + 1 us, and it reads 1 us before phid falls. Each
  run prints when the gate has fallen within 50 mV of vss, when the dummy's
  gate has risen within 50 mV of the supply and when it starts to fall; the
  study marks a run whose reading lies within 1 us of any of them, or whose
  phid is high for less than 3 us, as failing its timing, and leaves it out
  of the trend and the plot.
- The end points of each sweep run again at ss_cold and ff_hot. The design
  review expected the drivers' leakage at ff_hot to keep the gate above vss
  below about 12 nA of ibias, about 1.5 us of edge, so the long end there is
  the longest edge tried, the sweep's own from 1 us up and 1 us and 0.5 us,
  whose gate lies within 50 mV of vss at the first reading; the table lists
  every edge tried with its gate level.
- Each point prints the gate's slope over the opening range, between the
  levels vin + Vth(vin) at which the highest and the lowest input open, and
  the model is run at the edge that slope implies (design review TR1). For
  gh_th_se the model takes the extraction's wiring onto the hold node; for
  gh_th_diff it is the differential model of one side's switch, without
  wiring; for gh_th_tg it is the model of the nfet alone, since the model
  has no pfet, so it is a reference there and not a prediction.
- The trend is the least-squares slope of SFDR against log10 of the edge
  over each sweep's runs at tt_27 whose timing holds: ngspice's against the
  measured fall and the model's against its opening edge.

tests/edge.test runs one edge of gh_th_se at tt_27 (125 ns) against the
model within a factor of 2, with the study's own cases.

1.2 Results
-----------

.. study-edge begin: written by make study-edge; do not edit by hand

.. list-table:: gh_th_se, A = 0.2 V, fin_bin = 61, noise off (make study-edge)
   :header-rows: 1

   * - Corner
     - 90-10 fall (ns)
     - opening edge (ns)
     - ibias (nA)
     - gate at first reading (mV)
     - SFDR (dB)
     - model
     - HD2 (dBc)
     - model
     - HD3 (dBc)
     - model
     - floor (dBc)
     - timing
   * - ff_hot
     - 51.3
     - 53.4
     - 240
     - 0.2
     - 73.18
     - 72.71
     - -73.18
     - -72.71
     - -98.52
     - -87.18
     - -127.10
     - holds
   * - tt_27
     - 51.7
     - 58.9
     - 240
     - 0.0
     - 72.27
     - 71.08
     - -72.27
     - -71.08
     - -93.15
     - -93.62
     - -127.21
     - holds
   * - ss_cold
     - 52.0
     - 71.2
     - 240
     - -0.0
     - 70.00
     - 67.02
     - -70.00
     - -67.02
     - -83.77
     - -76.49
     - -105.27
     - holds
   * - tt_27
     - 76.7
     - 85.2
     - 160
     - 0.0
     - 69.55
     - 68.47
     - -69.55
     - -68.47
     - -92.52
     - -87.41
     - -125.80
     - holds
   * - tt_27
     - 126.6
     - 137.9
     - 96
     - 0.0
     - 65.77
     - 64.85
     - -65.77
     - -64.85
     - -91.77
     - -91.26
     - -131.53
     - holds
   * - tt_27
     - 251.2
     - 268.9
     - 48
     - 0.0
     - 60.21
     - 59.46
     - -60.21
     - -59.46
     - -91.10
     - -95.73
     - -124.89
     - holds
   * - tt_27
     - 500.4
     - 529.5
     - 24
     - 0.0
     - 54.37
     - 53.80
     - -54.37
     - -53.8
     - -90.71
     - -97.54
     - -118.94
     - holds
   * - ff_hot
     - 503.4
     - 506.5
     - 24
     - 1.0
     - 54.48
     - 54.36
     - -54.48
     - -54.36
     - -101.78
     - -105.06
     - -119.48
     - holds
   * - tt_27
     - 998.5
     - 1048.0
     - 12
     - 0.0
     - 48.41
     - 47.98
     - -48.41
     - -47.98
     - -89.26
     - -92.55
     - -112.69
     - holds
   * - ff_hot
     - 1023.1
     - 1023.4
     - 12
     - 1.8
     - 48.33
     - 48.32
     - -48.33
     - -48.32
     - -94.56
     - -92.57
     - -113.11
     - holds
   * - tt_27
     - 1992.0
     - 2078.0
     - 6
     - 0.0
     - 42.39
     - 42.10
     - -42.39
     - -42.1
     - -81.88
     - -80.66
     - -101.95
     - holds
   * - ff_hot
     - 2123.7
     - 2109.2
     - 6
     - 3.4
     - 41.97
     - 42.07
     - -41.97
     - -42.07
     - -81.32
     - -80.32
     - -110.68
     - holds
   * - tt_27
     - 4950.7
     - 5133.5
     - 2.4
     - 0.0
     - 34.43
     - 34.28
     - -34.43
     - -34.28
     - -66.26
     - -65.02
     - -99.88
     - holds
   * - ss_cold
     - 5018.2
     - 5296.2
     - 2.4
     - -0.0
     - 34.31
     - 33.94
     - -34.31
     - -33.94
     - -65.64
     - -64.46
     - -83.40
     - holds
   * - ff_hot
     - 5939.3
     - 5854.4
     - 2.4
     - 7.5
     - 33.03
     - 33.23
     - -33.03
     - -33.23
     - -63.49
     - -62.89
     - -101.93
     - holds

.. list-table:: gh_th_tg, A = 0.2 V, fin_bin = 61, noise off (make study-edge)
   :header-rows: 1

   * - Corner
     - 90-10 fall (ns)
     - opening edge (ns)
     - ibias (nA)
     - gate at first reading (mV)
     - SFDR (dB)
     - model
     - HD2 (dBc)
     - model
     - HD3 (dBc)
     - model
     - floor (dBc)
     - timing
   * - ff_hot
     - 50.4
     - 52.3
     - 240
     - 0.2
     - 72.58
     - 72.93
     - -72.58
     - -72.93
     - -87.68
     - -92.64
     - -118.39
     - holds
   * - tt_27
     - 51.1
     - 57.5
     - 240
     - 0.0
     - 72.39
     - 71.37
     - -72.39
     - -71.37
     - -91.71
     - -91.86
     - -122.70
     - holds
   * - ss_cold
     - 51.4
     - 68.1
     - 240
     - -0.0
     - 70.33
     - 67.19
     - -70.33
     - -67.19
     - -84.05
     - -77.31
     - -104.59
     - holds
   * - tt_27
     - 75.2
     - 81.9
     - 160
     - 0.0
     - 69.81
     - 68.83
     - -69.81
     - -68.83
     - -91.33
     - -93.46
     - -122.39
     - holds
   * - tt_27
     - 122.6
     - 129.6
     - 96
     - 0.0
     - 66.20
     - 65.34
     - -66.20
     - -65.34
     - -91.43
     - -92.01
     - -122.86
     - holds
   * - tt_27
     - 239.7
     - 244.1
     - 48
     - 0.0
     - 60.88
     - 60.26
     - -60.88
     - -60.26
     - -93.03
     - -95.52
     - -122.74
     - holds
   * - ff_hot
     - 465.6
     - 443.5
     - 24
     - 1.0
     - 55.60
     - 55.49
     - -55.60
     - -55.49
     - -84.81
     - -106.85
     - -104.49
     - holds
   * - tt_27
     - 470.7
     - 464.5
     - 24
     - 0.0
     - 55.30
     - 54.90
     - -55.30
     - -54.9
     - -99.39
     - -97.25
     - -118.81
     - holds
   * - tt_27
     - 926.2
     - 889.0
     - 12
     - 0.0
     - 49.56
     - 49.39
     - -49.56
     - -49.39
     - -90.28
     - -95.01
     - -113.42
     - holds
   * - ff_hot
     - 930.7
     - 863.9
     - 12
     - 1.8
     - 49.81
     - 49.78
     - -49.81
     - -49.78
     - -75.89
     - -95.56
     - -95.39
     - holds
   * - tt_27
     - 1824.2
     - 1706.7
     - 6
     - 0.0
     - 43.76
     - 43.79
     - -43.76
     - -43.79
     - -78.09
     - -84.11
     - -102.96
     - holds
   * - ff_hot
     - 1904.9
     - 1713.0
     - 6
     - 3.4
     - 43.85
     - 43.87
     - -43.85
     - -43.87
     - -65.89
     - -83.83
     - -86.60
     - holds
   * - tt_27
     - 4467.5
     - 4051.6
     - 2.4
     - 0.0
     - 36.04
     - 36.33
     - -36.04
     - -36.33
     - -65.01
     - -69.11
     - -87.59
     - holds
   * - ss_cold
     - 4573.9
     - 4139.4
     - 2.4
     - 0.0
     - 36.29
     - 36.06
     - -36.29
     - -36.06
     - -67.23
     - -68.71
     - -95.81
     - holds
   * - ff_hot
     - 5264.6
     - 4491.8
     - 2.4
     - 7.6
     - 35.31
     - 35.53
     - -35.31
     - -35.53
     - -53.61
     - -67.45
     - -76.07
     - holds

.. list-table:: gh_th_diff, A = 0.2 V, fin_bin = 61, noise off (make study-edge)
   :header-rows: 1

   * - Corner
     - 90-10 fall (ns)
     - opening edge (ns)
     - ibias (nA)
     - gate at first reading (mV)
     - SFDR (dB)
     - model
     - HD2 (dBc)
     - model
     - HD3 (dBc)
     - model
     - floor (dBc)
     - timing
   * - tt_27
     - 80.1
     - 87.6
     - 193.3
     - 0.0
     - 91.75
     - 92.93
     - -124.18
     - -
     - -91.75
     - -92.93
     - -132.17
     - holds
   * - tt_27
     - 132.0
     - 141.6
     - 116
     - 0.0
     - 90.49
     - 93.59
     - -125.53
     - -
     - -90.49
     - -93.59
     - -132.39
     - holds
   * - ff_hot
     - 522.5
     - 524.4
     - 29
     - 0.9
     - 90.78
     - 104.58
     - -127.09
     - -
     - -90.78
     - -104.58
     - -121.07
     - holds
   * - ff_hot
     - 1057.2
     - 1058.5
     - 14.5
     - 1.6
     - 86.18
     - 92.01
     - -119.65
     - -
     - -86.18
     - -92.01
     - -113.83
     - holds
   * - tt_27
     - 2055.1
     - 2146.5
     - 7.25
     - 0.0
     - 76.06
     - 80.10
     - -114.01
     - -
     - -76.06
     - -80.10
     - -103.06
     - holds
   * - ss_cold
     - 2069.6
     - 2259.7
     - 7.25
     - 0.0
     - 71.57
     - 77.66
     - -107.56
     - -
     - -71.57
     - -77.66
     - -92.31
     - holds
   * - ff_hot
     - 2177.6
     - 2172.8
     - 7.25
     - 2.9
     - 78.89
     - 79.82
     - -106.83
     - -
     - -78.89
     - -79.82
     - -107.25
     - holds
   * - tt_27
     - 3074.1
     - 3209.7
     - 4.833
     - 0.0
     - 71.48
     - 73.13
     - -103.17
     - -
     - -71.48
     - -73.13
     - -97.95
     - holds
   * - ff_hot
     - 3368.3
     - 3355.2
     - 4.833
     - 4.1
     - 72.55
     - 72.44
     - -101.67
     - -
     - -72.55
     - -72.44
     - -101.18
     - holds
   * - tt_27
     - 5101.9
     - 5325.6
     - 2.9
     - 0.0
     - 64.65
     - 64.39
     - -92.47
     - -
     - -64.65
     - -64.39
     - -92.19
     - holds
   * - ff_hot
     - 5969.8
     - 5930.8
     - 2.9
     - 6.4
     - 63.51
     - 62.67
     - -92.32
     - -
     - -63.51
     - -62.67
     - -92.93
     - holds
   * - tt_27
     - 7121.2
     - 7434.0
     - 2.071
     - 0.1
     - 59.55
     - 58.62
     - -89.47
     - -
     - -59.55
     - -58.62
     - -92.48
     - holds
   * - ss_cold
     - 7198.7
     - 7627.6
     - 2.071
     - 0.0
     - 58.42
     - 58.16
     - -92.94
     - -
     - -58.42
     - -58.16
     - -79.54
     - holds
   * - ff_hot
     - 8885.0
     - 8792.0
     - 2.071
     - 9.2
     - 56.87
     - 55.87
     - -85.07
     - -
     - -56.87
     - -55.87
     - -91.85
     - holds

.. list-table:: SFDR against the edge at tt_27, dB a decade (make study-edge)
   :header-rows: 1

   * - Sampler
     - falls (ns)
     - thesis
     - model
     - ngspice
   * - gh_th_se
     - 52 to 4951
     - -20
     - -19.1
     - -19.2
   * - gh_th_tg
     - 51 to 4468
     - -20
     - -19.0
     - -18.8
   * - gh_th_diff
     - 2055 to 7121
     - -40
     - -39.8
     - -30.6

.. list-table:: SFDR from 75 ns to 125 ns at tt_27 (make study-edge)
   :header-rows: 1

   * - Sampler
     - ngspice
     - change (dB)
     - model
     - change (dB)
   * - gh_th_se
     - falls
     - -3.79
     - falls
     - -3.62
   * - gh_th_tg
     - falls
     - -3.61
     - falls
     - -3.49
   * - gh_th_diff
     - falls
     - -1.26
     - rises
     - +0.66

At ff_hot the long end of gh_th_se is the 5 us target, the longest tried whose gate lies within 50 mV of vss at the first reading.

At ff_hot the long end of gh_th_tg is the 5 us target, the longest tried whose gate lies within 50 mV of vss at the first reading.

At ff_hot the long end of gh_th_diff is the 7 us target, the longest tried whose gate lies within 50 mV of vss at the first reading.

.. study-edge end

.. image:: plots/edge_sfdr.png
   :alt: SFDR of gh_th_se, gh_th_tg and gh_th_diff against the gate edge, ngspice and model

The plot is drawn by ``gnuplot studies/edge_sfdr.gp`` (run by make
study-edge and make plots) from doc/plots/edge_points.dat, which make
study-edge writes.

1.3 Discussion
--------------

The figures below are those of the tables above, from make study-edge run
on 2026-12-25.

Trend. The single-ended samplers follow the thesis's Eq. 4.30 over two
decades: SFDR falls 19.2 dB a decade for gh_th_se and 18.8 dB for gh_th_tg
against the thesis's 20, and the model's 19.1 and 19.0. HD2 sets their SFDR
at every point, and the model's sampling-time HD2, solved implicitly, lies
within 1.2 dB of every run at tt_27. gh_th_diff falls 30.6 dB a decade from
2 us to 7 us against the 40 of Eq. 4.37 and the model's 39.8: the runs lie
4.0 dB and 1.7 dB above the model's HD3 at 2 us and 3 us and within 1 dB at
5 us and 7 us, which flattens the fitted slope. The study did not find the
mechanism that adds that HD3 at 2 us to 3 us.

75 ns to 125 ns. For gh_th_se and gh_th_tg the transistor-level runs fall,
by 3.79 dB and 3.61 dB, as the thesis's analytic model does (Eq. 4.30
gives 4.44 dB) and as the model does (3.62 dB and 3.49 dB); they do not
follow the thesis's behavioural simulation, which it reports running the
other way and puts down to its simulator's time step. Here the record's
steps are at most 5 ns over every opening, and HD2 follows the edge. For
gh_th_diff the runs fall by 1.26 dB while the model rises by 0.66 dB and
the thesis reports both its curves rising; Eq. 4.37 alone would fall by
8.9 dB. At these edges the differential HD3 is not the sampling-time term:
at 100 ns the model's own terms put the time constant at -93.6 dBc and
charge injection at -97.1 dBc against -115.2 dBc for the sampling instant
(grainhold Distortion Model, Section 5), and the charge term falls as the
edge slows, which is why the model rises. The runs lie within 3.2 dB of
the model there.

Where the runs part from the thesis. The thesis's equations take the
sampling delay explicitly and hold for the sampling-time term alone; the
single-ended runs agree with them in slope because that term sets their HD2.
The differential sampler follows Eq. 4.37's slope only from about 5 us up,
where the sampling-time HD3 dominates; below, the time constant and charge
injection set its SFDR, and the thesis's HD3 of its Eq. 4.36 is 9.5 dB low
against the implicit solve in any case (grainhold Distortion Model,
Section 2.2).

Corners. At ss_cold and ff_hot the end points lie within 3.2 dB of the
model for gh_th_se and gh_th_tg. For gh_th_diff the model misses by more
than a factor of 2 at ss_cold at 2 us (ngspice 71.57 dB against 77.66 dB)
and at ff_hot at 0.5 us (90.78 dB against 104.58 dB), an edge tried for the
ff_hot end outside the sweep's own range; both stay in signoff/pending as
model:agreement rows. At ff_hot the gate lies within 9.2 mV of vss at the
first reading at every edge tried, up to an 8.9 us fall of gh_th_diff, so
the limit that the design review expected from the drivers' leakage does not
appear with the reordered driver stage, and every ff_hot long end is the
sweep's own long end.

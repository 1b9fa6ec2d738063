===============
grainhold Clock
===============

The two phases of the sampler come from gh_nonoverlap, an XSPICE model of
the non-overlap logic that every testbench includes. It is a testbench model
and has no layout. A 20 kHz d_osc clock feeds two d_inverter stages, each
delaying its edges by t_no, and a d_and gate. Two dac_bridge models turn the
results into the analog phases phi and phid, which switch between 0 V and
the supply parameter with 1 ns ramps and are referred to node 0. Every
testbench sets that parameter to its own {vdd}, so the phases follow the
supply at the low-supply crossings.


1. Phases and Timing
====================

1.1 Pins
--------

The subcircuit has the pins and the parameter below.

.. list-table:: Pins and parameter of gh_nonoverlap
   :header-rows: 1
   :widths: 12 12 50

   * - Name
     - Kind
     - Description
   * - phi
     - output
     - track phase, high while the switches track
   * - phid
     - output
     - dummy phase, the non-overlapping complement of phi
   * - t_no
     - parameter
     - non-overlap time, 0.5 us by default and below 12.5 us
   * - supply
     - parameter
     - high level of both phases, 1.8 V by default

A testbench includes the deck and places one instance, for example from
benches/.

.. code-block:: spice

   .include ../clock/nonoverlap.sp
   xclock phi phid gh_nonoverlap t_no=0.5u supply={vdd}

1.2 Edges
---------

phi is high at the operating point, so a testbench starts in track. Within
period n, which starts at 50n us, the edges lie at the times in the table
below. The edges of phi do not move with t_no. Each edge
starts a 1 ns ramp at the listed time, so its 0.9 V crossing lies 0.5 ns
later, and the edges of phid lie another 1 ps later because of the gate's own
delay.

.. list-table:: Edges within one 50 us period
   :header-rows: 1
   :widths: 16 24 20 20

   * - Edge
     - Time in the period
     - At t_no = 0.5 us
     - At t_no = 1.5 us
   * - phi falls
     - 25 us
     - 25 us
     - 25 us
   * - phid rises
     - 25 us + t_no
     - 25.5 us
     - 26.5 us
   * - phid falls
     - 50 us - t_no
     - 49.5 us
     - 48.5 us
   * - phi rises
     - 50 us
     - 50 us
     - 50 us

phi is therefore high for 25 us of each period and phid for 25 us - 2 t_no.
The ramps are resolved only when the first time step after an edge is 1 ns or
less. ngspice-45 takes that step as a tenth of the maximum step, so in a deck
with a maximum step above 10 ns each edge lasts one time step.

1.3 Check
---------

The timing is checked by the command below, which runs gh_nonoverlap alone in
ngspice for 205 us (four periods) at a 10 ns maximum step and reads the 0.9 V
crossings of phi and phid. The option -deck runs it on another copy of the
subcircuit.

.. code-block:: sh

   tclsh clock/phases.tcl -t_no 0.5e-6

It prints the figures in the table below, each the worst over the run, and
ends with "phases ok" or with "phases wrong" and the faults, exiting non-zero
in that case and whenever ngspice is missing, fails or writes data it cannot
read.

.. list-table:: Figures of the check
   :header-rows: 1
   :widths: 18 46 20

   * - Figure
     - Meaning
     - Limit
   * - t_rise_after_ns
     - delay from a fall of phi to the rise of phid
     - t_no +- 5 ns
   * - t_fall_before_ns
     - delay from a fall of phid to the rise of phi
     - t_no +- 5 ns
   * - phi_high_us
     - length of a whole phi pulse
     - 25 us +- 5 ns
   * - period_us
     - spacing of successive rises, and of successive falls, of phi
     - 50 us +- 5 ns
   * - first_fall_us
     - first fall of phi, which must be high at t = 0
     - 25 us +- 5 ns
   * - overlap
     - number of intervals in which phi and phid are both above 0.9 V
     - 0

The check gave the readings below with ngspice-45.

.. list-table:: Readings of the check
   :header-rows: 1
   :widths: 12 14 14 12 12 12 10

   * - t_no
     - t_rise_after_ns
     - t_fall_before_ns
     - phi_high_us
     - period_us
     - first_fall_us
     - overlap
   * - 0.5 us
     - 500.001
     - 499.999
     - 25.000000
     - 50.000000
     - 25.000500
     - 0
   * - 1.5 us
     - 1500.001
     - 1499.999
     - 25.000000
     - 50.000000
     - 25.000500
     - 0

2. Gate Drivers
===============

2.1 Circuit
-----------

gh_clkdrv turns the 1 ns phases of gh_nonoverlap into slow edges on the gate
nets of the switch pair. Each phase drives one gh_inv stage, a fixed inverter
followed by a current-starved inverter, so that the stage output follows its
input. In the starved inverter the switching transistors (XPW and XNW) sit at
the rails and the starving transistors (XPS1 to XPS4 and XNS1 to XNS4) sit
between them and the output. When an edge starts, the switching transistor
pulls its tail node (ptail or ntail) to the rail, so the tail draws no
charge from the output and the output moves with the starving current alone.
A pfet diode in gh_pmirror takes the bias current from the ibias pin, and its
output feeds the nfet diode of gh_nmirror, so the two bias branches carry
about 2 x ibias from vdd. The mirrors and the starving transistors are drawn
with fingers of 0.5 um by 1.0 um, and every device of the block sits inside
one gh_ringn ring tied to vdd.

The stage was reordered on 2026-12-25. The third review, TR1, asks that the
switch gate net fall as a ramp over 1.7 V to 1.2 V, where the switch opens
for inputs of 0.4 V to 0.8 V. The earlier stage, with the starving
transistors at the rails, did not. Its ntail sat at 0 V while the output was
high, so at the start of each fall the output shared 3.1 fC with it in 1.1
ns, a step from 1.80 V to 1.54 V. The same edge lifted nbias by about 57 mV,
which raised the starving current 3.7 times for a while. The gate net
therefore fell 3.5 times faster from 1.7 V to 1.2 V than the full-swing ramp
of its 90 % to 10 % time at ibias = 100 nA, and 5.1 times faster at 9 nA.
These figures come from transients of the extracted stage at tt_27 with a
0.2 ns maximum step, run on 2026-12-25 outside the project's benches. The
ptail node of the earlier stage sat at vdd while the output was low, so its
rises began with the same kind of step. With the reordered stage the test
clkdrv-3.2 reads ratios of 0.88 at 100 nA and 0.89 at 9 nA (Section 2.5).

The reordered layout carries the output on metal 2 across the bias bars,
which adds 1.27 fF of wiring to each gate net (Section 2.5), so both edges
are longer than on the earlier stage. In transients of the same study at
tt_27 with a 2 ns maximum step, the reorder alone, made in the netlist of
the earlier layout, lengthened the fall from 93 ns to 98 ns and the rise
from 53 ns to 77 ns, and the new layout brought them to 115 ns and 97 ns.

The finger counts below set the edge currents. The fall of a stage output is
driven by 4/3 x ibias and its rise by 2 x ibias.

.. list-table:: Bias fingers of gh_clkdrv
   :header-rows: 1
   :widths: 20 40 12

   * - Cell
     - Device
     - Fingers
   * - gh_pmirror
     - diode on ibias
     - 2
   * - gh_pmirror
     - output into the gh_nmirror diode
     - 2
   * - gh_nmirror
     - diode on nbias
     - 3
   * - gh_inv
     - pfet and nfet starving transistors, each
     - 4

2.2 Pins
--------

The block has the pins in the table below. Every signal pin is on metal 2 at
the edge of the ring, so wires reach it over the ring's metal 1.

.. list-table:: Pins of gh_clkdrv
   :header-rows: 1
   :widths: 14 12 54

   * - Pin
     - Direction
     - Description
   * - phi
     - input
     - track phase from gh_nonoverlap, left edge
   * - phid
     - input
     - dummy phase from gh_nonoverlap, right edge
   * - ibias
     - input
     - bias current; the testbench sinks 100 nA from it to vss, left edge
   * - gate
     - output
     - switch gate net, follows phi, top edge
   * - gate_dummy
     - output
     - dummy gate net, follows phid, top edge
   * - vdd
     - supply
     - 1.8 V, on the ring's metal 1
   * - vss
     - supply
     - ground, bottom edge

2.3 Rows
--------

The block is held to the rows below, which the sign-off configuration adds
beside the locked specification. They are measured by benches/clkdrv.sp on
the extracted gh_clkdrv at all eleven corners, at ibias = 100 nA, with the
extracted gh_swpair and 1 pF hold capacitors as the load of both gate nets.
An edge is the 90 % to 10 % time divided by 0.8, which scales it to the full
swing. The bias current is the mean vdd current over a quiet part of the
track phase.

.. list-table:: Rows of gh_clkdrv
   :header-rows: 1
   :widths: 22 36 14 28

   * - Row
     - Figure
     - Limit
     - Measured, all corners
   * - clkdrv_bias
     - idd_bias_ua, bias branches
     - <= 0.3 uA
     - 0.201 to 0.230 uA (ff_hot)
   * - clkdrv_edge
     - fall_gate_ns, switch gate net
     - 70 to 130 ns
     - 111.8 to 117.7 ns
   * - clkdrv_edge_dummy
     - fall_dummy_ns, dummy gate net
     - 70 to 130 ns
     - 107.9 to 114.0 ns

The measured range comes from the whole `signoff run
signoff/grainhold.toml` of 2026-12-25, with the reordered stage. At tt_27 the
switch gate falls in 114.5 ns and the dummy gate in 110.6 ns. The rises take
91.5 ns to 97.7 ns over the corners, and 96.7 ns and 93.4 ns at tt_27. They
are shorter than the falls because the pfet starving transistors mirror a
diode of two fingers, but by less than the ratio of the two currents.

The bench also prints slope_gate_v_per_us, the mean slope of the switch gate
net over the range where the switch opens, and edge_opening_ns, the supply
divided by that slope. A gate net that falls as a ramp reads the same
edge_opening_ns as fall_gate_ns. The range runs from 1.7 V to 1.2 V, or
from 80 mV below a supply lower than 1.78 V. In
`signoff sim signoff/grainhold.toml clkdrv` of 2026-12-25 the slope at
tt_27 is 13.77 V/us, so edge_opening_ns is 130.7 ns, and over the eleven
corners edge_opening_ns lies between 121.4 ns and 137.7 ns, where
fall_gate_ns is 0.84 to 0.94 times edge_opening_ns. The gate now falls a
little more slowly over the opening range than over its whole swing.

2.4 Edge Time against ibias
---------------------------

The fall time is inversely proportional to ibias from 20 nA to 200 nA
within 5 %, as the table shows, and the three corners agree within 1.2 %
there. At 500 nA the falls are up to 12 % longer than the 100 nA figure
scaled by the current. The table was made by `make study-clkdrv` on
2026-12-25 with the reordered stage, which runs the clkdrv bench on the
extracted netlists at three corners and six bias currents. Its 1 uA row is
not given, because the bench's maximum step of 5 ns is coarse on an edge
of about 13 ns.

At 20 nA and ff_hot the fall takes 598 ns, 1 % longer than at tt_27. The
earlier stage took 885 ns there, because the leakage of the hot, fast
devices took a large share of a starving current of 27 nA. In the reordered
stage the off switching transistor is in series with the starving
transistors. In the ff_hot operating point of the clkdrv bench the tail
node between them settles 0.25 V below vdd on the pfet side of the dummy
stage and 0.38 V above vss on the nfet side of the switch stage, so the off
switching transistor has only that much across it. The bias current at
ff_hot, which includes that leakage, fell from 0.253 uA to 0.230 uA.

.. list-table:: Fall time of the gate nets, 90 % to 10 % scaled to full swing, in ns
   :header-rows: 1

   * - ibias
     - tt_27 gate
     - tt_27 dummy
     - ss_cold gate
     - ss_cold dummy
     - ff_hot gate
     - ff_hot dummy
   * - 20 nA
     - 591.8
     - 573.1
     - 594.8
     - 576.5
     - 598.1
     - 576.8
   * - 50 nA
     - 227.0
     - 218.9
     - 227.0
     - 220.7
     - 228.7
     - 220.1
   * - 100 nA
     - 114.5
     - 110.6
     - 114.5
     - 110.6
     - 114.9
     - 110.1
   * - 200 nA
     - 58.3
     - 56.3
     - 58.3
     - 56.5
     - 58.5
     - 56.3
   * - 500 nA
     - 24.5
     - 24.6
     - 24.8
     - 23.8
     - 25.6
     - 23.9

2.5 Hand Check
--------------

The edge measurement is compared with C V / I at tt_27 and 100 nA by the test
clkdrv-3.1. The load C is the charge drawn by the gate net of the extracted
switch pair over the full swing, divided by 1.8 V (benches/gateload.sp, a
second run), plus the capacitance of the net in the extracted gh_clkdrv. The
current I is ibias times the starve fingers over the nmirror diode fingers.
The drain junctions of the driver are left out of C, so the hand value is
expected to be low. The table gives the figures that clkdrv-3.1 printed on
2026-12-25 with the reordered stage. Each load is 1.27 fF above that of the
earlier stage, 5.68 fF and 5.29 fF, with the new output wiring across the
bias bars.

.. list-table:: Hand check at tt_27 and 100 nA
   :header-rows: 1
   :widths: 18 16 16 16 16

   * - Net
     - C
     - C V / I
     - Measured
     - Ratio
   * - gate
     - 6.95 fF
     - 93.9 ns
     - 114.5 ns
     - 1.22
   * - gate_dummy
     - 6.56 fF
     - 88.6 ns
     - 110.6 ns
     - 1.25

The test passes while the two agree within a factor of 1.5 in either
direction, which catches a factor of 2 in the measurement or a swapped edge.

The test clkdrv-3.2 holds the switch gate net to a ramp where the switch
opens, as the third review, TR1, asks. It runs `signoff sim
signoff/grainhold.toml clkdrv --corner tt_27 --at ibias=100n,9n` and passes
while fall_gate_ns over edge_opening_ns (Section 2.3) lies between 1 / 1.5
and 1.5 at both currents. On 2026-12-25 it printed the figures below.

.. list-table:: Gate fall against the opening-range slope at tt_27 (clkdrv-3.2)
   :header-rows: 1
   :widths: 14 18 18 12

   * - ibias
     - fall_gate_ns
     - edge_opening_ns
     - Ratio
   * - 100 nA
     - 114.5
     - 130.7
     - 0.88
   * - 9 nA
     - 1313.5
     - 1469.0
     - 0.89

The earlier stage read 3.5 at 100 nA and 5.1 at 9 nA in the transients of
Section 2.1, which take the slope from 1.7 V, and would fail the test.

2.6 Switch Gate during the Hold
-------------------------------

The two gate nets are coupled by about 1.2 fF of extracted wiring, 1.15 fF
in gh_swpair and 0.05 fF in gh_clkdrv. During the hold the switch gate net
is held low only through its nfet starving transistors and XNW. The bench
prints gate_lift_mv, the highest level of the switch gate net from 26 us to
49 us, which includes the rise of phid. It reads 0.04 mV at tt_27 and
0.35 mV at ff_hot with 100 nA, and 1.41 mV at ff_hot with 20 nA (`signoff
sim signoff/grainhold.toml clkdrv --corner tt_27,ff_hot,ss_cold --at
ibias=20n,100n`, run on 2026-12-25 with the reordered stage). The earlier
stage read 0.17 mV, 7.2 mV and 41 mV in the same command. These levels are
far below the threshold of the switch.

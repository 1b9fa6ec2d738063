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
input. The starving transistors sit next to the rails and share diffusion
with the switching transistors, which keeps the node between them small and
avoids a fast charge-sharing step at the start of each edge. A pfet diode in
gh_pmirror takes the bias current from the ibias pin, and its output feeds
the nfet diode of gh_nmirror, so the two bias branches carry about 2 x ibias
from vdd. All devices are drawn with fingers of 0.5 um by 1.0 um, and every
device of the block sits inside one gh_ringn ring tied to vdd.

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
     - 0.201 to 0.253 uA (ff_hot)
   * - clkdrv_edge
     - fall_gate_ns, switch gate net
     - 70 to 130 ns
     - 89.1 to 99.9 ns
   * - clkdrv_edge_dummy
     - fall_dummy_ns, dummy gate net
     - 70 to 130 ns
     - 82.2 to 91.6 ns

The measured range comes from `signoff sim signoff/grainhold.toml clkdrv`,
run on the committed design. At tt_27 the switch gate falls in 91.8 ns and
the dummy gate in 83.9 ns. The rises are faster, 48 ns to 57 ns, because the
pfet starving transistors mirror a diode of two fingers.

2.4 Edge Time against ibias
---------------------------

The fall time is inversely proportional to ibias over the range below, as
the table shows. It was made by `make study-clkdrv`, which runs the clkdrv
bench on the extracted netlists at three corners and six bias currents. At
20 nA and ff_hot the fall slows to 885 ns, because the leakage of the hot,
fast devices takes a large share of a starving current of 27 nA.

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
     - 461.6
     - 425.2
     - 461.9
     - 435.6
     - 884.6
     - 624.4
   * - 50 nA
     - 184.1
     - 170.5
     - 184.3
     - 173.6
     - 214.3
     - 198.4
   * - 100 nA
     - 91.8
     - 83.9
     - 91.4
     - 86.1
     - 99.9
     - 90.1
   * - 200 nA
     - 45.6
     - 41.6
     - 45.6
     - 42.8
     - 48.0
     - 43.2
   * - 500 nA
     - 18.3
     - 16.7
     - 17.9
     - 17.0
     - 18.0
     - 17.3
   * - 1 uA
     - 8.9
     - 8.2
     - 8.7
     - 8.0
     - 9.2
     - 8.8

2.5 Hand Check
--------------

The edge measurement is compared with C V / I at tt_27 and 100 nA by the test
clkdrv-3.1. The load C is the charge drawn by the gate net of the extracted
switch pair over the full swing, divided by 1.8 V (benches/gateload.sp, a
second run), plus the capacitance of the net in the extracted gh_clkdrv. The
current I is ibias times the starve fingers over the nmirror diode fingers.
The drain junctions of the driver are left out of C, so the hand value is
expected to be low.

.. list-table:: Hand check at tt_27 and 100 nA
   :header-rows: 1
   :widths: 18 16 16 16 16

   * - Net
     - C
     - C V / I
     - Measured
     - Ratio
   * - gate
     - 5.68 fF
     - 76.7 ns
     - 91.8 ns
     - 1.20
   * - gate_dummy
     - 5.29 fF
     - 71.4 ns
     - 83.9 ns
     - 1.18

The test passes while the two agree within a factor of 1.5 in either
direction, which catches a factor of 2 in the measurement or a swapped edge.

2.6 Switch Gate during the Hold
------------------------------

The two gate nets are coupled by about 1.3 fF, and during the hold the
switch gate net is held low only through its starving transistor. The bench
prints gate_lift_mv, the highest level of the switch gate net from 26 us to
49 us, which includes the rise of phid. It reads 0.17 mV at tt_27 and 7.2 mV
at ff_hot with 100 nA, and 41 mV at ff_hot with 20 nA (`signoff sim
signoff/grainhold.toml clkdrv --corner tt_27,ff_hot,ss_cold --at
ibias=20n,100n`). These levels are far below the threshold of the switch.

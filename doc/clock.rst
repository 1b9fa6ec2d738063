===============
grainhold Clock
===============

The two phases of the sampler come from gh_nonoverlap, an XSPICE model of
the non-overlap logic that every testbench includes. It is a testbench model
and has no layout. A 20 kHz d_osc clock feeds two d_inverter stages, each
delaying its edges by t_no, and a d_and gate. Two dac_bridge models turn the
results into the analog phases phi and phid, which switch between 0 V and
1.8 V with 1 ns ramps and are referred to node 0.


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

A testbench includes the deck and places one instance, for example from
benches/.

.. code-block:: spice

   .include ../clock/nonoverlap.sp
   xclock phi phid gh_nonoverlap t_no=0.5u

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

.. driver edge time section follows

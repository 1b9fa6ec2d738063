* ------------------------------------------------------------------------------
* nonoverlap.sp               XSPICE non-overlap clock for the testbenches
* ------------------------------------------------------------------------------

* phi is high from 0 to 25 us of every 50 us period and phid is high from
* 25 us + t_no to 50 us - t_no, whatever t_no. Both swing from node 0 to supply.
* t_no must lie between 0 and 12.5 us, because XSPICE refuses a zero delay and
* phid vanishes at 12.5 us.

.subckt gh_nonoverlap phi phid params: t_no=0.5u supply=1.8

* ---- clock -------------------------------------------------------------------
* The d_osc of ngspice-45 loses a clock that starts high and pulls a first rise
* within 6.25 us of t = 0 onto t = 0. The clock therefore starts low, and its
* phase puts the first rise at 25 us - t_no.
aclock  0            clk      gh_clock

* ---- non-overlap -------------------------------------------------------------
* phi is the clock inverted and delayed by t_no, late is the clock delayed by
* 2 t_no, and phid is high while both clk and late are high.
alag    clk          phi_logic  gh_lag
alate   phi_logic    late       gh_lag
agate   [clk late]   phid_logic gh_and

* ---- bridges -----------------------------------------------------------------
abridge [phi_logic phid_logic] [phi phid] gh_bridge

.model gh_clock  d_osc      cntl_array=[-1 1] freq_array=[20k 20k] duty_cycle=0.5
+                           init_phase={360 * t_no / 50u}
.model gh_lag    d_inverter rise_delay={t_no} fall_delay={t_no}
.model gh_and    d_and      rise_delay=1e-12 fall_delay=1e-12
.model gh_bridge dac_bridge out_low=0 out_high={supply} t_rise=1n t_fall=1n

.ends gh_nonoverlap

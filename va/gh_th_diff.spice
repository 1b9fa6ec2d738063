* ------------------------------------------------------------------------------
* gh_th_diff.spice            the Verilog-A model as the subcircuit gh_th_diff
* ------------------------------------------------------------------------------

* A bench of gh_th_diff runs on the model when this file takes the place of
* the cell's netlist and ngspice has loaded build/va/gh_th_diff.osdi with
* pre_osdi. The model's gate ramps are the subcircuit's nets gate and
* gate_dummy, as in the block. The model card gh_th_diff_va holds the
* defaults of tt_27; va/params.tcl writes the card of another corner.

.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
nmodel inp inn outp outn phi phid ibias vdd vss gate gate_dummy gh_th_diff_va
.ends gh_th_diff

.model gh_th_diff_va gh_th_diff

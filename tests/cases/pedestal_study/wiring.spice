* wiring of the gate nets onto the hold nodes, written for pedestal_study.test:
* gate onto outp 0.3 fF in two capacitors, gate_dummy onto outn 0.25 fF
.subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss
Cw0 gate outp 2e-16
Cw1 outp gate 1e-16
Cw2 gate_dummy outn 0.25f
Cw3 gate vss 2e-15
Cw4 outp vss 1.6e-14
.ends

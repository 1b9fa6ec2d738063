* made-up extraction for the capacitance sum of clkdrv.test
.subckt made gate gate_dummy vdd vss
X0 gate a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Cw0 gate gate_dummy 1e-15
Cw1 vdd gate 2.5e-16
Cw2 gate vss 2.5e-16
Cw3 gate_dummy vss 4e-15
Cw4 vdd vss 9e-15
.ends made

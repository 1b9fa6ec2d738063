* X13 with its gate on the dummy's gate net, for model_agreement.test
.subckt gh_th_se in out phi phid ibias vdd vss
X13 out gate_dummy out vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.58 ps=6.32 w=0.5 l=0.15
.ends

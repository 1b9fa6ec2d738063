* switch finger lines as Magic's extraction writes them, for model_agreement.test
.subckt gh_th_se in out phi phid ibias vdd vss
X12 gate ibias xdriver_xphi_ptail vdd sky130_fd_pr__pfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=1
X13 in gate out vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
.ends

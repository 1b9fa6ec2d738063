v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gh_th_diff.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -60 0 0 {name=p1 lab=net_inp}
C {ipin.sym} -100 -40 0 0 {name=p2 lab=net_inn}
C {opin.sym} 100 -60 0 0 {name=p3 lab=net_outp}
C {opin.sym} 100 -40 0 0 {name=p4 lab=net_outn}
C {ipin.sym} -100 0 0 0 {name=p5 lab=net_phi}
C {ipin.sym} -100 20 0 0 {name=p6 lab=net_phid}
C {ipin.sym} -100 60 0 0 {name=p7 lab=net_ibias}
C {iopin.sym} 0 -100 3 0 {name=p8 lab=net_vdd}
C {iopin.sym} 0 100 1 0 {name=p9 lab=net_vss}

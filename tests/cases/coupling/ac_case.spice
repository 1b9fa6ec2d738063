* coupling case: capacitors only, compared with an ngspice AC run
.subckt coupling_ac outp outn gate gate_dummy phi phid vss
C1 gate outp 0.62f
C2 outp gate 1.5e-16
C3 outn gate 0.00041p
C4 gate gate_dummy 1.2f
C5 gate_dummy outn 0.45f
C6 outp gate_dummy 2.1e-16
C7 outn gate_dummy 0.05f
C8 phid outp 3e-13m
C9 outn phid 1.2e-7n
C10 phi outp 8e-11u
C11 outn phi 0.2f
C12 outp outn 0.7f
C13 gate vss 2.5f
C14 outp vss 22f
C15 vss outn 22f
C16 phi phid 0.3f
.ends coupling_ac

* coupling case: capacitors without a subcircuit
C1 gate outp 0.40f
C2 outn gate 0.40f
C3 gate_dummy outp 0.30f
C4 outn gate_dummy 0.30f
C5 phi outp 0.1f
C6 phid outn 0.1f

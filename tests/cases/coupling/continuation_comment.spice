* coupling case: continuation lines after comment lines, compared with an ngspice AC run
.subckt coupling_joined outp outn gate gate_dummy phi phid vss
C1 gate outp
* the value follows a comment line
+ 0.62f
C2 outn gate

+ 0.41f
C3 gate_dummy outp
$ a comment line opened by a dollar sign
+ 0.21f
C4 outn
// a comment line opened by two slashes
+ gate_dummy
* two comment lines
  * before the value
+ 0.50f
C5 phi outp 0.08f
C6 outn phi 0.20f
C7 phid outp 0.30f
C8 outn phid 0.12f
C9 gate outp 0.15f
C10 outp vss 22f
C11 vss outn 22f
.ends coupling_joined

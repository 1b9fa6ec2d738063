* coupling case: end-of-line comments, compared with an ngspice AC run
.subckt coupling_inline outp outn gate gate_dummy phi phid vss $ ports outp outn
$ a line opened by a dollar sign: C90 gate outp 1f
; a line opened by a semicolon: C91 gate outp 1f
// a line opened by two slashes: C92 gate outp 1f
C1 gate outp 0.62f $ a dollar sign after a blank: 1f
C2 outn gate 0.41f $1f
C3 gate_dummy outp 0.21f ; a semicolon after a blank: 1f
C4 outn gate_dummy 0.50f;1f
C5 phi outp 0.08f // two slashes after a blank: 1f
C6 outn phi 0.20f//1f
C7 phid outp 0.30f	$ a dollar sign after a tab: 1f
C8 outn phid 0.12f ; C9 outn phid 1f
C9 gate outp
+ 0.15f $ a comment on a continuation line: 1f
C10 gate_dummy gate$1 0.70f
C11 outp vss 22f
C12 vss outn 22f
.ends coupling_inline ; closing

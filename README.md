# grainhold

grainhold is a micropower differential sample-and-hold for the front end of a
cortical-recording ADC, on the SKY130 1.8 V devices. The product cell,
gh_th_diff, is a differential nMOS track-and-hold with half-size dummy switches
and 1 pF MiM hold capacitors. Every device in it is placed by the project's own
library of Magic Tcl generators in layout/.

## Tools

The build needs the SKY130 kit under `$PDK_ROOT` (sky130A), Magic, Netgen,
KLayout, ngspice and tclsh with tcllib. Sign-off is the command `signoff`, which
must be on the PATH. Its last line is the verdict, and only a last line of
`SIGNOFF PASS` is signed off. Whatever is still open is listed in
signoff/pending.

## Commands

`make` builds every view and runs the sign-off.

`make test` runs the tests, the own checks and the whole sign-off.

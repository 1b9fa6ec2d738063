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

## Contents

| Folder | What it holds |
|---|---|
| layout/ | gh.tcl, the library core, and one generator per primitive: gh_swpair (interdigitated switch pair with half-size dummies), gh_mimpair (common-centroid pair of 1 pF MiM capacitors) and gh_ringp (p+ substrate guard ring) |
| cells/ | each primitive's SPICE subcircuit, written by its generator |
| lef/ | each primitive's LEF view, written by its generator |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | tcltest cases of the generators and studies, run by tests/all.tcl |
| studies/ | the sampling-instant study of the design review, run by `make study-sampling` |
| doc/ | the design review |

`make update-views` copies freshly built netlists and LEF into cells/ and
lef/; the sign-off's rebuilt check fails while the two differ.

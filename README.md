# grainhold

grainhold is a micropower differential sample-and-hold for the front end of a
cortical-recording ADC, on the SKY130 1.8 V devices. The product cell,
gh_th_diff, is a differential nMOS track-and-hold with half-size dummy switches
and 1 pF MiM hold capacitors. Every device in it is placed by the project's own
library of Magic Tcl generators in layout/.

## Tools

The build needs the SKY130 kit under `$PDK_ROOT` (sky130A), Magic, Netgen,
KLayout, ngspice with its XSPICE code models and tclsh with tcllib; the tests
also need openvaf, xschem, gnuplot and a Python with KLayout's module named by
`$PYTHON_EXE`, which .ci/run checks (and installs gnuplot-nox). Sign-off is
the command `signoff`, which must be on the PATH. Its last line is the verdict,
and only a last line of `SIGNOFF PASS` is signed off. Whatever is still open is
listed in signoff/pending.

## Commands

`make` builds every view and runs the sign-off.

`make test` runs the tests, the own checks and the whole sign-off.

`make queries` runs the layout queries on the built gh_th_diff, gh_th_se and
gh_th_tg, one target each, which fails when any block fails: `make ring-check`
(every p+ guard ring is closed, holds the nfets of every switch and carries its
contacts along every side, and every n-well ring is closed and carries its
contacts along every side, the one of gh_th_tg holding the pfets of its
switch), `make primitives-check` (every device sits in a primitive) and `make
dummies-check` (every matched row ends in dummies).

`make coupling-check` runs checks/coupling.tcl on the extracted gh_th_diff: the
coupling of the gate nets and the phases onto outp and onto outn may differ by
at most 0.25 fF. It runs in `make test`.

`tclsh model/predict.tcl -corner tt -temp 27 -amp 0.2 -edge 1e-7 -fin_bin 61 -w 1e-6 -l 0.15e-6`
prints the harmonics that the distortion model predicts for a switch at one
corner, each term's share and the thesis forms beside them; `tclsh
model/sizing.tcl` picks the switch by Eq. 5.1 of the sample-and-hold thesis at
every corner and checks the hold capacitor against the noise row.

`make study-se-edge` runs the single-ended fft bench of gh_th_se at tt_27 at
gate edges of about 0.05, 0.25, 1 and 4 us and writes the table into
doc/variants.rst; it runs outside CI.

`make study-model` holds the distortion model against ngspice on the
extracted gh_th_se at nine points of amplitude and gate edge and, through
`make study-model-tau`, at the time-constant point; `make study-pedestal`
holds its pedestal against nine input levels of gh_th_diff and gh_th_se at
tt_27, ss_cold and ff_hot. Both write their tables into doc/model.rst and run
outside CI, where one point of each runs as a test; `make plots` draws the
plots of doc/ from the data the studies wrote, with gnuplot.

`make study-edge` runs the clean records of gh_th_se, gh_th_tg and gh_th_diff
against the gate edge at tt_27, with the end points at ss_cold and ff_hot,
beside the model and the sample-and-hold thesis's trend, and writes its
tables into doc/studies.rst; it runs outside CI, where one edge of gh_th_se
runs as a test.

`make va` compiles the Verilog-A model va/gh_th_diff.va with openvaf into
build/va/gh_th_diff.osdi; va/gh_th_diff.spice wraps it as the subcircuit
gh_th_diff for ngspice's pre_osdi, and tests/va.test holds it against the
extracted block in `make test` (doc/veriloga.rst).

doc/datasheet.rst is the datasheet of gh_th_diff: what the block does, its
pins and operating conditions, the specification's rows with their worst
figure over the corners, the characterisation plots, the layout and the
views. `make datasheet`, run after `make signoff`, writes its tables again
from the sign-off's report and redraws its plots.

`make crossings` runs the shorter testbenches at the corners crossed with both
passive corners, and `make mc-full` runs the pedestal rows with 500 mismatch
samples at every corner. Both run outside CI.

## Contents

| Folder | What it holds |
|---|---|
| layout/ | gh.tcl, the library core; one generator per primitive: gh_swpair (interdigitated switch pair with half-size dummies, and its one-sided form gh_swsingle), gh_mimpair (common-centroid pair of 1 pF MiM capacitors, and one side's row gh_mimsingle), gh_ringp (p+ substrate guard ring), gh_mirror (gh_pmirror and gh_nmirror, and the current source gh_psource), gh_inv (inverter and current-starved inverter stage, and its inverting form gh_invb), gh_tgate (transmission gate, and its switch form gh_tgswitch with half-size and end dummies in one row per device) and gh_ringn (n-well ring); and the blocks gh_clkdrv (gate drivers of phi and phid), gh_clkdrvb (their complements, for pfet gates), gh_th_diff (the product), gh_th_se (the single-ended nMOS variant) and gh_th_tg (the single-ended transmission-gate variant) |
| cells/ | each primitive's SPICE subcircuit, written by its generator, and the schematic of each block |
| lef/ | each cell's LEF view, written by Magic from the built layout |
| clock/ | gh_nonoverlap, the XSPICE non-overlap clock of the testbenches, and its timing check |
| benches/ | testbench decks of the sign-off and their post scripts, and the runner of a deck beside signoff sim with changed parameters or another netlist (run.tcl) |
| checks/ | the layout queries, Magic Tcl scripts run by `make queries`, and the coupling check on the extracted netlist |
| model/ | the distortion model: the kit's model-card reader (card.tcl), the thesis's terms and their corrections (terms.tcl), the product's switch parameters (sampler.tcl), and the sizing and prediction commands |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | tcltest cases, run by tests/all.tcl; cases/ holds the inputs they use, and faults/ the patches that the sign-off plants |
| xschem/ | the xschem symbol of gh_th_diff |
| va/ | the Verilog-A model of gh_th_diff, its subcircuit wrapper, the parameters of each corner (params.tcl) and the runner of the benches on the model or the block |
| studies/ | the sampling-instant study of the design review (`make study-sampling`), the driver edge against ibias (`make study-clkdrv`), the single-ended sampler against the gate edge (`make study-se-edge`), the model against ngspice (`make study-model`, `make study-pedestal`), SFDR against the gate edge (`make study-edge`) and the corners of `make crossings` |
| doc/ | the datasheet of gh_th_diff with its generator and plot scripts, the design review, the clock and driver datasheet, the sampler's pins, floorplan and coupling, the sampler testbenches, the distortion model, the sampler variants, the studies and the Verilog-A model |

`make update-views` copies freshly built netlists and LEF into cells/ and
lef/; the sign-off's rebuilt check fails while the two differ. A failing test
case that is listed in signoff/pending as test:FILE:CASE does not fail
tests/all.tcl, and a listed case that passes does.

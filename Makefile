# ------------------------------------------------------------------------------
# Makefile                    views, tests and sign-off of grainhold
# ------------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
MAGIC      := magic -dnull -noconsole -norcfile
TCLSH      := tclsh
CONFIG     := signoff/grainhold.toml

PRIMITIVES := gh_swpair gh_mimpair gh_ringp gh_pmirror gh_nmirror gh_inv gh_tgate gh_ringn gh_swsingle gh_mimsingle gh_tgswitch gh_invb gh_psource
BLOCKS     := gh_clkdrv gh_th_diff gh_th_se gh_clkdrvb gh_th_tg
GENERATORS := $(wildcard layout/*.tcl)

# ---- goals ---------------------------------------------------------------------

.SECONDARY:
.PHONY: all views layouts lef netlists va update-views test unit queries coupling-check signoff study-sampling study-clkdrv study-se-edge study-variants study-model study-model-tau study-pedestal study-edge plots datasheet crossings mc-full clean
all: views signoff

views: layouts lef netlists
layouts: $(PRIMITIVES:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
lef: $(PRIMITIVES:%=build/lef/%.lef) $(BLOCKS:%=build/lef/%.lef)
netlists: $(PRIMITIVES:%=build/cells/%.spice)

# ---- primitives ----------------------------------------------------------------

# One Magic run draws a primitive and writes its .mag, GDS, LEF and netlist.
build/stamp/%: $(GENERATORS)
	@mkdir -p build/stamp build/log
	GH_CELL=$* GH_BUILD=build $(MAGIC) layout/build.tcl </dev/null >build/log/$*.magic 2>&1 \
	    || { tail -n 5 build/log/$*.magic; exit 1; }
	@touch $@

# Each view has its own rule, so make never expects a netlist of a block, whose
# schematic is written by hand in cells/.
build/gds/%.gds: build/stamp/%
	@test -f $@
build/mag/%.mag: build/stamp/%
	@test -f $@
build/lef/%.lef: build/stamp/%
	@test -f $@
$(PRIMITIVES:%=build/cells/%.spice): build/cells/%.spice: build/stamp/%
	@test -f $@

# ---- blocks --------------------------------------------------------------------

# A block places the primitives' built layouts; its schematic is cells/NAME.spice.
build/stamp/gh_clkdrv: build/stamp/gh_pmirror build/stamp/gh_nmirror build/stamp/gh_inv build/stamp/gh_ringn
build/stamp/gh_th_diff: build/stamp/gh_swpair build/stamp/gh_ringp build/stamp/gh_mimpair build/stamp/gh_clkdrv
build/stamp/gh_th_se: build/stamp/gh_swsingle build/stamp/gh_ringp build/stamp/gh_mimsingle build/stamp/gh_clkdrv
build/stamp/gh_clkdrvb: build/stamp/gh_psource build/stamp/gh_nmirror build/stamp/gh_invb build/stamp/gh_ringn
build/stamp/gh_th_tg: build/stamp/gh_tgswitch build/stamp/gh_ringp build/stamp/gh_ringn build/stamp/gh_mimsingle \
    build/stamp/gh_clkdrv build/stamp/gh_clkdrvb

# Copy the generators' netlists and LEF into the committed views
update-views: netlists lef
	cp $(PRIMITIVES:%=build/cells/%.spice) cells/
	cp $(PRIMITIVES:%=build/lef/%.lef) $(BLOCKS:%=build/lef/%.lef) lef/

# ---- layout queries ------------------------------------------------------------

# Magic's own messages go to the log; the query's verdict is its last line.
# Magic exits 0 when a script dies while it is read in, so a check passes only
# on a passing verdict as well as a zero exit. Each query judges every block
# of QUERIED, with a log for each, and fails when any of them fails.
QUERIES := primitives dummies ring
QUERIED := gh_th_diff gh_th_se gh_th_tg
PASSING := ^(primitives|dummies): PASS |^guard ring closed$$
.PHONY: $(QUERIES:%=%-check)
queries: $(QUERIES:%=%-check)

$(QUERIES:%=%-check): %-check: $(QUERIED:%=build/stamp/%)
	@mkdir -p build/log
	@status=0; \
	for cell in $(QUERIED); do \
	    log=build/log/$*.$$cell.check; \
	    GH_LAYOUT=build/mag/$$cell.mag $(MAGIC) checks/$*.tcl </dev/null >$$log 2>&1; \
	    code=$$?; echo "$$cell: `tail -n 1 $$log`"; \
	    { test $$code -eq 0 && tail -n 1 $$log | grep -Eq '$(PASSING)'; } || status=1; \
	done; \
	exit $$status

# ---- coupling check ------------------------------------------------------------

# Gate-net coupling onto the two hold nodes, from the extracted block
build/extracted/gh_th_diff.spice: build/stamp/gh_th_diff
	signoff extract $(CONFIG) gh_th_diff >build/log/gh_th_diff.extract 2>&1 \
	    || { tail -n 5 build/log/gh_th_diff.extract; exit 1; }

coupling-check: build/extracted/gh_th_diff.spice
	@$(TCLSH) checks/coupling.tcl $< >build/log/coupling.check 2>&1; \
	    status=$$?; cat build/log/coupling.check; \
	    test $$status -eq 0 && tail -n 1 build/log/coupling.check | grep -q '^coupling: PASS'

# ---- Verilog-A model -----------------------------------------------------------

# The behavioural model of gh_th_diff, compiled by openvaf for ngspice's pre_osdi
va: build/va/gh_th_diff.osdi

build/va/gh_th_diff.osdi: va/gh_th_diff.va
	@mkdir -p build/va build/log
	openvaf $< -o $@ >build/log/openvaf.log 2>&1 || { tail -n 5 build/log/openvaf.log; exit 1; }

# ---- tests and sign-off --------------------------------------------------------

unit:
	$(TCLSH) tests/all.tcl

signoff: views
	signoff run $(CONFIG)

# tests/va.test runs the model against the extracted block, whose
# feed-through it reads from the extraction of the coupling check
test: views va build/extracted/gh_th_diff.spice unit queries coupling-check signoff

# ---- studies -------------------------------------------------------------------

# Sampling-time distortion of an ideal switch, second review case 1
study-sampling:
	$(TCLSH) studies/sampling_instant.tcl -amp 0.2 -edge 4e-6 -fin_bin 61 -spice
	$(TCLSH) studies/sampling_instant.tcl -amp 0.2 -edge 1e-6 -fin_bin 61 -spice

# Fall time of the driver outputs against ibias on the extracted gh_clkdrv
study-clkdrv: views
	$(TCLSH) studies/clkdrv_edge.tcl

# Distortion of gh_th_se against the gate edge at tt_27, into doc/variants.rst
study-se-edge: views
	$(TCLSH) studies/se_edge.tcl

# The three samplers side by side at tt_27, ss_cold and ff_hot, into doc/variants.rst
study-variants: views
	$(TCLSH) studies/variants.tcl
	$(TCLSH) studies/tg_conductance.tcl

# The distortion model against ngspice on the extracted gh_th_se: nine points
# of amplitude and edge, and the time constant at ss_cold, into doc/model.rst
study-model: views study-model-tau
	$(TCLSH) studies/model_agreement.tcl
	gnuplot studies/model_hd.gp

study-model-tau: views
	$(TCLSH) studies/tau_point.tcl

# Pedestal against input level of gh_th_diff and gh_th_se, into doc/model.rst
study-pedestal: views
	$(TCLSH) studies/pedestal.tcl

# SFDR of gh_th_se, gh_th_tg and gh_th_diff against the gate edge, beside the
# model and the thesis's trend, into doc/studies.rst
study-edge: views
	$(TCLSH) studies/edge.tcl
	gnuplot studies/edge_sfdr.gp

# The plots of doc/ from the data files the studies and the datasheet wrote
plots:
	gnuplot studies/model_hd.gp
	gnuplot studies/edge_sfdr.gp
	gnuplot doc/pedestal.gp
	gnuplot doc/corners.gp
	gnuplot doc/droop.gp

# The datasheet's tables from the last sign-off, its droop waveform and its
# layout picture; run after make signoff
datasheet: layouts
	$(TCLSH) doc/datasheet.tcl
	$(TCLSH) doc/droop_waveform.tcl
	$(PYTHON_EXE) doc/layout.py build/gds/gh_th_diff.gds doc/plots/gh_th_diff_layout.png
	gnuplot doc/corners.gp
	gnuplot doc/droop.gp

# Shortest testbench of each block at the corners crossed with both passive
# corners, and ff_hot and ss_cold at 1.62 V, run once outside CI
CORNERS   := tt_27,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot
CROSSINGS := tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_low,ss_hot_high,ff_cold_low,ff_hot_high,sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high,ff_hot_1v62,ss_cold_1v62
# Every bench runs even after one misses a row; the target fails at the end.
crossings: views
	@status=0; \
	for bench in settle supply clkdrv droop settle_se settle_tg; do \
	    signoff sim studies/crossings.toml $$bench --corner $(CROSSINGS) || status=1; \
	done; \
	signoff sim studies/crossings.toml pedestal --samples 0 --corner $(CROSSINGS) || status=1; \
	exit $$status

# The pedestal rows with 500 mismatch samples at every corner, run outside CI
mc-full: views
	signoff sim $(CONFIG) pedestal --samples 500 --corner $(CORNERS)

clean:
	rm -rf build spec

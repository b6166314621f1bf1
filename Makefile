# rudbias: make targets. The sign-off is the `signoff` command (installed on the machine, not part of
# this project); these targets only call it, ngspice, pytest, Icarus (logic) and the kit's stock OpenROAD
# flow in $FLOW_HOME (flow, dec-netlist).

CONFIG    := signoff/rudbias.toml
BENCHES   := ripple linereg psrr compliance pair atest startup iq noise atest_powerup
CORES     ?= $(shell nproc)
PYTHON    ?= python3
SPICEINIT := build/blocks/.spiceinit

.PHONY: typical test unit signoff pending blocks block startup-ramps crossings seeds forms tester-limits core-spread extracted sweeps layout rules plots curves curves-draw logic flow dec-netlist clean

# The main job: the whole circuit in transistors at the typical corner, every bench, and its table.
typical: layout
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(CORES) --out build/typical
	@cat build/typical/spec/table.md

# The tests: the project's own unit tests, the drawn blocks built from their scripts and measured by the
# project's own rule script, then the sign-off runs, whole (the drawn blocks' own configurations, then the
# whole circuit on their extracted netlists), and the pending list.
DRAWN     := rudbias_core rudbias_mirrors rudbias_decap
test: unit layout rules
	@rc=0; for c in $(DRAWN); do signoff run signoff/$$c.toml || rc=$$?; done; \
	signoff run $(CONFIG) || rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# The drawn blocks: each is a short Magic Tcl script over the kit's device generators (layout/NAME.tcl),
# which writes build/layout/NAME.gds; the core's rppd then gets its EXTBlock layer (layout/extblock.py).
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/rudbias_core.gds: layout/rudbias_core.tcl
	mkdir -p build/layout && rm -f $@
	$(MAGIC) layout/rudbias_core.tcl > build/layout/rudbias_core.log 2>&1 || (tail -20 build/layout/rudbias_core.log; false)
	test -s $@
	$(PYTHON) layout/extblock.py $@

build/layout/rudbias_mirrors.gds: layout/rudbias_mirrors.tcl
	mkdir -p build/layout && rm -f $@
	$(MAGIC) layout/rudbias_mirrors.tcl > build/layout/rudbias_mirrors.log 2>&1 || (tail -20 build/layout/rudbias_mirrors.log; false)
	test -s $@

build/layout/rudbias_decap.gds: layout/rudbias_decap.tcl
	mkdir -p build/layout && rm -f $@
	$(MAGIC) layout/rudbias_decap.tcl > build/layout/rudbias_decap.log 2>&1 || (tail -20 build/layout/rudbias_decap.log; false)
	test -s $@

# The specification's LU.b and wide-line spacing, measured by the project's own script on each GDS; it
# fails on a miss (signoff holds no command bench that reads no netlist: see signoff/pending). Blocks with
# no MOS (NO_NPLUS) have no N+ for LU.b to hold: the script says so, and fails if one has N+ after all.
NO_NPLUS  := rudbias_decap
rules: layout
	$(PYTHON) layout/rules.py --check $(foreach c,$(DRAWN),$(if $(filter $(c),$(NO_NPLUS)),--no-nplus) build/layout/$(c).gds)

# The layout plots in docs/ (KLayout's Python module), redrawn by hand after a layout change.
plots: layout
	for c in $(DRAWN); do $(PYTHON) layout/plot.py build/layout/$$c.gds docs/layout_$$c.png || exit 1; done

# Block benches with plain ngspice at tt (benches/blocks/*.sp), each in its own folder under build/.
$(SPICEINIT):
	mkdir -p $(dir $@)
	sed "s#\$$PDK_ROOT/\$$PDK#$(PDK_ROOT)/ihp-sg13g2#g" $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > $@

block: $(SPICEINIT)
	@test -n "$(B)" || (echo "usage: make block B=core|startup|mirrors|mirrors_stb|filter|mux|atest_off" && false)
	mkdir -p build/blocks/$(B) && cp $(SPICEINIT) build/blocks/$(B)/
	cd build/blocks/$(B) && ngspice -b ../../../benches/blocks/$(B).sp

# core_temp and core_mc take their corner from the run folder: `make core-spread` runs them.
blocks:
	for b in $(filter-out core_temp core_mc,$(basename $(notdir $(wildcard benches/blocks/*.sp)))); do $(MAKE) --no-print-directory block B=$$b || exit 1; done

# Start-up on the 1 us, 10 us, 100 us and 10 ms ramps at tt, ss_cold and ff_hot, outside CI: the rows'
# table, then each run's overshoot and time to 1 % (no row holds the latter) from its post-processor's log.
startup-ramps:
	-signoff sim $(CONFIG) startup --corner tt,ss_cold,ff_hot --at ramp=1e-6,1e-5,1e-4,1e-2 -j $(CORES) --out build/ramps
	@cat build/ramps/spec/table.md
	@grep -H -E '^(worst_overshoot_pct|time_to_1pct_us) =' build/ramps/spec/startup/*/post.log

# The datasheet's curves, outside CI: at each of tt, ss_cold and ff_hot, the start-up bench on the 1 us
# and 10 ms ramps and the compliance bench (the whole circuit, core and array extracted), each corner into
# build/curves_<corner>/ (the compliance run beside the two start-up runs: three cores at most). signoff
# sim exits 1 on a missed row (the start-up overshoot, review D2, is open) as well as on a failed run, so
# only a higher status stops here, and curves.py refuses any run whose log, curve or meas.txt is wrong; then
# docs/plots/curves.py draws docs/startup_supply.png, startup_1us.png, startup_10ms.png and compliance.png
# and writes the table of currents, the loads' gm and start-up times to build/curves.md. Each plot names
# the commit that its runs were made on (build/curves_<corner>/commit).
CURVE_CORNERS ?= tt ss_cold ff_hot
CURVES_PNG    ?= docs
curves: layout
	@for c in $(CURVE_CORNERS); do \
	  mkdir -p build/curves_$$c; git describe --always --dirty > build/curves_$$c/commit; \
	  signoff sim $(CONFIG) compliance --corner $$c --out build/curves_$$c/compliance \
	    > build/curves_$$c/compliance.log 2>&1 & pid=$$!; \
	  signoff sim $(CONFIG) startup --corner $$c --at ramp=1e-6,1e-2 -j 2 --out build/curves_$$c/startup; rs=$$?; \
	  wait $$pid; rc=$$?; cat build/curves_$$c/compliance.log; \
	  if [ $$rs -gt 1 ] || [ $$rc -gt 1 ]; then echo "curves: signoff sim could not run at $$c"; exit 1; fi; \
	done
	$(MAKE) --no-print-directory curves-draw

# Redraws the curves from the runs already in build/curves_<corner>/.
curves-draw:
	@for c in $(CURVE_CORNERS); do test -s build/curves_$$c/commit || { echo "curves: no runs in build/curves_$$c"; exit 1; }; done
	$(PYTHON) docs/plots/curves.py --png $(CURVES_PNG) \
	  --source "runs of commit $$(cat $(CURVE_CORNERS:%=build/curves_%/commit) | sort -u | paste -sd/)" \
	  $(CURVE_CORNERS:%=build/curves_%) > build/curves.md
	@cat build/curves.md

# The working state of the operating-point decks (atestmc, pair), outside CI: benches/seeds.sp at tt,
# nominal, for each mode (SEL codes 0 to 7 with TEST_EN high; 8 test mode off), then benches/seeds.py
# types benches/lib/seeds.inc from their states. Run after a change that moves a node of the working state.
SEED_MODES := 0,1,2,3,4,5,6,7,8
seeds: layout
	signoff sim forms/forms.toml seeds --corner tt --at mode=$(SEED_MODES) -j $(CORES) --out build/seeds
	SEEDS_SOURCE="the runs of benches/seeds.sp at tt, nominal, on $$(git describe --always --dirty)" \
	  $(PYTHON) benches/seeds.py build/seeds/spec/seeds/* > build/seeds.inc
	mv build/seeds.inc benches/lib/seeds.inc

# The operating-point forms of atestmc and pair beside their transient forms, on the nominal sample at
# tt, outside CI; each run's figures from its post.log.
forms: layout
	signoff sim forms/forms.toml atestmc atestmc_tran pair pair_tran --corner tt --samples 0 -j $(CORES) --out build/forms
	@for b in atestmc atestmc_tran pair pair_tran; do echo "== $$b"; cat build/forms/spec/$$b/tt/post.log; done

# The crossings of the specification's ranges (crossings/crossings.toml adds their corners to the whole
# configuration), outside CI: the shortest benches, start-up on the 1 us ramp; figures in
# build/crossings/*/spec/table.md and values.csv, recorded in docs/crossings.md.
CROSSINGS := ss_m40_3v0,ss_m40_3v6,ff_105_3v0,ff_m40_3v6_bcs,ff_m40_3v6_wcs,tt_m40_3v6,tt_105_3v0,ss_m40_3v0_bcs,ff_105_3v6_wcs,sf_m40_3v0,fs_105_3v6,ss_105_3v0_wcs,ss_105_3v6_wcs
crossings: layout
	signoff sim crossings/crossings.toml linereg psrr stability atest --corner $(CROSSINGS) -j $(CORES) --out build/crossings/benches
	signoff sim crossings/crossings.toml startup --corner $(CROSSINGS) --at ramp=1e-6 -j $(CORES) --out build/crossings/startup
	@cat build/crossings/benches/spec/table.md build/crossings/startup/spec/table.md

# The production tester's limits (docs/datasheet.md, production test), outside CI. The atest bench at the
# tester's temperature, 27 C, at each pair of MOS corner (ss, ff) and passives corner (wcs, bcs: res, cap
# and hbt), each at 3.0, 3.3 and 3.6 V, and at tt (crossings/tester.toml), into build/tester: about 4
# minutes of one core a corner, 30 minutes on two. Then crossings/tester_check.py prints every code's
# reading at every corner against the limits in crossings/tester_limits.toml, and every ratio between
# codes against its limits; it checks that the datasheet's limit tables carry the same limits, and its
# limits table and table of the spread per pair the run's readings, and fails on a reading or ratio
# outside, a limit closer to the readings than the guard band, a missing corner or code, or an unread line.
# signoff sim exits 1 on a missed row as well as on a failed run, so only a higher status stops here; the
# check refuses a corner whose meas.txt is missing or short. The run is redone only when a file that it
# reads is newer than it; build/tester/commit names the commit of the tree it ran on.
TESTER_CORNERS := tt,ss_27_3v3_wcs,ss_27_3v3_bcs,ff_27_3v3_wcs,ff_27_3v3_bcs,ss_27_3v0_wcs,ss_27_3v0_bcs,ff_27_3v0_wcs,ff_27_3v0_bcs,ss_27_3v6_wcs,ss_27_3v6_bcs,ff_27_3v6_wcs,ff_27_3v6_bcs
TESTER_INPUTS  := crossings/tester.toml $(CONFIG) signoff/rudbias.limits.toml benches/atest.sp \
                  $(wildcard ip/*.sp benches/lib/*) $(DRAWN:%=build/layout/%.gds)
tester-limits: layout build/tester/commit
	$(PYTHON) crossings/tester_check.py --limits crossings/tester_limits.toml --datasheet docs/datasheet.md \
	  --corners $(TESTER_CORNERS) build/tester
	@echo "run: signoff sim crossings/tester.toml atest at commit $$(cat build/tester/commit)"

build/tester/commit: $(TESTER_INPUTS)
	@commit=$$(git describe --always --dirty); rm -rf build/tester; \
	signoff sim crossings/tester.toml atest --corner $(TESTER_CORNERS) -j $(CORES) --out build/tester; rc=$$?; \
	if [ $$rc -gt 1 ]; then echo "tester-limits: signoff sim could not run"; exit 1; fi; \
	echo $$commit > $@

# The reference's own spread about the production test's 27 C, for the tester's guard band (datasheet,
# production test): plain ngspice on the schematic core, at tt and at the four MOS x passives pairs, of
# benches/blocks/core_temp.sp (its temperature coefficient from 24 to 30 C, the kit's nominal sections)
# and benches/blocks/core_mc.sp (30 fixed-seed mismatch samples at 27 C, the kit's mismatch sections),
# each in build/blocks/core_<deck>_<pair>/ with the corner file that it writes there; under a minute.
SPREAD_PAIRS := tt:tt:typ ss_wcs:ss:wcs ss_bcs:ss:bcs ff_wcs:ff:wcs ff_bcs:ff:bcs
core-spread: $(SPICEINIT)
	@for p in $(SPREAD_PAIRS); do set -- $$(echo $$p | tr : ' '); \
	  for d in temp mc; do w=build/blocks/core_$${d}_$$1; mm=; [ $$d = mc ] && mm=_mismatch; \
	    mkdir -p $$w && cp $(SPICEINIT) $$w/ && \
	    sed -e "s/mos_tt/mos_$$2$$mm/g" -e "s/res_typ/res_$$3$$mm/" -e "s/cap_typ/cap_$$3/" -e "s/dio_tt/dio_$$2/" \
	      benches/lib/corner_tt.inc > $$w/corner.inc && \
	    (cd $$w && ngspice -b ../../../benches/blocks/core_$$d.sp > run.log 2>&1); \
	    grep -q '^bench_ok = 1' $$w/run.log || { echo "core-spread: $$w failed"; tail -5 $$w/run.log; exit 1; }; \
	    echo "$$1 $$d: $$(grep -E '^(iref|tc_|op_vs|samples|mean|sigma)' $$w/run.log | paste -sd' ')"; \
	  done; done

# The binding rows on the extracted core and array (extracted/extracted.toml), outside CI for now.
extracted: layout
	signoff sim extracted/extracted.toml linereg psrr compliance --corner tt,ss_cold,ff_hot -j $(CORES) --out build/extracted_rows
	@cat build/extracted_rows/spec/table.md

# The decoder's logic bench (benches/logic.py): its self-checking Icarus bench on the RTL and on
# ip/rudbias_dec.sp typed into the kit's cell models; figures failures and unknown_outputs.
logic:
	$(PYTHON) benches/logic.py --netlist ip/rudbias_dec.sp --out build/logic

# The decoder through the kit's stock OpenROAD flow into build/flow (flow/run.sh, about a minute on two
# threads), then its figures from the flow's reports, and the check that ip/rudbias_dec.sp equals what
# flow/dec_netlist.py types from the synthesised netlist (the flow bench of signoff runs the same).
FLOW_WORK := build/flow
FLOW_SYNTH = $(FLOW_WORK)/results/ihp-sg13g2/rudbias_dec/base/1_2_yosys.v
flow:
	flow/run.sh $(FLOW_WORK)
	$(PYTHON) flow/report.py $(FLOW_WORK)
	$(PYTHON) flow/dec_netlist.py $(FLOW_SYNTH) --check ip/rudbias_dec.sp

# After a change of rtl/rudbias_dec.sv: run the flow and type ip/rudbias_dec.sp again from its netlist.
dec-netlist:
	flow/run.sh $(FLOW_WORK)
	$(PYTHON) flow/dec_netlist.py $(FLOW_SYNTH) --write ip/rudbias_dec.sp

# The model of errors and noise, outside CI: bench model at the three corners (each run in build/model_C,
# its time in build/model_C/seconds), then model/report.py: docs/model.md (figures per corner, failed
# runs too) and docs/rejection.png (model against the whole circuit's .ac, from the same runs).
MODEL_CORNERS := tt ss_cold ff_hot
sweeps: layout
	@rc=0; commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo "-modified"); \
	for c in $(MODEL_CORNERS); do \
	  start=$$(date +%s); \
	  signoff sim $(CONFIG) model --corner $$c --out build/model_$$c || rc=1; \
	  mkdir -p build/model_$$c; echo $$(( $$(date +%s) - start )) > build/model_$$c/seconds; \
	done; \
	$(PYTHON) model/report.py --commit $$commit --md docs/model.md --png docs/rejection.png $(MODEL_CORNERS:%=build/model_%) || rc=1; \
	exit $$rc

clean:
	rm -rf build

# mystrobe: `make` runs the main job (the lock bench at tt, and its plot); `make test` is what CI runs.
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/mystrobe.toml
LOCKRUN := build/signoff/mystrobe.sim.lock/spec/lock/tt
LOOPRUN := build/signoff/mystrobe.sim.loop/spec/loop
NOISERUN ?= build/signoff/mystrobe.sim.noise/spec/noise/tt

.PHONY: all lock plot plot-loop plot-noise plot-vco datasheet test pytest signoff-run pending clean layout

all: lock plot

# The whole transistor loop at the typical corner: band search, then 40 reference cycles from near lock, closed at
# the worst ILFD phase at release. Its ILFD is the drawn core's extraction, so the layout is made first when missing.
lock: build/layout/ilfd.pex.spice
	$(SIGNOFF) sim $(CONFIG) lock --corner tt

build/layout/ilfd.pex.spice:
	$(MAKE) layout

# doc/plots/lock_tt.png: phase error and vint per reference cycle, from the run above.
plot:
	MPLCONFIGDIR=$${TMPDIR:-/tmp}/mystrobe-mpl $(PYTHON) benches/plot_lock.py $(LOCKRUN) doc/plots/lock_tt.png \
	  "lock at tt, worst ILFD phase (make lock)"

# doc/plots/loop_step.png: the loop bench's step responses, transistors against the model, from the three corners'
# runs of a `make test` (signoff run) in this tree.
plot-loop:
	MPLCONFIGDIR=$${TMPDIR:-/tmp}/mystrobe-mpl $(PYTHON) benches/plot_loop.py doc/plots/loop_step.png \
	  "loop bench in signoff run: 50 ps reference step" tt=$(LOOPRUN)/tt ss_hot=$(LOOPRUN)/ss_hot ff_cold=$(LOOPRUN)/ff_cold

# doc/plots/phase_noise_tt.png: phase noise at the 3.2 GHz output by source, from a noise bench run
# (`signoff sim signoff/mystrobe.toml noise --corner tt`; NOISERUN=its folder for a run made with --out).
plot-noise:
	MPLCONFIGDIR=$${TMPDIR:-/tmp}/mystrobe-mpl $(PYTHON) benches/plot_noise.py $(NOISERUN) doc/plots/phase_noise_tt.png \
	  "noise bench at tt: phase noise by source (estimate)"

# doc/plots/vco_tuning.png: the VCO's 16 tuning curves at the three corners, from three runs of the vco bench one
# after another (about 5 minutes each on one core).
VCORUN := build/sim-vco
plot-vco:
	for c in tt ss_hot ff_cold; do $(SIGNOFF) sim $(CONFIG) vco --corner $$c --out $(VCORUN)-$$c || exit 1; done
	MPLCONFIGDIR=$${TMPDIR:-/tmp}/mystrobe-mpl $(PYTHON) benches/plot_vco.py doc/plots/vco_tuning.png \
	  "vco bench (benches/vco_tune.sp): $(VCORUN)-tt, -ss_hot, -ff_cold" \
	  tt=$(VCORUN)-tt ss_hot=$(VCORUN)-ss_hot ff_cold=$(VCORUN)-ff_cold

# doc/datasheet.md's rows table and reference range from the reports of a `make test` in this tree
# (build/signoff/mystrobe, build/signoff/ilfd): make datasheet LABEL="CI's run of COMMIT"
datasheet:
	@test -n "$(LABEL)" || { echo 'make datasheet: name the run, LABEL="CI'"'"'s run of COMMIT"' >&2; exit 1; }
	$(PYTHON) benches/datasheet_rows.py --label "$(LABEL)"

# The drawn ILFD core: build/layout/ilfd.gds (layout/ilfd.py, the kit's PCells), Magic's extraction of it through
# signoff (with signoff/ilfd.toml's own extracted netlist emptied), that netlist with each device's fingers merged
# back (build/layout/ilfd.pex.spice, which signoff/ilfd.toml names) and doc/plots/ilfd_layout.png.
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ilfd.py
	$(SIGNOFF) extract signoff/ilfd.toml -D pex= --to build/layout/magic --out build/signoff/ilfd-extract ilfd
	$(PYTHON) layout/pex.py build/layout/magic/ilfd.spice build/layout/ilfd.pex.spice
	$(PYTHON) layout/plot.py build/layout/ilfd.gds doc/plots/ilfd_layout.png

# CI: the drawn ILFD core first (make layout), then the project's own tests and signoff's run of every check of both
# configurations side by side: signoff/ilfd.toml (the core alone: DRC, LVS, extraction, ilfd_core_range) and the
# project's tests (build/pytest.log) run in the background beside the main configuration's run, each into its own log.
# Fails on SIGNOFF FAIL (or no verdict) in either or a failed test, and prints the tests' log, the pending list and both
# verdicts either way.
test: layout
	@mkdir -p build; status=0; \
	$(SIGNOFF) run signoff/ilfd.toml > build/signoff-ilfd.log 2>&1 & ilfd_pid=$$!; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & test_pid=$$!; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log; \
	wait $$test_pid || status=1; \
	wait $$ilfd_pid; \
	echo "--- the project's tests: $(PYTHON) -m pytest -q tests (build/pytest.log) ---"; \
	cat build/pytest.log; \
	echo "--- signoff run signoff/ilfd.toml (build/signoff-ilfd.log) ---"; \
	cat build/signoff-ilfd.log; \
	tail -n 1 build/signoff-run.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	tail -n 1 build/signoff-ilfd.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	echo "--- signoff/pending: open rows, parts not built yet and rows CI does not run ---"; \
	cat signoff/pending; \
	echo "$(CONFIG): $$(tail -n 1 build/signoff-run.log)"; \
	echo "signoff/ilfd.toml: $$(tail -n 1 build/signoff-ilfd.log)"; \
	exit $$status

clean:
	rm -rf build

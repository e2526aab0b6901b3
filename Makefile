# mystrobe: `make` runs the main job (the lock bench at tt, and its plot); `make test` is what CI runs.
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/mystrobe.toml
LOCKRUN := build/signoff/mystrobe.sim.lock/spec/lock/tt

.PHONY: all lock plot test pytest signoff-run pending clean

all: lock plot

# The whole transistor loop at the typical corner: band search, then 40 reference cycles from near lock.
lock:
	$(SIGNOFF) sim $(CONFIG) lock --corner tt

# doc/plots/lock_tt.png: phase error and vint per reference cycle, from the run above.
plot:
	MPLCONFIGDIR=$${TMPDIR:-/tmp}/mystrobe-mpl $(PYTHON) benches/plot_lock.py $(LOCKRUN) doc/plots/lock_tt.png \
	  "lock bench at tt: whole transistor loop (make lock)"

# CI: the project's own tests, then signoff's run of every check; fails on SIGNOFF FAIL or a failed test,
# and prints the pending list either way.
test:
	@mkdir -p build; status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log; \
	tail -n 1 build/signoff-run.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	echo "--- signoff/pending: open rows and parts not built yet ---"; \
	cat signoff/pending; \
	tail -n 1 build/signoff-run.log; \
	exit $$status

clean:
	rm -rf build

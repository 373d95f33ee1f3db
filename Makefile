CONFIG := signoff/preamp.toml
BENCHES := tone noise thd vc_sweep limit offset wakeup power pd loop core leakage
JOBS ?= 6
PYTHON ?= python3

.PHONY: sim sim-runs test pytest signoff gmid clean FORCE

sim:
	$(MAKE) --no-print-directory -j$(JOBS) sim-runs
	@$(PYTHON) tools/results.py --sim build/signoff $(BENCHES)

sim-runs: $(BENCHES:%=build/sim/%.log)

build/sim/%.log: FORCE
	@mkdir -p build/sim
	@echo "sim $* at tt"
	@signoff sim $(CONFIG) $* --corner tt > $@ 2>&1 || { cat $@; false; }

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

gmid:
	$(PYTHON) tools/gmid_tables.py --pdk-root $(PDK_ROOT) --out gmid

clean:
	rm -rf build

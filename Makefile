CONFIG := signoff/preamp.toml
CONFIGS := signoff/core.toml signoff/preamp.toml
LAYOUT := build/gds/anolevel_core.gds
PYTHON_EXE ?= python3
BENCHES := tone noise thd quad vc_sweep limit offset wakeup power pd loop cm_step core startup leakage \
	model release rejection input swing noise_density
JOBS ?= 6
PYTHON ?= python3

.PHONY: sim sim-runs test pytest layout layout-png signoff gmid crossings records datasheet clean FORCE

sim: layout
	$(MAKE) --no-print-directory -j$(JOBS) sim-runs
	@$(PYTHON) tools/results.py --sim build/signoff $(BENCHES)

sim-runs: $(BENCHES:%=build/sim/%.log)

build/sim/%.log: FORCE
	@mkdir -p build/sim
	@echo "sim $* at tt"
	@signoff sim $(CONFIG) $* --corner tt > $@ 2>&1 || { cat $@; false; }

test: pytest layout signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

layout: $(LAYOUT)

$(LAYOUT): layout/anolevel_core.py
	$(PYTHON) layout/anolevel_core.py $@

layout-png: $(LAYOUT)
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT) doc/anolevel_core.png

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

crossings:
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

records: layout
	$(PYTHON) tools/records.py

# Figure tables and plots of the datasheet, from a whole run of both configurations
DATASHEET_RUN ?= build/signoff
DATASHEET_COMMIT ?= $(shell git rev-parse --short HEAD)
DATASHEET_NAME ?= signoff run

datasheet:
	$(PYTHON) tools/datasheet.py --preamp $(DATASHEET_RUN)/preamp --core $(DATASHEET_RUN)/core \
		--commit $(DATASHEET_COMMIT) --run "$(DATASHEET_NAME)"
	$(PYTHON) tools/plots.py --preamp $(DATASHEET_RUN)/preamp --commit $(DATASHEET_COMMIT) --run "$(DATASHEET_NAME)"

gmid:
	$(PYTHON) tools/gmid_tables.py --pdk-root $(PDK_ROOT) --out gmid

clean:
	rm -rf build

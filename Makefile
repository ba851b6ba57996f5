PYTHON := .venv/bin/python
CORNERS := typ_1p20V_25C typ_0p90V_125C slow_1p08V_m40C
CELLS := sg13g2_inv_1 sg13g2_nand2_2 sg13g2_o21ai_1 sg13g2_a22oi_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8
PROCESSES := tt
export PDK_ROOT ?= /opt/pdk

# dependencies as pyproject.toml lists them, with the test and dask extras; the package itself runs from the checkout
DEPENDENCIES = $(shell python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; extras = p["optional-dependencies"]; print(" ".join(chr(39) + d + chr(39) for d in p["dependencies"] + extras["test"] + extras["dask"]))')

.PHONY: all setup libs release kfactors kfactor-report study-corner derating-report device crossover device-report crossover-report analytic-report reference-report timing replay timing-report test signoff pending bench ci-time clean

setup: .venv/ready

.venv/ready: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet $(DEPENDENCIES)
	touch $@

# status 3 is a library or law with something left out, accepted only when signoff/pending lists it
RUN_LIBS = for corner in $(CORNERS); do \
		$(PYTHON) -m iptherm.cli characterize --corner $$corner --cells $(CELLS); status=$$?; \
		if [ $$status -eq 3 ]; then left_out=1; elif [ $$status -ne 0 ]; then exit 1; fi; \
	done
RUN_DEVICE = $(PYTHON) -m iptherm.cli device --process $(PROCESSES); status=$$?; \
	if [ $$status -eq 3 ]; then left_out=1; elif [ $$status -ne 0 ]; then exit 1; fi
RUN_CROSSOVER = $(PYTHON) -m iptherm.cli crossover --process $(PROCESSES) --cells $(CELLS); status=$$?; \
	if [ $$status -eq 3 ]; then left_out=1; elif [ $$status -ne 0 ]; then exit 1; fi
RUN_KFACTOR = $(PYTHON) -m iptherm.cli kfactor --corner typ_1p20V_25C --rungs-from lib/iptherm_sg13g2_typ_1p20V_25C_k.lib; \
	status=$$?; if [ $$status -eq 3 ]; then left_out=1; elif [ $$status -ne 0 ]; then exit 1; fi
CHECK_LEFT_OUT = if [ $$left_out -eq 1 ]; then $(PYTHON) -m iptherm.pending || exit 1; fi

# main job
all: setup
	@left_out=0; $(RUN_LIBS); $(RUN_DEVICE); $(RUN_CROSSOVER); $(RUN_KFACTOR); $(CHECK_LEFT_OUT)
	$(PYTHON) -m iptherm.timing
	$(PYTHON) -m iptherm.cli replay

libs: setup
	@left_out=0; $(RUN_LIBS); $(CHECK_LEFT_OUT)

device: setup
	@left_out=0; $(RUN_DEVICE); $(CHECK_LEFT_OUT)

crossover: setup
	@left_out=0; $(RUN_CROSSOVER); $(CHECK_LEFT_OUT)

# every cell at every corner of the specification into lib/, committed with its run line
RELEASE_CORNERS = $(shell python3 -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("signoff/iptherm.limits.toml", "rb"))["corner"]))')

# corners run side by side, each with RELEASE_WORKERS workers or, with SCHEDULER=ADDRESS, on the workers of
# that Dask scheduler; status 3 is checked against the list after
# the commit is taken once, because the first corner's library already changes the tree
RELEASE_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD -- 2>/dev/null || echo ' with uncommitted changes')
RELEASE_JOBS ?= 4
RELEASE_WORKERS ?= 2
RELEASE_POOL = $(if $(SCHEDULER),--scheduler $(SCHEDULER),--workers $(RELEASE_WORKERS))

release: setup
	@mkdir -p build/release
	@printf '%s\n' $(RELEASE_CORNERS) | xargs -P $(RELEASE_JOBS) -I CORNER sh -c ' \
		$(PYTHON) -m iptherm.cli characterize --corner CORNER --cells $(CELLS) --build build/release \
			--lib lib $(RELEASE_POOL) --command "make release" --commit "$(RELEASE_COMMIT)" \
			> build/release/CORNER.out; \
		status=$$?; cat build/release/CORNER.out; [ $$status -eq 0 ] || [ $$status -eq 3 ]' || exit 1
	$(PYTHON) -m iptherm.pending --results build/release/results --collect

# k factors fitted on the whole ladders at each process nominal into lib/*_k.lib, from the committed nominal
# libraries, with the gate against direct runs; the cells left out go to lib/k_misses.json and must stand in
# the list
K_NOMINALS = typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
K_WORKERS ?= 6

kfactors: setup
	@for corner in $(K_NOMINALS); do \
		$(PYTHON) -m iptherm.cli kfactor --corner $$corner --lib lib --build build/release --workers $(K_WORKERS) \
			--command "make kfactors" --commit "$(RELEASE_COMMIT)"; status=$$?; \
		if [ $$status -ne 0 ] && [ $$status -ne 3 ]; then exit 1; fi; \
	done
	$(PYTHON) -m iptherm.pending --kfactor build/release/kfactor --collect-k

# reports/kfactors.md and its plots, from the records that make kfactors leaves in build/release/kfactor
kfactor-report: setup
	$(PYTHON) -m iptherm.kreport --build build/release --out reports \
		--run "make kfactor-report at commit $$(git rev-parse --short HEAD) on $$(date -u +%F)"

# the derating study's own corner, which no signoff row locks, into lib/study
study-corner: setup
	$(PYTHON) -m iptherm.cli characterize --process tt --vdd 1.35 --temp 25 --cells $(CELLS) --build build/study \
		--lib lib/study --command "make study-corner" --commit "$(RELEASE_COMMIT)"

# the derating study on the committed libraries, with the crossover study at tt for the direction of temperature,
# into build/derating, then reports/derating.md
derating-report: crossover
	$(PYTHON) -m iptherm.cli derating
	$(PYTHON) -m iptherm.derreport --build build --out reports \
		--run "make derating-report at commit $$(git rev-parse --short HEAD) on $$(date -u +%F)"

# reports/device.md and its plots, at every process
device-report: PROCESSES = tt ss ff
device-report: device
	$(PYTHON) -m iptherm.devreport --build build --out reports \
		--run "make device-report at commit $$(git rev-parse --short HEAD) on $$(date -u +%F)"

# reports/crossover.md and its plots, with the crossover map at tt only. Status 3, a cell without a crossover by
# both methods, still gets its report, because the report names that cell.
crossover-report: setup
	@for study in "tt --map" "ss ff"; do \
		$(PYTHON) -m iptherm.cli crossover --process $$study; status=$$?; \
		if [ $$status -ne 0 ] && [ $$status -ne 3 ]; then exit 1; fi; \
	done
	$(PYTHON) -m iptherm.crossreport --build build --out reports \
		--run "make crossover-report at commit $$(git rev-parse --short HEAD) on $$(date -u +%F)"

# reports/analytic.md and its plot, from the device study and the comparison at tt
analytic-report: device
	$(PYTHON) -m iptherm.cli analytic --process tt
	$(PYTHON) -m iptherm.anreport --build build --out reports \
		--run "make analytic-report at commit $$(git rev-parse --short HEAD) on $$(date -u +%F)"

# reports/reference.md and its histograms, from the reference check of the last signoff run
reference-report: setup
	$(PYTHON) -m iptherm.refreport --signoff build/signoff/iptherm --out reports

# Yosys mapping, OpenSTA paths and SDF read-back on every library written, into build/timing
timing: setup
	$(PYTHON) -m iptherm.timing

# worst paths of every design replayed in ngspice, into build/replay; NEW_CORNERS=1 adds lib/ at the corners
# that the kit does not ship
replay: setup
	$(PYTHON) -m iptherm.cli replay $(if $(NEW_CORNERS),--new-corners)

# reports/timing.md from that run, with the replay at the new corners too
timing-report: timing
	$(PYTHON) -m iptherm.cli replay --new-corners
	$(PYTHON) -m iptherm.timingreport --run "make timing-report at commit $(RELEASE_COMMIT) on $$(date -u +%F)"

test: setup
	$(PYTHON) -m pytest tests -q -p no:cacheprovider

signoff: all
	signoff run signoff/iptherm.toml

pending: setup
	@cat signoff/pending
	$(PYTHON) -m iptherm.pending

bench: setup
	$(PYTHON) bench/run.py

ci-time: setup
	$(PYTHON) bench/ci.py

clean:
	rm -rf build

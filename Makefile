PYTHON := .venv/bin/python
CORNERS := typ_1p20V_25C typ_0p90V_125C
CELLS := sg13g2_nand2_2 sg13g2_o21ai_1
export PDK_ROOT ?= /opt/pdk

# dependencies as pyproject.toml lists them; the package itself runs from the checkout
DEPENDENCIES = $(shell python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(chr(39) + d + chr(39) for d in p["dependencies"] + p["optional-dependencies"]["test"]))')

.PHONY: setup libs test signoff pending bench clean

setup: .venv/ready

.venv/ready: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet $(DEPENDENCIES)
	touch $@

# status 3 is a library with a cell or arc left out, accepted only when signoff/pending lists it
libs: setup
	@left_out=0; \
	for corner in $(CORNERS); do \
		$(PYTHON) -m iptherm.cli characterize --corner $$corner --cells $(CELLS); status=$$?; \
		if [ $$status -eq 3 ]; then left_out=1; elif [ $$status -ne 0 ]; then exit 1; fi; \
	done; \
	if [ $$left_out -eq 1 ]; then $(PYTHON) -m iptherm.pending || exit 1; fi

test: setup
	$(PYTHON) -m pytest tests -q -p no:cacheprovider

signoff: libs
	signoff run signoff/iptherm.toml

pending: setup
	@cat signoff/pending
	$(PYTHON) -m iptherm.pending

bench: setup
	$(PYTHON) bench/run.py

clean:
	rm -rf build

# keisense: `make` builds every layout and netlist, `make test` runs the tests and the sign-off.

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views test pytest signoff check-rules pcell-compare estimates referral topology pending clean

all: views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

views: $(VENV)/installed
	$(VPY) -m keisense all --out build

test: views
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory pytest || exit 1; \
	echo "pytest took $$(( $$(date +%s) - start )) s"; \
	status=0; \
	$(MAKE) --no-print-directory check-rules || status=1; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory pcell-compare || status=1; \
	echo "pcell-compare took $$(( $$(date +%s) - start )) s"; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  spec=build/signoff/$$(basename $$config .toml)/spec; \
	  if [ -f $$spec/table.md ]; then cat $$spec/table.md; fi; \
	  if [ -f $$spec/values.csv ]; then grep -v ' sample ' $$spec/values.csv; fi; \
	done; \
	$(MAKE) --no-print-directory estimates || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: $(VENV)/installed
	$(VPY) -m pytest -q -rx

signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the project's own layout rules on every built GDS
check-rules: views
	$(VPY) -m keisense.verify.rules build/gds/*.gds

# W, L and nf of every grid device against the kit's own PCells
pcell-compare: $(VENV)/installed
	$(VPY) -m keisense.verify.pcell --out build/pcell

# hand estimates against the figures of the last signoff run
estimates: $(VENV)/installed
	$(VPY) -m keisense.verify.estimates build/signoff/primitives/spec/values.csv

# offset referred from a 10 mV shift on each device group, at tt and ss_cold
referral: views
	$(VPY) -m keisense.studies.referral --design baseline --corner tt --temp 27 --halved --out build/studies/referral_tt
	$(VPY) -m keisense.studies.referral --design baseline --corner ss --temp -40 --halved --out build/studies/referral_ss_cold

# every sense amplifier design with the same benches, outside CI (about a minute on 3 cores)
topology: views
	$(VPY) -m keisense.studies.topology --jobs 3 --out build/studies/topology

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

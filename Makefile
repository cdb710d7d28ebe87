# keisense: `make` builds every layout and netlist, `make test` runs the tests and the sign-off.

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
# The column's margin row reads the sense amplifier's report of the same run, so the
# configurations run in this order, and one missing from the list stops make.
ORDER := primitives sense_amp column
CONFIGS := $(foreach config,$(ORDER),$(wildcard signoff/$(config).toml))
UNLISTED := $(filter-out $(CONFIGS) %.limits.toml,$(wildcard signoff/*.toml))
$(if $(UNLISTED),$(error $(UNLISTED) missing from ORDER in the Makefile))

.PHONY: all views test pytest signoff grid check-rules check-rules-block check-views update-views pcell-compare estimates referral topology floorplan mc swing crossings datasheet sizing netlist-form kickback history picture pending clean

all: views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# LAYOUT=NAME draws another of the sense amplifier's layout plans (doc/studies/layout.md), and
# WIDTH=UM folds the dense_folded one to a width
views: $(VENV)/installed
	$(VPY) -m keisense all --out build $(if $(LAYOUT),--layout $(LAYOUT)) $(if $(WIDTH),--width $(WIDTH))

test: views
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory pytest || exit 1; \
	echo "pytest took $$(( $$(date +%s) - start )) s"; \
	status=0; \
	$(MAKE) --no-print-directory check-rules || status=1; \
	$(MAKE) --no-print-directory check-rules-block || status=1; \
	$(MAKE) --no-print-directory check-views || status=1; \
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

# the primitive grid alone, which the rule check and the primitives' faults need
grid: $(VENV)/installed
	$(VPY) -m keisense grid --out build

# the project's own layout rules on every built GDS but the sense amplifier's
check-rules: grid
	$(VPY) -m keisense.verify.rules $$(ls build/gds/*.gds | grep -v '/sense_amp\.gds$$')

# the same rules on the sense amplifier's layout, whose matched rows are its primitives' own
check-rules-block: views
	$(VPY) -m keisense.verify.rules build/gds/sense_amp.gds

# The sense amplifier's symbol netlisted by xschem against its subcircuit's port order, and
# its Verilog model run by Icarus on the model bench (tests/cases/verilog/sense_amp_tb.v)
check-views: views
	$(VPY) -m keisense.verify.symbol_check build/xschem/sense_amp.sym build/spice/sense_amp.spice
	$(VPY) -m keisense.verify.verilog_check build/verilog/sense_amp.v

# After a deliberate change of the block, the built views become the committed ones, which
# signoff's rebuilt check compares on every run (signoff/sense_amp.toml)
update-views: views
	mkdir -p views
	cp build/lef/sense_amp.lef build/xschem/sense_amp.sym build/verilog/sense_amp.v build/spice/sense_amp.spice views/

# W, L and nf of every grid device against the kit's own PCells
pcell-compare: $(VENV)/installed
	$(VPY) -m keisense.verify.pcell --out build/pcell

# hand estimates against the figures of the last signoff run
estimates: $(VENV)/installed
	$(VPY) -m keisense.verify.estimates build/signoff/primitives/spec/values.csv

# offset referred from every mismatch parameter of every device of the first double-tail at tt;
# MC_SIGMA=-40=10.12,27=10.43,125=11.66 compares the totals with a Monte Carlo run
referral: views
	$(VPY) -m keisense.studies.referral --temps -40 27 125 --jobs 2 --out build/studies/referral $(if $(MC_SIGMA),--mc-sigma=$(MC_SIGMA))

# every sense amplifier design with the same benches, outside CI (about a minute on 3 cores)
topology: views
	$(VPY) -m keisense.studies.topology --jobs 3 --out build/studies/topology

# shared-diffusion floorplan of the first double-tail, its wiring allowance and the decision bench
# with it at every corner, outside CI (about two minutes on one core)
floorplan: $(VENV)/installed
	$(VPY) -m keisense.studies.wiring --out build/studies/wiring --floorplan build/studies/floorplan
	$(VPY) -m keisense.views.picture build/studies/floorplan/sense_amp_shared_floorplan.gds doc/studies/sizing_floorplan.png

# the offset bench over SAMPLES mismatch samples at tt, each sigma with its 95 % interval, outside CI
SAMPLES ?= 300
SEED ?= 0
NETLIST ?= schematic
mc: views
	$(VPY) -m keisense.studies.monte_carlo --samples $(SAMPLES) --seed $(SEED) --netlist $(NETLIST) --out build/mc

# sizing attempts on the double-tail with the decision bench at every corner and the offset
# over 100 samples at tt, 125 C, and each device group's offset alone, outside CI (about an
# hour on 3 cores)
sizing: views
	$(VPY) -m keisense.studies.sizing --samples 100 --groups --jobs 3 --out build/studies/sizing

# the decision bench over 40 mismatch samples at ff_cold against the kickback row, on the
# extracted layout, outside CI
kickback: views
	signoff run signoff/sense_amp.toml --only drc,lvs,pex
	$(VPY) -m keisense.studies.kickback_spread --out build/studies/kickback

# the offset one precharge after a 200 mV decision of each sign, with and without the
# equaliser, at tt, ss_hot and ss_cold on the extracted layout, outside CI
history: views
	signoff run signoff/sense_amp.toml --only drc,lvs,pex
	$(VPY) -m keisense.studies.history --corners tt,ss_hot,ss_cold --jobs 2 --out build/studies/history

# pair offset over 1000 samples, extracted against the schematic in both netlist forms, outside
# CI (about half an hour on one core)
netlist-form: $(VENV)/installed
	$(VPY) -m keisense.studies.netlist_form --samples 1000 --out build/studies/netlist_form

# the swing study on the extracted default, after `make mc NETLIST=extracted`: the
# floating-bitline offset over 300 samples and the swing bench at tt and ss_hot (about 40
# minutes on 6 cores), its plot in doc/studies/swing.png
swing: views
	$(VPY) -m keisense.studies.swing --run --driven build/mc --floating build/studies/swing/floating --swing build/studies/swing/resolve $(if $(TEMPS),--temps $(TEMPS))

# the decision bench once at each crossing of benches/sense_amp/crossings.toml, on the
# extracted default, outside CI
crossings: views
	$(VPY) -m keisense.studies.crossings --run

# the rows table of doc/sense_amp.md from the last signoff run, RUN naming that run
datasheet: $(VENV)/installed
	$(VPY) -m keisense.views.datasheet --run "$(RUN)"

# the picture of the plan that LAYOUT names in PICTURE
PICTURE ?= doc/studies/layout.png
picture: views
	$(VPY) -m keisense.views.picture build/gds/sense_amp.gds $(PICTURE) --width 1400

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

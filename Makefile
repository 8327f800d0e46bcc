SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# make sim runs the channel at one locked corner, with the committed threshold code unless CODE is given
CORNER ?= tt
CODE ?=
CHANNEL_BENCH := build/signoff/swathread.sim.channel/spec/channel
SIM_PLOT = build/channel_$(CORNER)$(if $(CODE),_code$(CODE)).png

# cores of the long runs: threshold, scan, crossings and records-run
JOBS ?= 4

# python packages live in build/venv, rebuilt when requirements.txt changes
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim sim-choice test pytest signoff threshold threshold-code results datasheet venv model model-defaults

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# a threshold code other than an integer from 0 to 31 stops here, before the benches start
threshold-code: venv
	python3 -m swathread.code benches/threshold.inc

# a corner or code that the run would not take stops here, before the layout and the run
sim-choice: venv
	python3 -m swathread.corners signoff/swathread.toml '$(CORNER)'
	$(if $(CODE),python3 -m swathread.code --code '$(CODE)')

sim: sim-choice threshold-code layout model
	signoff sim signoff/swathread.toml channel --corner '$(CORNER)' $(if $(CODE),--at 'code=$(CODE)')
	python3 -m swathread.plot $(CHANNEL_BENCH) '$(SIM_PLOT)'
	@echo "plot: $(SIM_PLOT)"

test: pytest signoff

# one BLAS thread, since the fits can take minutes or hang on a loaded machine with more
pytest: venv model
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 python3 -m pytest -q tests

signoff: venv threshold-code layout model
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

threshold: venv layout
	python3 -m swathread.threshold -j $(JOBS) signoff/swathread.toml benches/threshold.inc

results: venv
	python3 -m swathread.results build/signoff/swathread/report.json README.md '$(WHERE)'
	python3 -m swathread.results build/signoff/disc/report.json README.md '$(WHERE)'

# characteristics tables of the datasheet, from the last signoff run of the channel
datasheet: venv
	python3 -m swathread.datasheet build/signoff/swathread signoff/swathread.toml doc/datasheet.rst '$(WHERE)'

# long runs outside CI, each writing its page in doc/
# The page is written when signoff judged the rows (status 0 or 1), so a missed
# case is still recorded, and the target then fails with signoff's status.
.PHONY: crossings scan

crossings: venv threshold-code layout
	signoff run benches/crossings.toml --only spec -j $(JOBS); status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	python3 -m swathread.crossings benches/crossings.toml build/signoff/crossings doc/crossings.rst && exit $$status

scan: venv threshold-code layout
	signoff run benches/scan.toml --only spec -j $(JOBS); status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	python3 -m swathread.scan benches/scan.toml build/signoff/scan benches/threshold.inc doc/scan.rst && exit $$status

# disc layout
# Magic runs in a fresh folder under build/gds, so that the generated device cells stay
# out of the tree, and the last good disc.gds is replaced only by a non-empty one.
.PHONY: layout layout-png

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@if [ -z "$(PDK_ROOT)" ]; then \
		echo "layout: PDK_ROOT is not set. It must name the folder that holds the sky130A kit." >&2; exit 1; fi
	@if [ ! -f "$(MAGICRC)" ]; then \
		echo "layout: no $(MAGICRC). The sky130A kit with its Magic files must be installed under PDK_ROOT." >&2; exit 1; fi
	@mkdir -p build/gds
	@work=$$(mktemp -d build/gds/magic.XXXXXX) || exit 1; \
	echo "magic -dnull -noconsole -rcfile $(MAGICRC) layout/disc.tcl (in $$work)"; \
	(cd $$work && magic -dnull -noconsole -rcfile "$(MAGICRC)" "$(CURDIR)/layout/disc.tcl" > magic.log 2>&1 < /dev/null); \
	status=$$?; \
	cp $$work/magic.log build/gds/magic.log; \
	if [ $$status -ne 0 ] || [ ! -s $$work/disc.gds ]; then \
		echo "layout: Magic exited with status $$status and wrote no disc.gds. The end of build/gds/magic.log:" >&2; \
		tail -n 15 build/gds/magic.log >&2; \
		rm -rf $$work; exit 1; \
	fi; \
	mv $$work/disc.gds build/gds/disc.gds && rm -rf $$work && echo "wrote build/gds/disc.gds"

layout-png: layout
	klayout -zz -rd gds=build/gds/disc.gds -rd png=doc/disc_layout.png -r layout/png.py

# verilog-a model for ngspice's osdi
# generic target cpu, so the library does not depend on the build host
model: build/swathread.osdi

build/swathread.osdi: model/swathread.va
	mkdir -p build
	openvaf --target_cpu generic model/swathread.va -o $@

# defaults of the verilog-a model, refitted at tt and written into model/swathread.va
MODEL_RUN := build/signoff/swathread.sim.model/spec/model/tt

model-defaults: venv layout model
	signoff sim signoff/swathread.toml model --corner tt
	python3 -m swathread.defaults $(MODEL_RUN)/params.spice model/swathread.va
	$(MAKE) model

ip/dac.spice: tools/dac_netlist.py
	python3 $< $@

# long records on the model, each writing its page in doc/
# Both records come from one signoff run of benches/records.toml, which make runs once
# for "make -k record-width record-rate". A missed row is still recorded, and the target
# then fails with signoff's status.
.PHONY: records-run record-width record-rate plots

RECORDS := build/signoff/records

records-run: venv threshold-code layout model
	signoff run benches/records.toml --only spec -j $(JOBS); echo $$? > build/records.status

record-width: records-run
	@status=$$(cat build/records.status); if [ $$status -gt 1 ]; then exit $$status; fi; \
	python3 -m swathread.records width-page benches/records.toml $(RECORDS) doc/record_width.rst && \
	python3 -m swathread.curves width benches/records.toml $(RECORDS) doc/width_charge.png && \
	python3 -m swathread.curves walk benches/records.toml $(RECORDS) doc/walk.png && exit $$status

record-rate: records-run
	@status=$$(cat build/records.status); if [ $$status -gt 1 ]; then exit $$status; fi; \
	python3 -m swathread.records rate-page benches/records.toml $(RECORDS) doc/record_rate.rst && exit $$status

# plots of the datasheet, each from the last run of the target that it shows
# The channel runs last, so that a missing record stops the target before minutes of simulation.
plots: venv
	python3 -m swathread.curves width benches/records.toml $(RECORDS) doc/width_charge.png
	python3 -m swathread.curves walk benches/records.toml $(RECORDS) doc/walk.png
	python3 -m swathread.curves scan benches/scan.toml build/signoff/scan doc/scan_threshold.png
	$(MAKE) sim CORNER=tt CODE=
	cp build/channel_tt.png doc/channel_tt.png

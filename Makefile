SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/swathread.sim.channel/spec/channel/tt

# python packages live in build/venv, rebuilt when requirements.txt changes
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test pytest signoff threshold results datasheet venv model

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sim: venv layout model
	signoff sim signoff/swathread.toml channel --corner tt
	python3 -m swathread.plot $(CHANNEL_RUN)/hit.dat build/channel_tt.png
	@echo "plot: build/channel_tt.png"

test: pytest signoff

pytest: venv model
	python3 -m pytest -q tests

signoff: venv layout model
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

threshold: venv layout
	python3 -m swathread.threshold signoff/swathread.toml benches/threshold.inc

results: venv
	python3 -m swathread.results build/signoff/swathread/report.json README.md "$(WHERE)"
	python3 -m swathread.results build/signoff/disc/report.json README.md "$(WHERE)"

# characteristics tables of the datasheet, from the last signoff run of the channel
datasheet: venv
	python3 -m swathread.datasheet build/signoff/swathread signoff/swathread.toml doc/datasheet.rst "$(WHERE)"

# long runs outside CI, each writing its page in doc/
# The page is written when signoff judged the rows (status 0 or 1), so a missed
# case is still recorded, and the target then fails with signoff's status.
.PHONY: crossings scan

crossings: venv layout
	signoff run benches/crossings.toml --only spec -j 4; status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	python3 -m swathread.crossings benches/crossings.toml build/signoff/crossings doc/crossings.rst && exit $$status

scan: venv layout
	signoff run benches/scan.toml --only spec -j 4; status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	python3 -m swathread.scan benches/scan.toml build/signoff/scan benches/threshold.inc doc/scan.rst && exit $$status

# disc layout, run inside build/gds so that the generated device cells stay there
.PHONY: layout layout-png

layout:
	rm -f build/gds/disc.gds
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/disc.tcl > magic.log 2>&1
	test -s build/gds/disc.gds

layout-png: layout
	klayout -zz -rd gds=build/gds/disc.gds -rd png=doc/disc_layout.png -r layout/png.py

# verilog-a model for ngspice's osdi
# generic target cpu, so the library does not depend on the build host
model: build/swathread.osdi

build/swathread.osdi: model/swathread.va
	mkdir -p build
	openvaf --target_cpu generic model/swathread.va -o $@

ip/dac.spice: tools/dac_netlist.py
	python3 $< $@

# long records on the model, each writing its page in doc/
# Both records come from one signoff run of benches/records.toml, which make runs once
# for "make -k record-width record-rate". A missed row is still recorded, and the target
# then fails with signoff's status.
.PHONY: records-run record-width record-rate plots

RECORDS := build/signoff/records
RECORD_JOBS ?= 4

records-run: venv layout model
	signoff run benches/records.toml --only spec -j $(RECORD_JOBS); echo $$? > build/records.status

record-width: records-run
	@status=$$(cat build/records.status); if [ $$status -gt 1 ]; then exit $$status; fi; \
	python3 -m swathread.records width-page benches/records.toml $(RECORDS) doc/record_width.rst && \
	python3 -m swathread.curves width benches/records.toml $(RECORDS) doc/width_charge.png && \
	python3 -m swathread.curves walk benches/records.toml $(RECORDS) doc/walk.png && exit $$status

record-rate: records-run
	@status=$$(cat build/records.status); if [ $$status -gt 1 ]; then exit $$status; fi; \
	python3 -m swathread.records rate-page benches/records.toml $(RECORDS) doc/record_rate.rst && exit $$status

# plots of the datasheet, each from the last run of the target that it shows
plots: venv sim
	python3 -m swathread.curves width benches/records.toml $(RECORDS) doc/width_charge.png
	python3 -m swathread.curves walk benches/records.toml $(RECORDS) doc/walk.png
	python3 -m swathread.curves scan benches/scan.toml build/signoff/scan doc/scan_threshold.png
	cp build/channel_tt.png doc/channel_tt.png

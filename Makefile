SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/swathread.sim.channel/spec/channel/tt

# python packages live in build/venv, rebuilt when requirements.txt changes
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test pytest signoff threshold results venv

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sim: venv
	signoff sim signoff/swathread.toml channel --corner tt
	python3 -m swathread.plot $(CHANNEL_RUN)/hit.dat build/channel_tt.png
	@echo "plot: build/channel_tt.png"

test: pytest signoff

pytest: venv
	python3 -m pytest -q tests

signoff: venv
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

threshold: venv
	python3 -m swathread.threshold signoff/swathread.toml benches/threshold.inc

results: venv
	python3 -m swathread.results build/signoff/swathread/report.json README.md

ip/dac.spice: tools/dac_netlist.py
	python3 $< $@

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/swathread.sim.channel/spec/channel/tt

.PHONY: sim test pytest signoff threshold results

sim:
	signoff sim signoff/swathread.toml channel --corner tt
	python3 -m swathread.plot $(CHANNEL_RUN)/hit.dat build/channel_tt.png
	@echo "plot: build/channel_tt.png"

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

threshold:
	python3 -m swathread.threshold signoff/swathread.toml benches/threshold.inc

results:
	python3 -m swathread.results build/signoff/swathread/report.json README.md

ip/dac.spice: tools/dac_netlist.py
	python3 $< $@

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSC_RUN := build/signoff/vitalclock.sim.osc/spec/osc/tt

.PHONY: all sim test pytest signoff longruns clean

all: test

# TYPICAL OSCILLATION
sim:
	signoff sim signoff/vitalclock.toml osc --corner tt
	$(PYTHON) -m meas.plot $(OSC_RUN)/osc.dat doc/osc_tt.png

# CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# OUTSIDE CI
longruns:
	signoff sim benches/long/long.toml ramp_1ms --corner slow_cold

clean:
	rm -rf build

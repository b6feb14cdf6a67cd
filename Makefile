PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSC_RUN := build/signoff/vitalclock.sim.osc/spec/osc/tt

.PHONY: all sim test pytest signoff layout layout-plots longruns crossings mismatch300 mismatch-budget clean

all: test

# TYPICAL OSCILLATION
sim:
	signoff sim signoff/vitalclock.toml osc --corner tt
	$(PYTHON) -m meas.plot $(OSC_RUN)/osc.dat doc/osc_tt.png

# DRAWN BLOCKS
# IHP's PCells run one script at a time.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/vc_comp.py
	$(KLAYOUT) -r layout/vc_timing.py

layout-plots: layout
	$(KLAYOUT) -r layout/plot.py

# CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# OUTSIDE CI
CROSSINGS := ss_1v3_cold,ff_1v1_hot,ss_bcs_1v1_cold,ss_bcs_1v3_cold,ff_wcs_1v1_hot,ff_wcs_1v3_hot

crossings:
	signoff sim benches/long/crossings.toml bias bias_ramp comp tff --corner $(CROSSINGS)

mismatch300:
	signoff sim signoff/vitalclock.toml osc_mc --corner tt --samples 300 --out build/mismatch/all300
	$(PYTHON) -m meas.mismatch build/mismatch/all300

mismatch-budget:
	$(PYTHON) benches/long/mismatch_budget.py 30

longruns:
	signoff sim benches/long/long.toml ramp_100us ramp_1ms --corner slow_cold

clean:
	rm -rf build

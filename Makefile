PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSC_RUN := build/signoff/vitalclock.sim.osc/spec/osc/tt

.PHONY: all sim test pytest python-packages signoff layout layout-plots longruns settle60 crossings mismatch300 mismatch-budget \
	freq-temp startup-plot modechg-plot mismatch-plot clean

all: test

# PYTHON PACKAGES
# meas/ needs numpy and scipy, the plots matplotlib, the tests pytest.
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
		numpy scipy pytest matplotlib

# TYPICAL OSCILLATION
sim: python-packages layout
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

pytest: python-packages
	$(PYTHON) -m pytest -q tests

signoff: python-packages layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# DATASHEET CURVES
# Away from 1.2 V and 27 C the sweep misses rows that hold at the typical corner only, so signoff
# exits 1 and its status is ignored. meas.curves marks a point without both frequencies on the plot
# and then fails.
freq-temp: python-packages layout
	-signoff sim signoff/vitalclock.toml osc --corner tt --at temp=-20,0,27,55,85 --at vdd=1.1,1.2,1.3 \
		-j 2 --out build/freqtemp
	$(PYTHON) -m meas.curves freq-temp build/freqtemp doc/freq_temp.png

startup-plot: python-packages layout
	signoff sim signoff/vitalclock.toml startup --corner tt -j 2 --out build/curves/startup
	$(PYTHON) -m meas.curves startup build/curves/startup doc/startup.png

modechg-plot: python-packages layout
	signoff sim signoff/vitalclock.toml modechg --corner tt -j 2 --out build/curves/modechg
	$(PYTHON) -m meas.curves modechg build/curves/modechg doc/modechg.png

# from the run of mismatch300 unless told otherwise
MISMATCH_RUN ?= build/mismatch/all300

mismatch-plot: python-packages
	$(PYTHON) -m meas.curves mismatch $(MISMATCH_RUN) doc/mismatch.png

# OUTSIDE CI
CROSSINGS := ss_1v3_cold,ff_1v1_hot,ss_bcs_1v1_cold,ss_bcs_1v3_cold,ff_wcs_1v1_hot,ff_wcs_1v3_hot

crossings: python-packages
	signoff sim benches/long/crossings.toml bias bias_ramp comp tff --corner $(CROSSINGS)

mismatch300: python-packages layout
	signoff sim signoff/vitalclock.toml osc_mc --corner tt --samples 300 --out build/mismatch/all300
	$(PYTHON) -m meas.mismatch build/mismatch/all300

mismatch-budget: python-packages layout
	$(PYTHON) benches/long/mismatch_budget.py 30

longruns: python-packages layout
	signoff sim benches/long/long.toml ramp_100us ramp_1ms --corner slow_cold

settle60: python-packages layout
	signoff sim benches/long/long.toml settle60 --corner tt,slow_cold,fast_hot

clean:
	rm -rf build

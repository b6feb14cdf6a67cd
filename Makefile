PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSC_RUN := build/signoff/vitalclock.sim.osc/spec/osc/tt
CTRL_VVP := build/ctrl/vc_ctrl.vvp

.PHONY: all sim test pytest python-packages signoff layout layout-plots ctrl longruns settle60 crossings mismatch300 mismatch-budget \
	model-wander model-modes freq-temp startup-plot modechg-plot mismatch-plot clean

all: test

# PYTHON PACKAGES
# meas/ needs numpy and scipy, the plots matplotlib, the tests pytest.
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
		numpy scipy pytest matplotlib

# TYPICAL OSCILLATION
sim: python-packages layout $(CTRL_VVP)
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

# CONTROL LOGIC
# The two command benches of vc_ctrl, outside signoff. Their output goes to build/ctrl_tb and
# build/flow.
ctrl:
	$(PYTHON) rtl/ctrl_tb.py
	$(PYTHON) flow/run.py

# CONTROL LOGIC FOR THE TRANSISTOR BENCHES
# modechg runs vc_ctrl's RTL in Icarus through d_cosim, which needs a timescale.
$(CTRL_VVP): rtl/vc_ctrl.sv
	mkdir -p $(dir $@)
	printf '`timescale 1ns/1ps\n' > $(dir $@)timescale.sv
	iverilog -g2012 -o $@ $(dir $@)timescale.sv rtl/vc_ctrl.sv

# CI
test: pytest signoff

pytest: python-packages
	$(PYTHON) -m pytest -q tests

signoff: python-packages layout $(CTRL_VVP)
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

modechg-plot: python-packages layout $(CTRL_VVP)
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

mismatch300: python-packages layout $(CTRL_VVP)
	signoff sim signoff/vitalclock.toml osc_mc --corner tt --samples 300 --out build/mismatch/all300
	$(PYTHON) -m meas.mismatch build/mismatch/all300

mismatch-budget: python-packages layout $(CTRL_VVP)
	$(PYTHON) benches/long/mismatch_budget.py 30

longruns: python-packages layout $(CTRL_VVP)
	signoff sim benches/long/long.toml ramp_100us ramp_1ms --corner slow_cold

settle60: python-packages layout $(CTRL_VVP)
	signoff sim benches/long/long.toml settle60 --corner tt,slow_cold,fast_hot

# MODEL RECORDS
# The block benches alone feed the model at each corner, at 1.2 V and 27 C and at the four
# supply and temperature extremes.
MODEL_CORNERS := tt,slow_cold,fast_hot

model-wander: python-packages layout
	signoff sim benches/long/model.toml model_blocks --corner $(MODEL_CORNERS) --at vdd=1.2 --at temp=27 -j 2 --out build/model-wander/nominal
	signoff sim benches/long/model.toml model_blocks --corner $(MODEL_CORNERS) --at vdd=1.1,1.3 --at temp=-20,85 -j 2 --out build/model-wander/extremes
	$(PYTHON) -m model wander build/model-wander/nominal build/model-wander/extremes

model-modes:
	$(PYTHON) -m model modes build/model-modes

clean:
	rm -rf build

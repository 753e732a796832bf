CORNER ?= typical
CONFIG := signoff/pathgate.toml
PAIR_CONFIG := signoff/gvco_pair.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
JOBS ?= $(shell nproc)
MODEL_PARAMS ?= tests/cases/model_params.txt
SETUP := build/setup.stamp

.PHONY: setup lane check test signoff bands proof plots logic model jtol crossed eyes margin main-trim phases ddj-nodeset flow layout layout-check

# python packages, installed again only when requirements.txt changes
$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(@D)
	@touch $@

setup: $(SETUP)

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

# a second make keeps the tests and signoff behind the set-up under -j
check: setup
	$(MAKE) --no-print-directory test signoff

test:
	$(PYTHON) -m pytest -q tests

# the oscillator pair's own configuration runs beside the lane's, its output held until the lane's is done, at a
# lower priority, because the four lanes are the longest path of the run
signoff:
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build
	nice -n 10 signoff run $(PAIR_CONFIG) -j 2 > build/gvco_pair.signoff.log 2>&1 & pair=$$!; \
	signoff run $(CONFIG) -j $(JOBS); lane=$$?; \
	wait $$pair; paired=$$?; \
	echo "signoff run $(PAIR_CONFIG):"; cat build/gvco_pair.signoff.log; \
	test $$lane -eq 0 && test $$paired -eq 0

bands:
	$(PYTHON) -m benches.band_sweep

logic:
	$(PYTHON) -m benches.logic

flow:
	$(PYTHON) -m benches.flow

layout:
	$(PYTHON_EXE) layout/gvco_pair.py
	$(PYTHON_EXE) layout/plot.py

# drc, lvs and extraction of the drawn pair, and gvco_tune on the extracted rings at every corner
layout-check: layout
	grep -v '^cw_' blocks/gvco_pair.sp > build/layout/gvco_pair.sp
	signoff run layout/gvco_pair.toml --only drawn -j 1
	signoff sim layout/gvco_pair.toml gvco_tune --corner typical,slow,fast,cold -j 4

model:
	$(PYTHON) -m pathgate.model $(MODEL_PARAMS) --jtol-mhz 160

jtol:
	$(PYTHON) -m pathgate.jtol $(MODEL_PARAMS) --out build/jtol

crossed:
	$(PYTHON) -m benches.crossed

eyes:
	signoff sim corners/ctle_eyes.toml ctle_eyes --corner typical
	@cat build/signoff/ctle_eyes.sim.ctle_eyes/spec/ctle_eyes/typical/ctle_eyes.txt

main-trim:
	signoff sim signoff/gvco_pair.toml main_trim --corner typical --samples 6 -j $(JOBS) --out build/signoff/main_trim_samples
	signoff sim signoff/gvco_pair.toml main_trim --corner slow,fast --at offset=0.75,-0.75 -j $(JOBS) --out build/signoff/main_trim_offsets

proof:
	$(PYTHON) -m behav.realign_proof

plots:
	$(PYTHON) doc/plots/channel_loss.py
	$(PYTHON) doc/plots/lane_eye.py
	$(PYTHON) -m benches.logic --case long
	$(PYTHON) doc/plots/training_trace.py

margin:
	$(PYTHON) doc/plots/margin_scan.py

phases:
	for corner in typical slow fast cold; do signoff sim $(CONFIG) phase_sweep --corner $$corner || exit 1; done
	$(PYTHON) -m benches.phase_sweep --page

# gvco_ddj's node sets, taken again whenever idac changes
ddj-nodeset:
	signoff sim $(CONFIG) ddj_nodeset --corner typical,slow,fast,cold -j 4
	$(PYTHON) -m benches.ddj_nodeset --write build/signoff/pathgate.sim.ddj_nodeset/spec/ddj_nodeset

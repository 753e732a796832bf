CORNER ?= typical
CONFIG := signoff/pathgate.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)
MODEL_PARAMS ?= tests/cases/model_params.txt

.PHONY: lane check test signoff bands proof plots logic model jtol crossed eyes phases

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG) -j $(JOBS)

bands:
	$(PYTHON) -m benches.band_sweep

logic:
	$(PYTHON) -m benches.logic

model:
	$(PYTHON) -m pathgate.model $(MODEL_PARAMS) --jtol-mhz 160

jtol:
	$(PYTHON) -m pathgate.jtol $(MODEL_PARAMS) --out build/jtol

crossed:
	$(PYTHON) -m benches.crossed

eyes:
	signoff sim corners/ctle_eyes.toml ctle_eyes --corner typical
	@cat build/signoff/ctle_eyes.sim.ctle_eyes/spec/ctle_eyes/typical/ctle_eyes.txt

proof:
	$(PYTHON) -m behav.realign_proof

plots:
	$(PYTHON) doc/plots/channel_loss.py
	$(PYTHON) doc/plots/lane_eye.py
	$(PYTHON) -m benches.logic --case long
	$(PYTHON) doc/plots/training_trace.py

phases:
	for corner in typical slow fast cold; do signoff sim $(CONFIG) phase_sweep --corner $$corner || exit 1; done
	$(PYTHON) -m benches.phase_sweep --page

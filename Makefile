CORNER ?= typical
CONFIG := signoff/pathgate.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: lane check test signoff bands proof plots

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

proof:
	$(PYTHON) -m behav.realign_proof

plots:
	$(PYTHON) doc/plots/channel_loss.py
	$(PYTHON) doc/plots/lane_eye.py

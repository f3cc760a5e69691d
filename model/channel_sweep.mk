# ----------------------------------------------------------------------
# channel_sweep.mk  Calibration model over the k/256 channels
# ----------------------------------------------------------------------
# About one minute on one core. The record lists every miss.

CHANNEL_SWEEP_RECORD ?= doc/channel_sweep.md

.PHONY: channel-sweep

channel-sweep:
	$(PYTHON) model/channel_sweep.py $(CHANNEL_SWEEP_RECORD)

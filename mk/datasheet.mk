# datasheet plots: the tuning curves from their own sweep, the rest from the last
# `signoff run signoff/hak24e.toml` (make signoff), whose folders they read

SPEC_RUN := build/signoff/hak24e/spec
CURVES_RUN := build/datasheet/curves
PLOT_LABEL := extracted core, revision $(shell git describe --always --dirty)
CURVES_LABEL := extracted core, make curves on $(shell git describe --always --dirty)

.PHONY: curves plots

curves: setup extracted
	signoff sim benches/sweeps.toml curves --corner tt --samples 0 --out $(CURVES_RUN)

plots: setup
	$(PYTHON) docs/plots.py tuning $(CURVES_RUN)/spec/curves/tt docs/tuning_tt.png "$(CURVES_LABEL)"
	$(PYTHON) docs/plots.py pull $(SPEC_RUN)/pull/tt docs/pull_tt.png "$(PLOT_LABEL)"
	$(PYTHON) docs/plots.py s12 $(SPEC_RUN)/stab/tt docs/s12_tt.png "$(PLOT_LABEL)"
	$(PYTHON) docs/plot_tx.py $(SPEC_RUN)/tx/tt docs/tx_waveforms_tt.png "$(PLOT_LABEL)"

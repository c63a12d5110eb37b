# longer sweeps outside CI, each writing its record in docs/

.PHONY: headroom crossings pull-step

headroom: setup extracted
	$(PYTHON) benches/records.py headroom

crossings: setup extracted
	$(PYTHON) benches/records.py crossings

pull-step: setup extracted
	$(PYTHON) benches/records.py pull-step

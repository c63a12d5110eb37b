# longer sweeps outside CI, each writing its record in docs/

.PHONY: headroom crossings pull-step

headroom: setup
	$(PYTHON) benches/records.py headroom

crossings: setup
	$(PYTHON) benches/records.py crossings

pull-step: setup
	$(PYTHON) benches/records.py pull-step

# longer sweeps outside CI, each writing its record in docs/

.PHONY: headroom crossings pull-step rfmode by-finger

headroom: setup extracted vco-extracted
	$(PYTHON) benches/records.py headroom

crossings: setup extracted vco-extracted
	$(PYTHON) benches/records.py crossings

pull-step: setup extracted vco-extracted
	$(PYTHON) benches/records.py pull-step

# tx at tt with each RF device alone, then all six, left finger by finger as Magic extracts them
by-finger: setup extracted vco-extracted
	$(PYTHON) benches/records.py by-finger

# The kit's rfmode=1 card on the RF devices against rfmode=0 at the four corners of the comparison.
# It writes no record: each corner's command.log holds the figures.
rfmode: setup extracted vco-extracted
	signoff sim benches/sweeps.toml rfmode --corner tt,ss_hot,ff_worst_passives,ss_best_passives --samples 0 -j 2 --out build/sweeps/rfmode

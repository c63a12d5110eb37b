# hak24e: make setup, make sim (tx at typical), make check (tests), make signoff (every configuration)

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sim check signoff pending clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

sim: setup
	signoff sim signoff/hak24e.toml tx --corner tt --samples 0

check: setup
	$(PYTHON) -m pytest -q tests

# Each configuration runs in a subshell, so the children's line of `times` is its CPU time alone.
signoff: setup
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; start=$$(date +%s); \
	  ( signoff run $$config && times > build/times.txt ) || exit 1; \
	  cpu=$$(awk 'NR == 2 { split($$1, u, /[ms]/); split($$2, s, /[ms]/); printf "%.1f", u[1] + s[1] + (u[2] + s[2]) / 60 }' build/times.txt); \
	  echo "== $$config: $$(( $$(date +%s) - start )) s wall, $$cpu CPU-min"; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# targets of the layout, the longer sweeps and the records
-include mk/*.mk

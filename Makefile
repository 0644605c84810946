PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff decks droop-tol

# function bench at the typical corner
sim:
	signoff sim signoff/washold.toml func --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the make fails on the first one that fails.
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

decks:
	$(PYTHON) benches/gen_droop.py

# LONG SWEEPS AND RECORDED RUNS
droop-tol:
	$(PYTHON) benches/droop_tolerance.py

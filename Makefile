CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3

.PHONY: ssb test meas signoff cases plots clean

# main job: the whole modulator at one corner
ssb:
	signoff sim signoff/awaiq.toml ssb --corner $(CORNER)

test: meas signoff

meas:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

cases:
	$(PYTHON) tests/cases/make_cases.py

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

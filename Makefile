# Huitrim build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all modulator tables loop-model test check pending clean

all: modulator

# modulator on transistors at the typical corner
modulator:
	signoff sim signoff/huitrim.toml modulator --corner tt

# gm/ID sizing tables
tables:
	$(PYTHON) tools/gmid_sweep.py

# ideal loop in numpy
loop-model:
	$(PYTHON) -m huitrim.loop_model

test:
	$(PYTHON) -m pytest -q tests

check: test
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# Huitrim build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all modulator tables loop-model layout extracted layout-image test check pending crossings trim-long window-margin clean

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

# drawn first OTA
layout:
	$(PYTHON) tools/ota1_layout.py build/layout/ota1.gds

# Magic's capacitance extraction, reduced for the benches that simulate it
extracted: layout
	signoff extract signoff/ota1.toml ota1
	$(PYTHON) tools/reduce_extracted.py build/extracted/ota1.spice build/layout/ota1_extracted.spice

# picture of the drawn first OTA, through KLayout's Python
layout-image: layout
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} tools/layout_image.py build/layout/ota1.gds doc/ota1_layout.png

test:
	$(PYTHON) -m pytest -q tests

check: test extracted
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# each block's shortest bench at the crossings of the corner ranges, outside CI
crossings:
	tools/crossings.sh

# one trim sample with 1 ms tester readings, outside CI
trim-long:
	signoff sim tools/crossings.toml trim_long --corner tt --samples 0

# first-OTA phase margin of 60 samples at their held codes, outside CI
window-margin:
	signoff sim tools/window_margin.toml ota1_loop_sample --corner ss_cold,ff_hot --samples 60 -j 2

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

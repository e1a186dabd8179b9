# graxtal build and test

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot
GMID := $(foreach corner,$(CORNERS),sizing/nfet_01v8_$(corner).csv sizing/pfet_01v8_$(corner).csv)

.PHONY: all sim test unit signoff gmid clean

all: sim

# Regenerate the gm/ID tables from the kit's models
gmid:
	$(PYTHON) sizing/gmid.py --corner tt --temp 27 --label tt
	$(PYTHON) sizing/gmid.py --corner ss --temp -40 --label ss_cold
	$(PYTHON) sizing/gmid.py --corner ss --temp 85 --label ss_hot
	$(PYTHON) sizing/gmid.py --corner ff --temp 85 --label ff_hot

# Run the whole oscillator at the typical corner and plot its pins
sim:
	signoff sim signoff/graxtal.toml top --corner tt --out build/sim
	$(PYTHON) benches/plot_top.py build/sim build/top_tt.png

unit:
	$(PYTHON) -m pytest -q tests

# Draw the oscillator core into build/gds
.PHONY: layout
layout:
	$(PYTHON) layout/draw_core.py

# Run every configuration whole; SIGNOFF FAIL and ERROR exit non-zero
signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build

# graxtal build and test

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot
comma := ,
space := $(empty) $(empty)
GMID := $(foreach corner,$(CORNERS),sizing/nfet_01v8_$(corner).csv sizing/pfet_01v8_$(corner).csv)

.PHONY: all sim test unit signoff gmid clean mismatch crossings tables noise datasheet

all: sim

include rtl/logic.mk

# Regenerate the gm/ID tables from the kit's models
gmid:
	$(PYTHON) sizing/gmid.py --corner tt --temp 27 --label tt
	$(PYTHON) sizing/gmid.py --corner ss --temp -40 --label ss_cold
	$(PYTHON) sizing/gmid.py --corner ss --temp 85 --label ss_hot
	$(PYTHON) sizing/gmid.py --corner ff --temp 85 --label ff_hot

# Run the whole oscillator at the typical corner and plot its pins
sim: extracted
	signoff sim signoff/graxtal.toml top --corner tt --out build/sim
	$(PYTHON) benches/plot_top.py build/sim build/top_tt.png

# Record 50 mismatch samples of the amplitude and the duty cycle
MISMATCH_CROSSING ?= fs_cold
mismatch: extracted
	-signoff sim signoff/graxtal.toml drive --corner ss_cold,ff_hot --at code=0,127 --samples 50 -j $(JOBS) --out build/mismatch/drive
	-signoff sim signoff/graxtal.toml duty --corner tt --samples 50 -j $(JOBS) --out build/mismatch/duty
	-signoff sim signoff/crossings/crossings.toml duty --corner $(MISMATCH_CROSSING) --samples 50 -j $(JOBS) --out build/mismatch/crossing
	$(PYTHON) benches/records.py mismatch doc/mismatch.md $(MISMATCH_CROSSING) build/mismatch/drive/spec/values.csv \
	  build/mismatch/duty/spec/values.csv build/mismatch/crossing/spec/values.csv

# Run each block's shortest bench and the top bench at the crossings of the corners
crossings: extracted
	-signoff sim signoff/crossings/crossings.toml negres drive duty refstart bank top --samples 0 -j $(JOBS) --out build/crossings
	$(PYTHON) benches/records.py crossings doc/crossings.md build/crossings

unit:
	$(PYTHON) -m pytest -q tests

# Estimate the phase noise from .noise at the steady operating point of every corner
noise: extracted
	$(PYTHON) model/noise.py $(CORNERS)

# Write the datasheet's curves and characteristics from a signoff run of signoff/graxtal.toml
DATASHEET_RUN ?= build/signoff/graxtal
DATASHEET_CAPTION ?= Figures of the run in $(DATASHEET_RUN).
datasheet:
	$(PYTHON) model/plots.py $(DATASHEET_RUN)/spec doc '$(DATASHEET_CAPTION)'
	$(PYTHON) benches/plot_top.py $(DATASHEET_RUN)/spec/top doc/top_tt.png
	$(PYTHON) benches/records.py characteristics doc/datasheet.md $(DATASHEET_RUN)/spec/values.csv '$(DATASHEET_CAPTION)'

# Regenerate the logic bench's frequency tables from the bank bench at every corner
tables: extracted
	signoff sim signoff/graxtal.toml bank --corner $(subst $(space),$(comma),$(CORNERS)) -j $(JOBS) --out build/tables
	$(PYTHON) model/tables.py build/tables/spec/bank tests/cases $(CORNERS)

# Draw the oscillator core into build/gds
.PHONY: layout
layout:
	$(PYTHON) layout/draw_core.py

# Extract the drawn cells and merge their parallel fingers, which keeps the whole-circuit
# benches as fast as the schematics
.PHONY: extracted
extracted: layout
	signoff extract signoff/core.toml xo_amp xo_boost xo_det xo_ota
	$(PYTHON) layout/merge_fingers.py build/merged build/extracted/xo_amp.spice build/extracted/xo_boost.spice \
	  build/extracted/xo_det.spice build/extracted/xo_ota.spice

# Run every configuration whole and side by side; SIGNOFF FAIL and ERROR exit non-zero
signoff:
	$(MAKE) -j2 extracted logic
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config started, log in build/logs/$$name.log"; \
	  (signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build

# Verilator testbench of the trim search

LOGIC_BUILD := build/logic
LOGIC_BENCH := $(LOGIC_BUILD)/xo_trim_bench
LOGIC_SOURCES := rtl/xo_trim.sv $(wildcard benches/logic/*.cpp)
LOGIC_GOAL := $(.DEFAULT_GOAL)

.PHONY: logic
logic: $(LOGIC_BENCH)

# Build the bench at -O2 for the generic target, so that the binary runs on every machine
# Verilator leaves an unchanged binary alone, so the binary is touched to stay newer than its sources.
$(LOGIC_BENCH): $(LOGIC_SOURCES) rtl/logic.mk
	@mkdir -p $(LOGIC_BUILD)
	verilator --cc --exe --build -O3 -Wall --x-assign fast --x-initial fast --top-module xo_trim \
	  --Mdir $(LOGIC_BUILD)/obj --build-jobs 2 -CFLAGS -std=c++17 \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" -o $(abspath $(LOGIC_BENCH)) \
	  $(LOGIC_SOURCES)
	@touch $@

# Keep the default goal of a makefile that includes this one
ifneq ($(firstword $(MAKEFILE_LIST)),$(lastword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(LOGIC_GOAL)
endif

# bhira-mux

SHELL := /bin/bash
CONFIG := signoff/bhira_mux.toml
CORE_CONFIG := signoff/bhira_core.toml
BENCHES := ron glitch isolation vgs droop ton iq scan scan_long startup clamp_iv latch pushpull core_ron
CORNERS := tt slow fast
BENCH ?= glitch
CORNER ?= tt
JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

# Map process names onto the corners of the lock
corner_name = $(if $(filter ss,$(1)),slow,$(if $(filter ff,$(1)),fast,$(1)))
CORNER_RUN := $(call corner_name,$(CORNER))
AT := $(if $(VHV),--at vhv=$(VHV)) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

RTL_NETLIST := build/rtl/bhira_sequencer.spice
CORE_GDS := build/layout/bhira_core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim check-input test netlist rtl cosim crossings mismatch signoff pending layout drc lvs pex core-png model flow datasheet clean

all: netlist cosim layout

# Core layout from the kit's device generators
layout: $(CORE_GDS)

$(CORE_GDS): layout/bhira_core.tcl
	@echo "drawing the core"
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/bhira_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "make layout: Magic wrote no $@; see build/layout/magic.log" >&2; tail -20 build/layout/magic.log; exit 1; }

# Checks of the drawn core
drc: layout
	signoff run $(CORE_CONFIG) --only drc

lvs: layout
	signoff run $(CORE_CONFIG) --only lvs

pex: layout
	signoff extract $(CORE_CONFIG) bhira_core

# Picture of the drawn core for the documents
PYTHON_EXE ?= python3

core-png: layout
	$(PYTHON_EXE) doc/render_core.py $(PDK_ROOT)

# Sequencer at gate and transistor level
netlist: $(RTL_NETLIST)

$(RTL_NETLIST): rtl/bhira_sequencer.sv rtl/synth.tcl
	@echo "synthesising the sequencer"
	@mkdir -p build/rtl
	yosys -q -c rtl/synth.tcl

COSIM_MODEL := build/rtl/bhira_sequencer_cosim.vvp

cosim: $(COSIM_MODEL)

$(COSIM_MODEL): $(RTL_NETLIST) rtl/cosim.tcl
	@echo "building the sequencer co-simulation model"
	yosys -q -c rtl/cosim.tcl

# Sequencer benches in Icarus and Verilator
rtl: netlist
	tclsh tests/rtl/bench.tcl

# One bench at one corner
SIM_CONFIG = $(if $(filter core_ron,$(BENCH)),$(CORE_CONFIG),$(CONFIG))

sim: check-input all
	signoff sim $(SIM_CONFIG) $(BENCH) --corner $(CORNER_RUN) $(AT) --out build/sim/$(BENCH)

check-input:
	@if [ -n "$(KIT)" ] && [ "$(KIT)" != sky130 ] && [ "$(KIT)" != sky130A ]; then \
	  echo "make sim: unknown kit '$(KIT)'; this project is built on sky130 (sky130A under \$$PDK_ROOT)" >&2; exit 2; fi
	@if ! echo " $(BENCHES) " | grep -q " $(BENCH) "; then \
	  echo "make sim: unknown bench '$(BENCH)'; valid benches: $(BENCHES)" >&2; exit 2; fi
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER_RUN) "; then \
	  echo "make sim: unknown corner '$(CORNER)'; valid corners: $(CORNERS) (ss and ff name slow and fast)" >&2; exit 2; fi

# Whole sign-off and the project's own tests
test: all
	@tclsh tests/run.tcl
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Crossings of the specification's ranges, run by hand
CROSSINGS := slow_hot,fast_cold_low,fast_hot_low,slow_cold_lowres,fast_hot_highres
CROSS_BENCHES ?= ron glitch isolation vgs droop startup

crossings: all
	signoff sim benches/crossings/bhira_mux_crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# Mismatch record outside CI, 30 fixed seeds at the typical corner
mismatch: all
	signoff sim $(CONFIG) glitch iq --corner tt --samples 30 -j $(JOBS) --out build/mismatch

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

# Parts not built yet
model flow datasheet:
	@echo "make $@: not built yet; the open items are listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build

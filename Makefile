# bhira-mux

SHELL := /bin/bash
CONFIG := signoff/bhira_mux.toml
CORE_CONFIG := signoff/bhira_core.toml
BIAS_CONFIG := signoff/bhira_bias.toml
BENCHES := ron glitch glitch_history isolation isolation_band vgs droop ton iq scan scan_long startup deselect_delay off_drift dynamic_off model clamp_iv latch pushpull bipolar core_ron core_cap bias_startup
CORNERS := tt slow fast
BENCH ?= glitch
SAMPLES ?= 0
CORNER ?= tt
JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

# Map process names onto the corners of the lock
corner_name = $(if $(filter ss,$(1)),slow,$(if $(filter ff,$(1)),fast,$(1)))
CORNER_RUN := $(call corner_name,$(CORNER))
AT := $(if $(VHV),--at vhv=$(VHV)) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

RTL_NETLIST := build/rtl/bhira_sequencer.spice
CORE_GDS := build/layout/bhira_core.gds
BIAS_GDS := build/layout/bhira_bias.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim check-input test netlist rtl cosim crossings mismatch signoff pending layout drc lvs pex core-png model records flow datasheet clean

all: netlist cosim layout

# Core and bias layouts from the kit's device generators
layout: $(CORE_GDS) $(BIAS_GDS)

$(CORE_GDS): layout/draw.tcl layout/island.tcl layout/legs.tcl layout/mirrors.tcl layout/keeper.tcl layout/bhira_core.tcl
	@echo "drawing the core"
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/bhira_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "make layout: Magic wrote no $@; see build/layout/magic.log" >&2; tail -20 build/layout/magic.log; exit 1; }

$(BIAS_GDS): layout/draw.tcl layout/bhira_bias.tcl
	@echo "drawing the bias reference"
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/bhira_bias.tcl > build/layout/bias_magic.log 2>&1 || { tail -20 build/layout/bias_magic.log; exit 1; }
	@test -s $@ || { echo "make layout: Magic wrote no $@; see build/layout/bias_magic.log" >&2; tail -20 build/layout/bias_magic.log; exit 1; }

# Checks of the drawn core and bias
drc: layout
	signoff run $(CORE_CONFIG) --only drc
	signoff run $(BIAS_CONFIG) --only drc

lvs: layout
	signoff run $(CORE_CONFIG) --only lvs
	signoff run $(BIAS_CONFIG) --only lvs

pex: layout
	signoff extract $(CORE_CONFIG) bhira_core
	signoff extract $(BIAS_CONFIG) bhira_bias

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
SIM_CONFIG = $(if $(filter core_ron core_cap,$(BENCH)),$(CORE_CONFIG),$(if $(filter bias_startup,$(BENCH)),$(BIAS_CONFIG),$(CONFIG)))

sim: check-input all
	signoff sim $(SIM_CONFIG) $(BENCH) --corner $(CORNER_RUN) $(AT) --samples $(SAMPLES) --out build/sim/$(BENCH)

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
CROSS_BENCHES ?= ron glitch isolation vgs droop startup dynamic_off

crossings: all
	signoff sim benches/crossings/bhira_mux_crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# Mismatch record outside CI, 30 fixed seeds at the typical corner
mismatch: all
	signoff sim $(CONFIG) glitch iq --corner tt --samples 30 -j $(JOBS) --out build/mismatch

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

# Switch model
# The model bench compiles its own copy of the model in each run folder; this copy is
# for decks that load the model by hand.
MODEL_OSDI := build/model/bhira_core.osdi
MODEL_RUN := build/model/sim
MODEL_FIT := build/model/fit

.PHONY: model-compile

model-compile: $(MODEL_OSDI)

$(MODEL_OSDI): models/bhira_core.va
	@echo "compiling the switch model"
	@mkdir -p build/model
	openvaf models/bhira_core.va -o $@

MODEL_RECORDS := build/model/records

model: layout cosim $(MODEL_OSDI)
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 3 --out $(MODEL_RUN)
	@mkdir -p $(MODEL_FIT) $(MODEL_RECORDS)
	@rm -f $(MODEL_RECORDS)/spectrum.dat
	@for corner in $(CORNERS); do \
	  run=$(MODEL_RUN)/spec/model/$$corner; \
	  for file in params.txt bhira_core_model.spice spectrum.dat scanline_events.txt; do \
	    test -s $$run/$$file || { echo "make model: no $$file at $$corner; see $$run/command.log" >&2; exit 1; }; \
	  done; \
	  cp $$run/params.txt $(MODEL_FIT)/$$corner.txt; \
	  cp $$run/bhira_core_model.spice $(MODEL_FIT)/$$corner.spice; \
	  cat $$run/spectrum.dat >> $(MODEL_RECORDS)/spectrum.dat; \
	  cp $$run/scanline_events.txt $(MODEL_RECORDS)/scanline_$$corner.txt; \
	done
	@echo "fitted parameters and model cards in $(MODEL_FIT), long records in $(MODEL_RECORDS)"

# Long records on the model, written by its bench
records: model

# Sequencer through OpenROAD
flow:
	tclsh flow/bhira_sequencer.tcl

# Datasheet
DATASHEET_RUN ?= build/signoff
SPECTRUM ?= build/datasheet/spectrum.dat
PLOT_CONFIG := benches/plots/bhira_mux_plots.toml
PLOT_RUNS := build/datasheet/plots
PLOT_JOBS ?= 2

datasheet: core-png
	@if ! command -v gnuplot >/dev/null 2>&1; then \
	  echo "installing gnuplot-nox"; mkdir -p build/datasheet; \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; } \
	    > build/datasheet/apt.log 2>&1 || { tail -5 build/datasheet/apt.log; \
	      echo "make datasheet: apt-get install gnuplot-nox failed; see build/datasheet/apt.log" >&2; exit 1; }; \
	  command -v gnuplot >/dev/null 2>&1 || { echo "make datasheet: gnuplot is still missing after apt-get" >&2; exit 1; }; \
	fi
	@test -f $(DATASHEET_RUN)/bhira_mux/report.json || { echo "make datasheet: no $(DATASHEET_RUN)/bhira_mux/report.json; run make test first" >&2; exit 1; }
	@if [ "$(SPECTRUM)" = build/datasheet/spectrum.dat ]; then \
	  mkdir -p build/datasheet; rm -f $(SPECTRUM); \
	  for corner in $(CORNERS); do \
	    record=$(DATASHEET_RUN)/bhira_mux/spec/model/$$corner/spectrum.dat; \
	    test -s $$record || { echo "make datasheet: no $$record; the off-isolation spectrum is the model's long record, written by the model bench of make test" >&2; exit 1; }; \
	    cat $$record >> $(SPECTRUM); \
	  done; \
	fi
	@test -f $(SPECTRUM) || { echo "make datasheet: no $(SPECTRUM); the off-isolation spectrum is the model's long record, written by make records" >&2; exit 1; }
	signoff sim $(PLOT_CONFIG) ron_levels --corner tt,slow,fast --samples 0 -j $(PLOT_JOBS) --out $(PLOT_RUNS)/corners
	signoff sim $(PLOT_CONFIG) hold_off --corner tt,slow,fast --at temp=70 --samples 0 -j $(PLOT_JOBS) --out $(PLOT_RUNS)/hot
	signoff sim $(PLOT_CONFIG) hold_on --corner tt,slow,fast --at temp=70 --samples 0 -j $(PLOT_JOBS) --out $(PLOT_RUNS)/hold_on
	$(PYTHON_EXE) doc/core_pins.py $(CORE_GDS) bhira_core build/datasheet/bhira_core_pins.txt
	$(PYTHON_EXE) doc/core_pins.py $(BIAS_GDS) bhira_bias build/datasheet/bhira_bias_pins.txt
	tclsh doc/datasheet.tcl --run $(DATASHEET_RUN) --plots $(PLOT_RUNS) --spectrum $(SPECTRUM) --pins build/datasheet

clean:
	rm -rf build

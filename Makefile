# ---------------------------------------------------------------------------
# Makefile            Petacap build, benches and sign-off
# ---------------------------------------------------------------------------

SHELL    := /bin/bash
PYTHON   ?= python3
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES    = bias_gen ota stab_ota stab_cm pseudo_res in_switch cap_array
CONFIGS   = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS     = ngspice xschem iverilog vvp signoff magic openroad yosys klayout $(PYTHON)
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

NETLISTS  = $(LEAVES:%=build/netlist/%.spice)
SCHEMS    = $(LEAVES:%=cells/%.sch)

.PHONY: all tools netlists rtl seq flow layout extracted core typ model model-records test test-measure signoff pending blocks corners crossings datasheet
.DELETE_ON_ERROR:

all: netlists rtl

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/sky130A" || { echo "missing kit: PDK_ROOT/sky130A"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing flow: FLOW_HOME/Makefile"; exit 1; }

# ---------------------------------------------------------------------------
# Leaf schematics and netlists
# ---------------------------------------------------------------------------
schematics: $(SCHEMS)

cells/%.sch: cells/%.cell cells/mksch.py
	$(PYTHON) cells/mksch.py $< $@

cells/cap_array.cell: cells/mkcaps.sh
	sh $< > $@

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch | tools
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no netlist for $*"; exit 1; }

netlists: $(NETLISTS)

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------
LAYOUTS   = $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
GDS       = $(LAYOUTS:%=build/gds/%.gds)
MERGED    = $(LAYOUTS:%=build/extracted/%_merged.spice)

layout: $(GDS)

# kept for the core run and for reading
.SECONDARY: $(GDS) $(LAYOUTS:%=build/extracted/%.spice)

# Magic waits on its console after a script error, so stdin is closed.
build/gds/%.gds: layout/%.tcl | tools
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*.log; echo "magic wrote no $@"; exit 1; }

# Magic gives one transistor for every finger, 2,094 in the OTA alone, which
# makes a channel bench about 16 times slower. The benches take the fingers
# merged into the schematic's devices, with every wiring capacitor kept.
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/core.toml | tools
	signoff extract -D merged= signoff/core.toml $*

build/extracted/%_merged.spice: build/extracted/%.spice build/netlist/%.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< build/netlist/$*.spice $@

extracted: $(MERGED)


core: netlists rtl extracted
	signoff run signoff/core.toml $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS))
	tools/core_figures.sh tt ac noise loop
	@$(PYTHON) -c 'import json; figures = json.load(open("build/signoff/core/report.json"))["figures"]; \
	  [print(name, "=", value) for name, value in sorted(figures.items()) if name.endswith(("area_um2", "wiring_fF"))]'

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------
rtl: build/rtl/seq.vvp

build/rtl/seq.vvp: rtl/seq.sv | tools
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the same bench as signoff's seq, which compiles the sources itself
seq:
	SIGNOFF_DIR=build/seq $(PYTHON) benches/seq.py

# The flow and its timing write build/flow only, and take about a minute.
# The idle bench simulates the routed netlist in the kit's cell transistors.
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

flow: build/flow/timing/fast.rpt build/flow/seq_cells.spice

build/flow/timing/fast.rpt: rtl/seq.sv flow/flow.sh flow/config.mk flow/seq.sdc | tools
	flow/flow.sh

build/flow/seq_cells.spice: build/flow/timing/fast.rpt tools/seq_cells.py
	$(PYTHON) tools/seq_cells.py build/flow/seq_powered.v $(KIT_SPICE) $@

# ---------------------------------------------------------------------------
# Typical run
# ---------------------------------------------------------------------------
typ: netlists rtl extracted
	signoff sim signoff/petacap.toml channel --corner tt
	signoff sim signoff/petacap.toml ac --corner tt --samples 0

# ---------------------------------------------------------------------------
# Real-number model
# ---------------------------------------------------------------------------
MODEL_OUT = build/model/sim

# The table is printed even when the bench or its row fails, and the
# target still fails then.
model: netlists rtl extracted
	@signoff sim signoff/petacap.toml model --corner tt -j 1 --out $(MODEL_OUT); \
	  status=$$?; \
	  $(PYTHON) tools/model_records.py table $(MODEL_OUT) || status=1; \
	  exit $$status

model-records: model
	$(PYTHON) tools/model_records.py records $(MODEL_OUT)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test-measure:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side: the channel's run keeps about six of
# eight cores busy, and the core's fills the rest. Each one's output is
# printed whole once all have ended.
signoff: netlists rtl extracted flow
	@mkdir -p build/signoff
	@pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: tools netlists rtl flow test-measure seq signoff pending

# ---------------------------------------------------------------------------
# Corner, mismatch and leakage runs, outside CI
# ---------------------------------------------------------------------------
# The mismatch run is made of pairs --seed S --samples 2 for S from
# CORNER_SEED on, so that any one sample can be run again by its pair.
CORNER_SEED     = 1
CORNER_SAMPLES  = 100
CORNER_LEAKAGES = -100,-20,0,20,100,300,1000
CORNER_ARGS     =

# The nominal part runs the flow and idle benches, which read build/flow.
corners: netlists rtl extracted flow
	$(PYTHON) tools/corners.py --seed $(CORNER_SEED) --samples $(CORNER_SAMPLES) \
	  --leakages-pa=$(CORNER_LEAKAGES) $(CORNER_ARGS)

# ---------------------------------------------------------------------------
# Crossings of process, supply, temperature and passives, outside CI
# ---------------------------------------------------------------------------
crossings: netlists rtl extracted
	$(PYTHON) tools/crossings.py $(CROSSING_ARGS)

# ---------------------------------------------------------------------------
# Datasheet, outside CI
# ---------------------------------------------------------------------------
# Reads the last whole signoff run of each configuration in build/signoff,
# make corners and make model; DATASHEET_ARGS can point it at other runs.
DATASHEET_ARGS =

datasheet: layout
	$(PYTHON) tools/datasheet.py $(DATASHEET_ARGS)

# ============================================================================
# Makefile   build, sign-off and tests of the udtally library
# ============================================================================

SHELL       := /bin/bash
PYTHON      ?= python3
SIGNOFF     ?= signoff
ROW_CELLS    = cw_unit fn_reset sttl_engen sttl_join3 sttl_sense_x1 t_bias tap_bias fill_bias_1 fill_bias_2
CELLS        = $(ROW_CELLS) cw_unit_row4 cw_unit_row4_narrow
LOGIC_CELLS  = sttl_engen sttl_join3 sttl_sense_x1
MIM_CELLS    = cw_unit cw_unit_row4 cw_unit_row4_narrow
STAGE        = TIMEFORMAT="stage $@: %R s"; time

.PHONY: all deps build slice extract characterise views check-template check-magic check-rules check-pins check-tail \
        check-side-load pytest signoff hand-check datasheets budget \
        sizing sizing-sweep sizing-check mc test clean

all: build slice check-template check-tail check-side-load signoff hand-check

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import gdstk, klayout.db, matplotlib, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

build: deps
	@$(STAGE) $(PYTHON) -m udtally.build $(CELLS)

# ----------------------------------------------------------------------------
# Routed slice
# ----------------------------------------------------------------------------

SLICE      = build/slice
TECH_LEF   = $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
SLICE_LEFS = build/lef/udtally_site.lef $(ROW_CELLS:%=build/lef/%.lef)

slice: build
	@$(STAGE) { $(PYTHON) -m udtally.slice --out $(SLICE) && \
	    cd $(SLICE) && DESIGN=sttl_slice PLACED_DEF=sttl_slice_placed.def TECH_LEF=$(TECH_LEF) OUT=. \
	        CELL_LEFS="$(SLICE_LEFS:%=$(CURDIR)/%)" \
	        openroad -no_init -no_splash -threads 2 -exit $(CURDIR)/flow/route.tcl > route.log 2>&1 && \
	    grep -q "^ROUTE violations 0$$" route.log && grep -q "^ROUTE done$$" route.log && cd $(CURDIR) && \
	    $(PYTHON) flow/merge.py $(SLICE)/sttl_slice.def --lef $(SLICE_LEFS) --gds $(ROW_CELLS:%=build/gds/%.gds) \
	        --out $(SLICE)/sttl_slice.gds; } || { tail -5 $(SLICE)/route.log; exit 1; }

extract: build slice
	@$(STAGE) $(SIGNOFF) extract signoff/udtally.toml $(ROW_CELLS) sttl_slice

characterise: extract
	@$(STAGE) { $(PYTHON) -m udtally.characterise --jobs 2 $(ROW_CELLS) && \
	    $(PYTHON) -m udtally.characterise.verilog $(LOGIC_CELLS) && \
	    $(PYTHON) -m udtally.checks.hand_delay; }

views: build characterise
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ----------------------------------------------------------------------------
# Checks and sign-off
# ----------------------------------------------------------------------------

check-template: build
	@$(STAGE) $(PYTHON) -m udtally.checks.template_check $(ROW_CELLS:%=build/gds/%.gds)

check-magic: build
	@$(STAGE) $(PYTHON) -m udtally.checks.magic_drc $(MIM_CELLS:%=build/gds/%.gds)

check-rules: deps
	@$(STAGE) $(PYTHON) -m udtally.checks.rule_deck

check-pins: build
	@$(STAGE) $(PYTHON) -m udtally.checks.pin_access build/lef/udtally_site.lef $(ROW_CELLS:%=build/lef/%.lef)

# signoff's arcs check finds no legal sequence that shows the setup of E_B,
# so this run of the sense gate stands in for it
check-tail: characterise
	@$(STAGE) $(PYTHON) -m udtally.checks.tail_setup

# each output of the completion cells against the load of the other
check-side-load: extract
	@$(STAGE) $(PYTHON) -m udtally.checks.side_load --jobs 2

pytest: deps
	@$(STAGE) $(PYTHON) -m pytest -q tests

signoff: build slice characterise
	@$(STAGE) $(SIGNOFF) run signoff/udtally.toml

hand-check: signoff
	@$(STAGE) $(PYTHON) -m udtally.checks.hand_check

test: build slice check-template check-magic check-rules check-pins check-tail check-side-load pytest signoff hand-check

# ----------------------------------------------------------------------------
# Datasheets
# ----------------------------------------------------------------------------

# Figures come from the signoff run and characterisation of this checkout.

# the slice whole, and the window of the gate and its two node routes
SLICE_PICTURE = klayout -zz -r udtally/views/layout_picture.py -rd gds=$(SLICE)/sttl_slice.gds -rd cell=sttl_slice \
                -rd root=$(CURDIR)
SLICE_WINDOW  = 15,4,75,21

datasheets: signoff
	@$(STAGE) { $(PYTHON) -m udtally.studies.tail_table && \
	    $(PYTHON) -m udtally.views.datasheet $(ROW_CELLS) && \
	    $(SLICE_PICTURE) -rd out=doc/slice.png -rd width=1800 && \
	    $(SLICE_PICTURE) -rd out=doc/slice_gate.png -rd width=1400 -rd window=$(SLICE_WINDOW); }

# ----------------------------------------------------------------------------
# Sense gate sizing
# ----------------------------------------------------------------------------

# make sizing SIZING_NETLIST=--extracted once build/extracted/sttl_sense_x1.spice exists
SIZING_NETLIST ?=

sizing: deps
	@$(STAGE) $(PYTHON) -m udtally.studies.sense_sizing_report $(SIZING_NETLIST)

sizing-sweep: deps
	@$(STAGE) $(PYTHON) -m udtally.studies.sense_sizing_sweep --jobs 3

sizing-check: deps
	@$(STAGE) $(PYTHON) -m udtally.studies.sense_sizing_check

# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

# The extracted sense gate is used when build/extracted holds it.
# MC_FLAGS=--schematic runs the hand CDL instead. MC_FIRST_SEED=700001 draws
# samples that the committed table never used; its table goes to build/mc.
MC_FLAGS      ?=
MC_FIRST_SEED ?= 1

mc: deps
	@$(STAGE) $(PYTHON) -m udtally.studies.sense_mc --first-seed $(MC_FIRST_SEED) $(MC_FLAGS)

# The decision budget reads the figures of the last signoff run of this
# checkout, its characterisation and the committed Monte Carlo table.
budget: deps
	@$(STAGE) $(PYTHON) -m udtally.studies.budget

clean:
	rm -rf build

CELLS    := ribflo_bias ribflo_refnet ribflo_ota ribflo_vco ribflo_phases ribflo_outbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CORNER   ?= typical
CONFIG   := signoff/ribflo.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS  :=
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
RUN      ?= build/signoff/ribflo/spec

.PHONY: all setup netlist rtl locked test signoff pending crossings cpu layout-plots plots clean sequencer flow model presets presets-samples phase-margin model-sweep

all: netlist rtl

setup:
	tools/setup

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

rtl: build/rtl/ribflo_seq.vvp

build/rtl/ribflo_seq.vvp: rtl/ribflo_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# LAYOUT
-include $(wildcard layout/*.mk)

# SEQUENCER
sequencer:
	python3 -m ribflo.sequencer

flow:
	python3 -m ribflo.flow

# MAIN FIGURES
locked: all $(LAYOUTS)
	signoff sim $(CONFIG) locked --corner typical --samples 0

# LOOP PHASE MARGIN, OUTSIDE CI
# Corners run one after another, since each keeps two ngspice runs going.
phase-margin: all $(LAYOUTS)
	signoff extract $(CONFIG) --to build/margin/cells
	@status=0; for corner in slow_cold typical fast_hot; do \
	  echo "$$corner:"; python3 -m ribflo.margin --corner $$corner || status=1; \
	done; exit $$status

# LOCK MODEL, ONE CORNER
model: all $(LAYOUTS)
	signoff sim $(CONFIG) model --corner $(CORNER)

# LOCK MODEL AGAINST SUPPLY, OFFSET AND R, OUTSIDE CI
# Corners run one after another, since each keeps two ngspice runs going. The output of every
# corner is kept in build/sweep.
SWEEP_CORNERS ?= typical slow_cold fast_hot

model-sweep: all $(LAYOUTS)
	signoff extract $(CONFIG) --to build/sweep/cells
	@status=0; for corner in $(SWEEP_CORNERS); do \
	  echo "$$corner:"; python3 -m ribflo.sweep --corner $$corner > build/sweep/$$corner.log 2>&1 || status=1; \
	  cat build/sweep/$$corner.log; \
	done; \
	python3 -m ribflo.sweep --summary $(patsubst %,build/sweep/%.log,$(SWEEP_CORNERS)) || status=1; exit $$status

# BLOCK BENCHES
bench-%: netlist
	benches/blocks/run $(CORNER) benches/blocks/$*.sp

# TESTS AND SIGN-OFF
test: all
	python3 -m pytest -q tests
	$(MAKE) signoff

# Drawn blocks first, since their runs are short. Each configuration's CPU time is logged.
signoff: all $(LAYOUTS)
	@mkdir -p build/cpu; status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
	  name=$$(basename $$config .toml); \
	  /usr/bin/time -f "%U %S" -o build/cpu/$$name.time signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending cpu; exit $$status

cpu:
	@python3 tools/cpu_table.py build/cpu build/signoff

# LAYOUT PICTURES FOR THE DOCS
layout-plots: $(LAYOUTS)
	for gds in $(LAYOUTS); do \
	  klayout -zz -r tools/layout_plot.py -rd gds=$$gds -rd png=doc/plots/$$(basename $$gds .gds)_layout.png; \
	done

# DATASHEET CURVES FROM A WHOLE RUN
plots:
	python3 tools/plots.py $(RUN)

# RANGE CROSSINGS, OUTSIDE CI
crossings: all $(LAYOUTS)
	tools/crossings

# Warm starts of the whole-loop benches (ribflo/presets), from settled runs at every corner
presets: all $(LAYOUTS)
	tools/make_presets

# The same for each mismatch sample of the locked bench, under its seed
presets-samples: all $(LAYOUTS)
	tools/make_presets locked:typical

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

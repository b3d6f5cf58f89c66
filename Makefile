CELLS    := ribflo_bias ribflo_refnet ribflo_ota ribflo_vco ribflo_phases ribflo_outbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CORNER   ?= typical
CONFIG   := signoff/ribflo.toml

.PHONY: all setup netlist rtl locked test signoff pending clean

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

# MAIN FIGURES
locked: all
	signoff sim $(CONFIG) locked --corner typical --samples 0

# BLOCK BENCHES
bench-%: netlist
	benches/blocks/run $(CORNER) benches/blocks/$*.sp

# TESTS AND SIGN-OFF
test: all
	python3 -m pytest -q tests
	$(MAKE) signoff

signoff: all
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

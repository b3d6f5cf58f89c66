# REFERENCE NETWORK LAYOUT
LAYOUTS += build/gds/ribflo_refnet.gds

.PHONY: layout-refnet
layout-refnet: build/gds/ribflo_refnet.gds

# Magic exits 0 after an error in the script, so the old raw GDS is removed first and such a run
# stops at gds_layers.py instead of passing the old layout on.
build/gds/ribflo_refnet.gds: layout/ribflo_refnet.tcl layout/gds_layers.py
	@rm -rf build/gds/refnet build/gds/ribflo_refnet.raw.gds && mkdir -p build/gds/refnet
	cd build/gds/refnet && OUT=../ribflo_refnet.raw.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/ribflo_refnet.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON_EXE) layout/gds_layers.py build/gds/ribflo_refnet.raw.gds $@

# TRIM TABLE FROM THE EXTRACTED LAYOUT
# The bench's run folder is emptied first, so that a run that fails leaves no old codes behind.
TRIM_RUN := build/signoff/ribflo_refnet.sim.refnet/spec/refnet/typical

.PHONY: trim-table
trim-table: netlist build/gds/ribflo_refnet.gds
	rm -rf $(TRIM_RUN)
	-signoff sim signoff/ribflo_refnet.toml refnet --corner typical
	python3 tools/trim_table.py $(TRIM_RUN)/run.log ribflo/trim_table.py

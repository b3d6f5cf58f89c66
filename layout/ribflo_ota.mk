# RIBFLO_OTA LAYOUT
LAYOUTS += build/gds/ribflo_ota.gds

.PHONY: layout-ota
layout-ota: build/gds/ribflo_ota.gds

# Magic reports a failed script on stdout and still exits 0, so the rule checks for a fresh GDS.
build/gds/ribflo_ota.gds: layout/ribflo_ota.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/ribflo_ota.log 2>&1
	@test -s $@ || { grep -i -A3 error build/gds/ribflo_ota.log; exit 1; }

# Magic layouts: layout/CELL.tcl runs in build/layout/CELL/ and gives build/gds/CELL.gds
# and the flattened extraction build/layout/CELL/flat/CELL.ext

LAYOUT_CELLS := fc_ota_pair fc_ota_sense fc_ota_dac fc_ota_core fc_ota
LAYOUT_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds build/layout/$(cell)/flat/$(cell).ext)

build/gds/fc_ota_pair.gds: build/fc_ota/design.tcl
build/gds/fc_ota_sense.gds: build/fc_ota/design.tcl
build/gds/fc_ota_dac.gds: build/fc_ota/design.tcl
# the core places the subcells' Magic views from their run folders
build/gds/fc_ota_core.gds: build/fc_ota/design.tcl build/gds/fc_ota_pair.gds build/gds/fc_ota_sense.gds build/gds/fc_ota_dac.gds
# the top cell places the core's Magic views from its run folder
build/gds/fc_ota.gds: build/gds/fc_ota_core.gds

# Magic goes on after an error in a script, so each script exits 1 itself. The
# GDS is copied under a temporary name and renamed, and a failed run leaves none.
define LAYOUT_RULE
build/gds/$(1).gds build/layout/$(1)/flat/$(1).ext &: layout/$(1).tcl layout/procs.tcl
	@test -n "$$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf build/layout/$(1) build/gds/$(1).gds
	mkdir -p build/layout/$(1) build/gds
	cd build/layout/$(1) && magic -dnull -noconsole -rcfile $$(LAYOUT_MAGICRC) $$(CURDIR)/layout/$(1).tcl \
		< /dev/null > magic.log 2>&1 || { tail -n 20 magic.log >&2; exit 1; }
	test -s build/layout/$(1)/$(1).gds
	test -s build/layout/$(1)/flat/$(1).ext
	cp build/layout/$(1)/$(1).gds build/gds/$(1).gds.tmp
	mv build/gds/$(1).gds.tmp build/gds/$(1).gds
endef

$(foreach cell,$(LAYOUT_CELLS),$(eval $(call LAYOUT_RULE,$(cell))))

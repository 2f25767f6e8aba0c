# Magic layouts: layout/CELL.tcl runs in DESIGN/layout/CELL/ on the sizes in DESIGN/design.tcl and
# gives DESIGN/gds/CELL.gds and the flattened extraction DESIGN/layout/CELL/flat/CELL.ext. Every
# design is drawn into its own folder, the default one into build/fc_ota:
#   make layout rules DESIGN=build/second

DESIGN ?= build/fc_ota
LAYOUT_OUT := $(patsubst %/,%,$(DESIGN))
LAYOUT_CELLS := fc_ota_pair fc_ota_sense fc_ota_dac fc_ota_core fc_ota
LAYOUT_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(foreach cell,$(LAYOUT_CELLS),$(LAYOUT_OUT)/gds/$(cell).gds $(LAYOUT_OUT)/layout/$(cell)/flat/$(cell).ext)

$(LAYOUT_OUT)/gds/fc_ota_pair.gds: $(DESIGN)/design.tcl
$(LAYOUT_OUT)/gds/fc_ota_sense.gds: $(DESIGN)/design.tcl
$(LAYOUT_OUT)/gds/fc_ota_dac.gds: $(DESIGN)/design.tcl
# the core places the subcells' Magic views from their run folders
$(LAYOUT_OUT)/gds/fc_ota_core.gds: $(DESIGN)/design.tcl $(foreach cell,fc_ota_pair fc_ota_sense fc_ota_dac,$(LAYOUT_OUT)/gds/$(cell).gds)
# the top cell places the core's Magic views from its run folder
$(LAYOUT_OUT)/gds/fc_ota.gds: $(LAYOUT_OUT)/gds/fc_ota_core.gds

# Magic goes on after an error in a script, so each script exits 1 itself. The
# GDS is copied under a temporary name and renamed, and a failed run leaves none.
define LAYOUT_RULE
$(LAYOUT_OUT)/gds/$(1).gds $(LAYOUT_OUT)/layout/$(1)/flat/$(1).ext &: layout/$(1).tcl layout/procs.tcl
	@test -n "$$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(DESIGN)/design.tcl || { echo "layout: no $(DESIGN)/design.tcl; run albsizer netlist for that design" >&2; exit 1; }
	rm -rf $(LAYOUT_OUT)/layout/$(1) $(LAYOUT_OUT)/gds/$(1).gds
	mkdir -p $(LAYOUT_OUT)/layout/$(1) $(LAYOUT_OUT)/gds
	cd $(LAYOUT_OUT)/layout/$(1) && ALBSIZER_DESIGN=$$(abspath $(DESIGN)/design.tcl) \
		magic -dnull -noconsole -rcfile $$(LAYOUT_MAGICRC) $$(CURDIR)/layout/$(1).tcl \
		< /dev/null > magic.log 2>&1 || { tail -n 20 magic.log >&2; exit 1; }
	test -s $(LAYOUT_OUT)/layout/$(1)/$(1).gds
	test -s $(LAYOUT_OUT)/layout/$(1)/flat/$(1).ext
	cp $(LAYOUT_OUT)/layout/$(1)/$(1).gds $(LAYOUT_OUT)/gds/$(1).gds.tmp
	mv $(LAYOUT_OUT)/gds/$(1).gds.tmp $(LAYOUT_OUT)/gds/$(1).gds
endef

$(foreach cell,$(LAYOUT_CELLS),$(eval $(call LAYOUT_RULE,$(cell))))

# Project layout rule: LAYOUT_OUT/rules/CELL.txt from the layout of CELL and layout/rules/CELL.toml,
# with the DAC's netlist for the array's unit counts

PYTHON_EXE ?= python3
RULES_CELLS := fc_ota_pair fc_ota_sense fc_ota_dac fc_ota_core fc_ota

# The checks are phony so that they run every time: a report left by a failed
# run must never count as up to date.
.PHONY: rules $(foreach cell,$(RULES_CELLS),rules-$(cell))
rules: $(foreach cell,$(RULES_CELLS),rules-$(cell))

define RULES_RULE
rules-$(1): $(LAYOUT_OUT)/gds/$(1).gds $(LAYOUT_OUT)/layout/$(1)/flat/$(1).ext layout/rules/$(1).toml $(DESIGN)/fc_ota_dac.spice
	$$(PYTHON_EXE) layout/rules/check_layout.py --gds $(LAYOUT_OUT)/gds/$(1).gds \
		--ext $(LAYOUT_OUT)/layout/$(1)/flat/$(1).ext --config layout/rules/$(1).toml \
		--netlist $(DESIGN)/fc_ota_dac.spice --report $(LAYOUT_OUT)/rules/$(1).txt
endef

$(foreach cell,$(RULES_CELLS),$(eval $(call RULES_RULE,$(cell))))
